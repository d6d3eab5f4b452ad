* sar_comp: PMOS-input StrongARM comparator with two input pairs, SR output latch and offset trim
* OUTP = 1 when (INP_SH + k INP_M) < (INN_SH + k INN_M). Pair B copies pair A and has its own tail, so
* k = gm_B/gm_A = 1 by construction. CLKC high evaluates and CLKC low resets.
* The reset switches let go about 1 ns after the tails turn on, and the tails are long, to keep the
* kickback on the S/H plates low; an equalizer holds DP = DN until just after they let go.
*
* The trim is a reference charge on both S/H plates, sign + 4 bits (TRIM4..TRIM0) and a half step
* (TRIMH). Each plate carries, per bit, a series string of five stages of the kit's smallest cap_cmim
* (1.14 um x 1.15 um, MIM.a and MIM.f), 2^bit units in parallel a stage (the bottom stage twice that),
* and for TRIMH one string of seven single units. A selected string's bottom moves by VCM - VREFN (0.45 V at any VDD) about 1 ns
* after SMPT falls, one plate's from VCM to VREFN and the other's from VREFN to VCM, and back when SMPT
* rises. The plates' common mode stays and the step does not follow VDD.
* TRIM4 = 0 moves INP_SH down and INN_SH up, which raises the offset (INP_SH - INN_SH at the flip) by m
* steps. TRIM4 = 1 lowers it, so a positive offset is trimmed with TRIM4 = 1.
* One step is 2 x 0.37 fF x 0.45 V / 279 fF, about 1.2 mV at the S/H plates, for about 2 x 15 x 0.37 fF
* x 0.45 V^2 = 2.5 fJ of coupling charge from VCM a conversion at magnitude 15.
* Every string stays connected whatever the code, so the plates' load is static and equal on both sides.
* The strings' inner nodes are set to VCM in track, once the bottoms are back, and float from the
* sampling instant.
* The Main plates keep a static MIM load, sized so that the nominal part's weight error
* e = (k a_M + x_M) / (a_SH + k x_SH) - 1 is centred (x: each step's move of the other pair's plate).
*
* Diffusions as = ad = W*0.34u, ps = pd = 2*(W + 0.34u) (one finger, the kit's z1).

.subckt sar_comp INP_SH INN_SH INP_M INN_M CLKC SMPT OUTP OUTN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMH VCM VREFN VDD VSS

* ---- clock buffer: CLKC (logic level from the bridge) -> CK1 -> CK2 -> RST ----------------------
* RST = not CLKC drives both tail gates and the delay chain, tapered 1:2:5. RSTD, RST about 1 ns
* later, drives the four reset switches.
XCB1N CK1 CLKC VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCB1P CK1 CLKC VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCB2N CK2 CK1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCB2P CK2 CK1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XCB3N RST CK2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XCB3P RST CK2 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XCD1N RX1 RST VSS VSS sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ long L: about 0.3 ns a stage
XCD1P RX1 RST VDD VDD sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCD2N RX2 RX1 VSS VSS sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCD2P RX2 RX1 VDD VDD sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCD3N RX3 RX2 VSS VSS sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCD3P RX3 RX2 VDD VDD sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCD4N RSTD RX3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ sharp edge on the reset switches
XCD4P RSTD RX3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ---- tails: one per pair, clocked PMOS on while RST is low ------------------------------------
* A switch in triode, since the tail node sits near VCM + Vsg = 1.0 V. L = 0.5 um gives about a
* quarter of the minimum-L current, for a slow, low-kickback integration. Tail mismatch moves k and not
* the offset.
XMTA TA RST VDD VDD sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMTB TB RST VDD VDD sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---- input pair A on the S/H top plates -------------------------------------------------------
* W*L = 1.62 um2 a side gives a Vt mismatch of 1.7 mV per side and 2.4 mV per pair, while the gate stays
* near 8% of the 254 fF S/H plate. Each side is 4 separate gates of 1.5 um: the kit's 2 nm length
* spread is drawn per gate, 0.7% of beta at L = 0.27 um, so 4 gates average it to 0.37%. The
* beta mismatch moves the offset by Id/gm, which grows about 25% from 27 C to 105 C.
* Each pair's body sits on its own tail in its own n-well, so there is no body effect at 1.14 V.
XMA1A DP INP_SH TA TA sg13_lv_pmos w=1.5u l=0.27u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMA1B DP INP_SH TA TA sg13_lv_pmos w=1.5u l=0.27u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMA1C DP INP_SH TA TA sg13_lv_pmos w=1.5u l=0.27u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMA1D DP INP_SH TA TA sg13_lv_pmos w=1.5u l=0.27u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMA2A DN INN_SH TA TA sg13_lv_pmos w=1.5u l=0.27u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMA2B DN INN_SH TA TA sg13_lv_pmos w=1.5u l=0.27u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMA2C DN INN_SH TA TA sg13_lv_pmos w=1.5u l=0.27u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMA2D DN INN_SH TA TA sg13_lv_pmos w=1.5u l=0.27u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* ---- input pair B on the Main top plates: a copy of pair A so k = gm_B/gm_A = 1 --------------------
XMB1A DP INP_M TB TB sg13_lv_pmos w=1.5u l=0.27u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMB1B DP INP_M TB TB sg13_lv_pmos w=1.5u l=0.27u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMB1C DP INP_M TB TB sg13_lv_pmos w=1.5u l=0.27u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMB1D DP INP_M TB TB sg13_lv_pmos w=1.5u l=0.27u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMB2A DN INN_M TB TB sg13_lv_pmos w=1.5u l=0.27u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMB2B DN INN_M TB TB sg13_lv_pmos w=1.5u l=0.27u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMB2C DN INN_M TB TB sg13_lv_pmos w=1.5u l=0.27u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMB2D DN INN_M TB TB sg13_lv_pmos w=1.5u l=0.27u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* ---- integration capacitors: PMOS in inversion, about 55 fF on each of DP, DN ---------------------
* Sized for noise: kT/C of the integration nodes over the pre-amplification gain (about 3).
XCIP VDD DP VDD VDD sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCIN VDD DN VDD VDD sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ---- regenerative latch: PMOS from the integration nodes, NMOS to VSS -------------------------
* The latch devices' mismatch reaches the input divided by the pre-amplification gain only (about 3,
* gm/Id of the input pair times the PMOS threshold). That gain falls by about 25% from 27 C to 105 C,
* so their offset is what moves after trim. PMOS: W*L = 1.6 um2 (1.7 mV) a side, 4 gates of 2 um
* to average the length spread (1% of beta at 0.2 um), and L = 0.2 um keeps the threshold (and so the
* gain) up. A longer L lowers it and lets the NMOS pair decide.
* NMOS: W*L = 4 um2 (2 mV), long L so that it engages late; 3u/0.75u moved the offset 0.19 mV rms from
* 27 C to 105 C, 6u/1.5u took the decision at ss, 0 C, 1.14 V to 9 ns.
XMLP1A OA OB DP VDD sg13_lv_pmos w=2u l=0.2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLP1B OA OB DP VDD sg13_lv_pmos w=2u l=0.2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLP1C OA OB DP VDD sg13_lv_pmos w=2u l=0.2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLP1D OA OB DP VDD sg13_lv_pmos w=2u l=0.2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLP2A OB OA DN VDD sg13_lv_pmos w=2u l=0.2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLP2B OB OA DN VDD sg13_lv_pmos w=2u l=0.2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLP2C OB OA DN VDD sg13_lv_pmos w=2u l=0.2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLP2D OB OA DN VDD sg13_lv_pmos w=2u l=0.2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMLN1 OA OB VSS VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMLN2 OB OA VSS VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ---- reset switches: DP, DN, OA, OB to VSS while RSTD is high ---------------------------------------
* Small: they only need to clear about 100 fF within the 15 ns reset phase.
XMRP DP RSTD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRN DN RSTD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRA OA RSTD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRB OB RSTD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* DP-DN equalizer, opened after the reset switches: while the tails run and RSTD is still high, the
* pair current flows through XMRP and XMRN, and their mismatch (about 20 mV of Vt at 0.3u/0.13u) left
* DP - DN unequal at release: 0.71 mV rms of offset at 27 C, moving 0.29 mV rms by 105 C (ff).
* XMEQ holds DP = DN through the release and opens 0.16 to 0.21 ns later; its own charge splits evenly.
XCE1N RSE1 RSTD VSS VSS sg13_lv_nmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ long L: the delay
XCE1P RSE1 RSTD VDD VDD sg13_lv_pmos w=0.6u l=0.5u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCE2N RSTE RSE1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCE2P RSTE RSE1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMEQ DP RSTE DN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ 3x a reset switch

* ---- latch-output inverters: the same small load on OA and OB in any SR state -------------------
XIAN SA OA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIAP SA OA VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIBN SB OB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIBP SB OB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---- SR latch (NAND): SA low sets Q, SB low resets it, both high in reset hold -----------------
* Q = NAND(SA, QB) and QB = NAND(SB, Q), series NMOS 0.6 um, PMOS 0.3 um.
XQN1 Q SA QS1 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XQN2 QS1 QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XQP1 Q SA VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XQP2 Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPN1 QB SB QS2 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPN2 QS2 Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPP1 QB SB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPP2 QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* output inverters, equal loads on Q and QB
XOPN OUTP QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XOPP OUTP QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XONN OUTN Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XONP OUTN Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ---- TRIM TIMING: CONV = not SMPT, about 1 ns late ----------------------------------------------
* The S/H top switches must be off before the trim bottoms move, or VCM takes the step back.
XCS1N SQ1 SMPT VSS VSS sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ long L, about 0.3 ns a stage
XCS1P SQ1 SMPT VDD VDD sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCS2N SQ2 SQ1 VSS VSS sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCS2P SQ2 SQ1 VDD VDD sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCS3N SQ3 SQ2 VSS VSS sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCS3P SQ3 SQ2 VDD VDD sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCS4N CONVB SQ3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ sharp edges
XCS4P CONVB SQ3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XCS5N CONV CONVB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XCS5P CONV CONVB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ---- TRIM DIRECTION: XP = CONV xor TRIM4, XN = not XP (transmission gates on the static TRIM4) --
* XP high puts the selected INP_SH strings on VREFN, XN the INN_SH strings.
XTSN S4 TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ static, minimum
XTSP S4 TRIM4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XXP1N XP S4 CONV VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ TRIM4 = 0: XP = CONV
XXP1P XP TRIM4 CONV VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XXP2N XP TRIM4 CONVB VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ TRIM4 = 1: XP = CONVB
XXP2P XP S4 CONVB VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XXN1N XN S4 CONVB VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XXN1P XN TRIM4 CONVB VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XXN2N XN TRIM4 CONV VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XXN2P XN S4 CONV VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---- TRIM DRIVERS: one per group and plate, break-before-make between VCM and VREFN ---------------
* A = NAND(TRIM<g>, X) and AB = not A. The VREFN gate is GR = NOR(A, GV) and the VCM gate
* GV = NOR(AB, GR), so each switch turns on only after the other is off and VCM never meets VREFN.
* NMOS switches pass 0.45 V and 0 V with VDD on the gate. A string draws under 3 fF from its bottom,
* so every switch is minimum (junctions charged from VCM count in the trim's energy).
* group 0 of INP_SH: 1 element a stage
XAP0N1 AP0 TRIM0 ASP0 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAP0N2 ASP0 XP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAP0P1 AP0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAP0P2 AP0 XP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIP0N ABP0 AP0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIP0P ABP0 AP0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRP0N1 GRP0 AP0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRP0N2 GRP0 GVP0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRP0P1 RSP0 AP0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRP0P2 GRP0 GVP0 RSP0 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XVP0N1 GVP0 ABP0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVP0N2 GVP0 GRP0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVP0P1 VSP0 ABP0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XVP0P2 GVP0 GRP0 VSP0 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XSRP0 BP0 GRP0 VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ a few fF: minimum
XSVP0 BP0 GVP0 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* group 1 of INP_SH: 2 elements a stage
XAP1N1 AP1 TRIM1 ASP1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAP1N2 ASP1 XP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAP1P1 AP1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAP1P2 AP1 XP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIP1N ABP1 AP1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIP1P ABP1 AP1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRP1N1 GRP1 AP1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRP1N2 GRP1 GVP1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRP1P1 RSP1 AP1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRP1P2 GRP1 GVP1 RSP1 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XVP1N1 GVP1 ABP1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVP1N2 GVP1 GRP1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVP1P1 VSP1 ABP1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XVP1P2 GVP1 GRP1 VSP1 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XSRP1 BP1 GRP1 VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ a few fF: minimum
XSVP1 BP1 GVP1 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* group 2 of INP_SH: 4 elements a stage
XAP2N1 AP2 TRIM2 ASP2 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAP2N2 ASP2 XP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAP2P1 AP2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAP2P2 AP2 XP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIP2N ABP2 AP2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIP2P ABP2 AP2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRP2N1 GRP2 AP2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRP2N2 GRP2 GVP2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRP2P1 RSP2 AP2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRP2P2 GRP2 GVP2 RSP2 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XVP2N1 GVP2 ABP2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVP2N2 GVP2 GRP2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVP2P1 VSP2 ABP2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XVP2P2 GVP2 GRP2 VSP2 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XSRP2 BP2 GRP2 VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ a few fF: minimum
XSVP2 BP2 GVP2 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* group 3 of INP_SH: 8 elements a stage
XAP3N1 AP3 TRIM3 ASP3 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAP3N2 ASP3 XP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAP3P1 AP3 TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAP3P2 AP3 XP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIP3N ABP3 AP3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIP3P ABP3 AP3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRP3N1 GRP3 AP3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRP3N2 GRP3 GVP3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRP3P1 RSP3 AP3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRP3P2 GRP3 GVP3 RSP3 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XVP3N1 GVP3 ABP3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVP3N2 GVP3 GRP3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVP3P1 VSP3 ABP3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XVP3P2 GVP3 GRP3 VSP3 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XSRP3 BP3 GRP3 VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ a few fF: minimum
XSVP3 BP3 GVP3 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* group H of INP_SH: the half-step string
XAPHN1 APH TRIMH ASPH VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAPHN2 ASPH XP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAPHP1 APH TRIMH VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAPHP2 APH XP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIPHN ABPH APH VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIPHP ABPH APH VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRPHN1 GRPH APH VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRPHN2 GRPH GVPH VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRPHP1 RSPH APH VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRPHP2 GRPH GVPH RSPH VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XVPHN1 GVPH ABPH VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVPHN2 GVPH GRPH VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVPHP1 VSPH ABPH VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XVPHP2 GVPH GRPH VSPH VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XSRPH BPH GRPH VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ a few fF: minimum
XSVPH BPH GVPH VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* group 0 of INN_SH: 1 element a stage
XAN0N1 AN0 TRIM0 ASN0 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAN0N2 ASN0 XN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAN0P1 AN0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAN0P2 AN0 XN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIN0N ABN0 AN0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIN0P ABN0 AN0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRN0N1 GRN0 AN0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRN0N2 GRN0 GVN0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRN0P1 RSN0 AN0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRN0P2 GRN0 GVN0 RSN0 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XVN0N1 GVN0 ABN0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVN0N2 GVN0 GRN0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVN0P1 VSN0 ABN0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XVN0P2 GVN0 GRN0 VSN0 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XSRN0 BN0 GRN0 VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ a few fF: minimum
XSVN0 BN0 GVN0 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* group 1 of INN_SH: 2 elements a stage
XAN1N1 AN1 TRIM1 ASN1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAN1N2 ASN1 XN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAN1P1 AN1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAN1P2 AN1 XN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIN1N ABN1 AN1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIN1P ABN1 AN1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRN1N1 GRN1 AN1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRN1N2 GRN1 GVN1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRN1P1 RSN1 AN1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRN1P2 GRN1 GVN1 RSN1 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XVN1N1 GVN1 ABN1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVN1N2 GVN1 GRN1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVN1P1 VSN1 ABN1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XVN1P2 GVN1 GRN1 VSN1 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XSRN1 BN1 GRN1 VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ a few fF: minimum
XSVN1 BN1 GVN1 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* group 2 of INN_SH: 4 elements a stage
XAN2N1 AN2 TRIM2 ASN2 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAN2N2 ASN2 XN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAN2P1 AN2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAN2P2 AN2 XN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIN2N ABN2 AN2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIN2P ABN2 AN2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRN2N1 GRN2 AN2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRN2N2 GRN2 GVN2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRN2P1 RSN2 AN2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRN2P2 GRN2 GVN2 RSN2 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XVN2N1 GVN2 ABN2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVN2N2 GVN2 GRN2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVN2P1 VSN2 ABN2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XVN2P2 GVN2 GRN2 VSN2 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XSRN2 BN2 GRN2 VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ a few fF: minimum
XSVN2 BN2 GVN2 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* group 3 of INN_SH: 8 elements a stage
XAN3N1 AN3 TRIM3 ASN3 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAN3N2 ASN3 XN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAN3P1 AN3 TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XAN3P2 AN3 XN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIN3N ABN3 AN3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XIN3P ABN3 AN3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRN3N1 GRN3 AN3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRN3N2 GRN3 GVN3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRN3P1 RSN3 AN3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRN3P2 GRN3 GVN3 RSN3 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XVN3N1 GVN3 ABN3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVN3N2 GVN3 GRN3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVN3P1 VSN3 ABN3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XVN3P2 GVN3 GRN3 VSN3 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XSRN3 BN3 GRN3 VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ a few fF: minimum
XSVN3 BN3 GVN3 VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* group H of INN_SH: the half-step string
XANHN1 ANH TRIMH ASNH VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XANHN2 ASNH XN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XANHP1 ANH TRIMH VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XANHP2 ANH XN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XINHN ABNH ANH VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XINHP ABNH ANH VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRNHN1 GRNH ANH VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRNHN2 GRNH GVNH VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XRNHP1 RSNH ANH VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRNHP2 GRNH GVNH RSNH VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XVNHN1 GVNH ABNH VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVNHN2 GVNH GRNH VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XVNHP1 VSNH ABNH VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XVNHP2 GVNH GRNH VSNH VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XSRNH BNH GRNH VREFN VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ a few fF: minimum
XSVNH BNH GVNH VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ---- STRING RESET: STR = SMPT and CONVB about 0.6 ns late ------------------------------------------
* The inner nodes are let go with SMPT, before the bottoms move, and caught again only after the bottoms
* have returned with CONV, when they already sit at VCM: the reset then draws no charge.
XTD1N CD1 CONVB VSS VSS sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ long L, about 0.3 ns a stage
XTD1P CD1 CONVB VDD VDD sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XTD2N CD2 CD1 VSS VSS sg13_lv_nmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XTD2P CD2 CD1 VDD VDD sg13_lv_pmos w=0.6u l=1u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XTR1N1 STB SMPT TRS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ STB = NAND(SMPT, CD2)
XTR1N2 TRS CD2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XTR1P1 STB SMPT VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XTR1P2 STB CD2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XTR2N STR STB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ about 30 fF of reset gates
XTR2P STR STB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u

* ---- TRIM STRINGS: cap_cmim 1.14 um x 1.15 um (2.15 fF), top plate (PLUS) toward the S/H plate ----
* The kit's smallest MIM: MIM.a (width >= 1.14 um) and MIM.f (area >= 1.30 um2). A bit's string has
* five stages, the bottom one doubled: 0.48 fF in series, 0.37 fF a unit step with the reset
* junctions on the inner nodes, about 1.2 mV differential at the S/H plates. TRIMH's string has seven
* single stages: 0.18 fF, about half a step.
* One instance per unit (own mismatch draw). Each inner node has an NMOS to VCM, on while SMPT is
* high, its width scaled with the stage (0.15 um a unit) so that the junctions load every bit alike.
* INP_SH, group 0: stages of 1, 1, 1, 1, 2 units, bottom BP0
XCP0_0_0 INP_SH SP0_1 cap_cmim w=1.14u l=1.15u
XCP0_1_0 SP0_1 SP0_2 cap_cmim w=1.14u l=1.15u
XCP0_2_0 SP0_2 SP0_3 cap_cmim w=1.14u l=1.15u
XCP0_3_0 SP0_3 SP0_4 cap_cmim w=1.14u l=1.15u
XCP0_4_0 SP0_4 BP0 cap_cmim w=1.14u l=1.15u
XCP0_4_1 SP0_4 BP0 cap_cmim w=1.14u l=1.15u
XZP0_1 SP0_1 STR VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XZP0_2 SP0_2 STR VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XZP0_3 SP0_3 STR VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XZP0_4 SP0_4 STR VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* INP_SH, group 1: stages of 2, 2, 2, 2, 4 units, bottom BP1
XCP1_0_0 INP_SH SP1_1 cap_cmim w=1.14u l=1.15u
XCP1_0_1 INP_SH SP1_1 cap_cmim w=1.14u l=1.15u
XCP1_1_0 SP1_1 SP1_2 cap_cmim w=1.14u l=1.15u
XCP1_1_1 SP1_1 SP1_2 cap_cmim w=1.14u l=1.15u
XCP1_2_0 SP1_2 SP1_3 cap_cmim w=1.14u l=1.15u
XCP1_2_1 SP1_2 SP1_3 cap_cmim w=1.14u l=1.15u
XCP1_3_0 SP1_3 SP1_4 cap_cmim w=1.14u l=1.15u
XCP1_3_1 SP1_3 SP1_4 cap_cmim w=1.14u l=1.15u
XCP1_4_0 SP1_4 BP1 cap_cmim w=1.14u l=1.15u
XCP1_4_1 SP1_4 BP1 cap_cmim w=1.14u l=1.15u
XCP1_4_2 SP1_4 BP1 cap_cmim w=1.14u l=1.15u
XCP1_4_3 SP1_4 BP1 cap_cmim w=1.14u l=1.15u
XZP1_1 SP1_1 STR VCM VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XZP1_2 SP1_2 STR VCM VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XZP1_3 SP1_3 STR VCM VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XZP1_4 SP1_4 STR VCM VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* INP_SH, group 2: stages of 4, 4, 4, 4, 8 units, bottom BP2
XCP2_0_0 INP_SH SP2_1 cap_cmim w=1.14u l=1.15u
XCP2_0_1 INP_SH SP2_1 cap_cmim w=1.14u l=1.15u
XCP2_0_2 INP_SH SP2_1 cap_cmim w=1.14u l=1.15u
XCP2_0_3 INP_SH SP2_1 cap_cmim w=1.14u l=1.15u
XCP2_1_0 SP2_1 SP2_2 cap_cmim w=1.14u l=1.15u
XCP2_1_1 SP2_1 SP2_2 cap_cmim w=1.14u l=1.15u
XCP2_1_2 SP2_1 SP2_2 cap_cmim w=1.14u l=1.15u
XCP2_1_3 SP2_1 SP2_2 cap_cmim w=1.14u l=1.15u
XCP2_2_0 SP2_2 SP2_3 cap_cmim w=1.14u l=1.15u
XCP2_2_1 SP2_2 SP2_3 cap_cmim w=1.14u l=1.15u
XCP2_2_2 SP2_2 SP2_3 cap_cmim w=1.14u l=1.15u
XCP2_2_3 SP2_2 SP2_3 cap_cmim w=1.14u l=1.15u
XCP2_3_0 SP2_3 SP2_4 cap_cmim w=1.14u l=1.15u
XCP2_3_1 SP2_3 SP2_4 cap_cmim w=1.14u l=1.15u
XCP2_3_2 SP2_3 SP2_4 cap_cmim w=1.14u l=1.15u
XCP2_3_3 SP2_3 SP2_4 cap_cmim w=1.14u l=1.15u
XCP2_4_0 SP2_4 BP2 cap_cmim w=1.14u l=1.15u
XCP2_4_1 SP2_4 BP2 cap_cmim w=1.14u l=1.15u
XCP2_4_2 SP2_4 BP2 cap_cmim w=1.14u l=1.15u
XCP2_4_3 SP2_4 BP2 cap_cmim w=1.14u l=1.15u
XCP2_4_4 SP2_4 BP2 cap_cmim w=1.14u l=1.15u
XCP2_4_5 SP2_4 BP2 cap_cmim w=1.14u l=1.15u
XCP2_4_6 SP2_4 BP2 cap_cmim w=1.14u l=1.15u
XCP2_4_7 SP2_4 BP2 cap_cmim w=1.14u l=1.15u
XZP2_1 SP2_1 STR VCM VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XZP2_2 SP2_2 STR VCM VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XZP2_3 SP2_3 STR VCM VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XZP2_4 SP2_4 STR VCM VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* INP_SH, group 3: stages of 8, 8, 8, 8, 16 units, bottom BP3
XCP3_0_0 INP_SH SP3_1 cap_cmim w=1.14u l=1.15u
XCP3_0_1 INP_SH SP3_1 cap_cmim w=1.14u l=1.15u
XCP3_0_2 INP_SH SP3_1 cap_cmim w=1.14u l=1.15u
XCP3_0_3 INP_SH SP3_1 cap_cmim w=1.14u l=1.15u
XCP3_0_4 INP_SH SP3_1 cap_cmim w=1.14u l=1.15u
XCP3_0_5 INP_SH SP3_1 cap_cmim w=1.14u l=1.15u
XCP3_0_6 INP_SH SP3_1 cap_cmim w=1.14u l=1.15u
XCP3_0_7 INP_SH SP3_1 cap_cmim w=1.14u l=1.15u
XCP3_1_0 SP3_1 SP3_2 cap_cmim w=1.14u l=1.15u
XCP3_1_1 SP3_1 SP3_2 cap_cmim w=1.14u l=1.15u
XCP3_1_2 SP3_1 SP3_2 cap_cmim w=1.14u l=1.15u
XCP3_1_3 SP3_1 SP3_2 cap_cmim w=1.14u l=1.15u
XCP3_1_4 SP3_1 SP3_2 cap_cmim w=1.14u l=1.15u
XCP3_1_5 SP3_1 SP3_2 cap_cmim w=1.14u l=1.15u
XCP3_1_6 SP3_1 SP3_2 cap_cmim w=1.14u l=1.15u
XCP3_1_7 SP3_1 SP3_2 cap_cmim w=1.14u l=1.15u
XCP3_2_0 SP3_2 SP3_3 cap_cmim w=1.14u l=1.15u
XCP3_2_1 SP3_2 SP3_3 cap_cmim w=1.14u l=1.15u
XCP3_2_2 SP3_2 SP3_3 cap_cmim w=1.14u l=1.15u
XCP3_2_3 SP3_2 SP3_3 cap_cmim w=1.14u l=1.15u
XCP3_2_4 SP3_2 SP3_3 cap_cmim w=1.14u l=1.15u
XCP3_2_5 SP3_2 SP3_3 cap_cmim w=1.14u l=1.15u
XCP3_2_6 SP3_2 SP3_3 cap_cmim w=1.14u l=1.15u
XCP3_2_7 SP3_2 SP3_3 cap_cmim w=1.14u l=1.15u
XCP3_3_0 SP3_3 SP3_4 cap_cmim w=1.14u l=1.15u
XCP3_3_1 SP3_3 SP3_4 cap_cmim w=1.14u l=1.15u
XCP3_3_2 SP3_3 SP3_4 cap_cmim w=1.14u l=1.15u
XCP3_3_3 SP3_3 SP3_4 cap_cmim w=1.14u l=1.15u
XCP3_3_4 SP3_3 SP3_4 cap_cmim w=1.14u l=1.15u
XCP3_3_5 SP3_3 SP3_4 cap_cmim w=1.14u l=1.15u
XCP3_3_6 SP3_3 SP3_4 cap_cmim w=1.14u l=1.15u
XCP3_3_7 SP3_3 SP3_4 cap_cmim w=1.14u l=1.15u
XCP3_4_0 SP3_4 BP3 cap_cmim w=1.14u l=1.15u
XCP3_4_1 SP3_4 BP3 cap_cmim w=1.14u l=1.15u
XCP3_4_2 SP3_4 BP3 cap_cmim w=1.14u l=1.15u
XCP3_4_3 SP3_4 BP3 cap_cmim w=1.14u l=1.15u
XCP3_4_4 SP3_4 BP3 cap_cmim w=1.14u l=1.15u
XCP3_4_5 SP3_4 BP3 cap_cmim w=1.14u l=1.15u
XCP3_4_6 SP3_4 BP3 cap_cmim w=1.14u l=1.15u
XCP3_4_7 SP3_4 BP3 cap_cmim w=1.14u l=1.15u
XCP3_4_8 SP3_4 BP3 cap_cmim w=1.14u l=1.15u
XCP3_4_9 SP3_4 BP3 cap_cmim w=1.14u l=1.15u
XCP3_4_10 SP3_4 BP3 cap_cmim w=1.14u l=1.15u
XCP3_4_11 SP3_4 BP3 cap_cmim w=1.14u l=1.15u
XCP3_4_12 SP3_4 BP3 cap_cmim w=1.14u l=1.15u
XCP3_4_13 SP3_4 BP3 cap_cmim w=1.14u l=1.15u
XCP3_4_14 SP3_4 BP3 cap_cmim w=1.14u l=1.15u
XCP3_4_15 SP3_4 BP3 cap_cmim w=1.14u l=1.15u
XZP3_1 SP3_1 STR VCM VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XZP3_2 SP3_2 STR VCM VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XZP3_3 SP3_3 STR VCM VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XZP3_4 SP3_4 STR VCM VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* INP_SH, group H: seven single stages, bottom BPH
XCPH_0_0 INP_SH SPH_1 cap_cmim w=1.14u l=1.15u
XCPH_1_0 SPH_1 SPH_2 cap_cmim w=1.14u l=1.15u
XCPH_2_0 SPH_2 SPH_3 cap_cmim w=1.14u l=1.15u
XCPH_3_0 SPH_3 SPH_4 cap_cmim w=1.14u l=1.15u
XCPH_4_0 SPH_4 SPH_5 cap_cmim w=1.14u l=1.15u
XCPH_5_0 SPH_5 SPH_6 cap_cmim w=1.14u l=1.15u
XCPH_6_0 SPH_6 BPH cap_cmim w=1.14u l=1.15u
XZPH_1 SPH_1 STR VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XZPH_2 SPH_2 STR VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XZPH_3 SPH_3 STR VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XZPH_4 SPH_4 STR VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XZPH_5 SPH_5 STR VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XZPH_6 SPH_6 STR VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* INN_SH, group 0: stages of 1, 1, 1, 1, 2 units, bottom BN0
XCN0_0_0 INN_SH SN0_1 cap_cmim w=1.14u l=1.15u
XCN0_1_0 SN0_1 SN0_2 cap_cmim w=1.14u l=1.15u
XCN0_2_0 SN0_2 SN0_3 cap_cmim w=1.14u l=1.15u
XCN0_3_0 SN0_3 SN0_4 cap_cmim w=1.14u l=1.15u
XCN0_4_0 SN0_4 BN0 cap_cmim w=1.14u l=1.15u
XCN0_4_1 SN0_4 BN0 cap_cmim w=1.14u l=1.15u
XZN0_1 SN0_1 STR VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XZN0_2 SN0_2 STR VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XZN0_3 SN0_3 STR VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XZN0_4 SN0_4 STR VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* INN_SH, group 1: stages of 2, 2, 2, 2, 4 units, bottom BN1
XCN1_0_0 INN_SH SN1_1 cap_cmim w=1.14u l=1.15u
XCN1_0_1 INN_SH SN1_1 cap_cmim w=1.14u l=1.15u
XCN1_1_0 SN1_1 SN1_2 cap_cmim w=1.14u l=1.15u
XCN1_1_1 SN1_1 SN1_2 cap_cmim w=1.14u l=1.15u
XCN1_2_0 SN1_2 SN1_3 cap_cmim w=1.14u l=1.15u
XCN1_2_1 SN1_2 SN1_3 cap_cmim w=1.14u l=1.15u
XCN1_3_0 SN1_3 SN1_4 cap_cmim w=1.14u l=1.15u
XCN1_3_1 SN1_3 SN1_4 cap_cmim w=1.14u l=1.15u
XCN1_4_0 SN1_4 BN1 cap_cmim w=1.14u l=1.15u
XCN1_4_1 SN1_4 BN1 cap_cmim w=1.14u l=1.15u
XCN1_4_2 SN1_4 BN1 cap_cmim w=1.14u l=1.15u
XCN1_4_3 SN1_4 BN1 cap_cmim w=1.14u l=1.15u
XZN1_1 SN1_1 STR VCM VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XZN1_2 SN1_2 STR VCM VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XZN1_3 SN1_3 STR VCM VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XZN1_4 SN1_4 STR VCM VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* INN_SH, group 2: stages of 4, 4, 4, 4, 8 units, bottom BN2
XCN2_0_0 INN_SH SN2_1 cap_cmim w=1.14u l=1.15u
XCN2_0_1 INN_SH SN2_1 cap_cmim w=1.14u l=1.15u
XCN2_0_2 INN_SH SN2_1 cap_cmim w=1.14u l=1.15u
XCN2_0_3 INN_SH SN2_1 cap_cmim w=1.14u l=1.15u
XCN2_1_0 SN2_1 SN2_2 cap_cmim w=1.14u l=1.15u
XCN2_1_1 SN2_1 SN2_2 cap_cmim w=1.14u l=1.15u
XCN2_1_2 SN2_1 SN2_2 cap_cmim w=1.14u l=1.15u
XCN2_1_3 SN2_1 SN2_2 cap_cmim w=1.14u l=1.15u
XCN2_2_0 SN2_2 SN2_3 cap_cmim w=1.14u l=1.15u
XCN2_2_1 SN2_2 SN2_3 cap_cmim w=1.14u l=1.15u
XCN2_2_2 SN2_2 SN2_3 cap_cmim w=1.14u l=1.15u
XCN2_2_3 SN2_2 SN2_3 cap_cmim w=1.14u l=1.15u
XCN2_3_0 SN2_3 SN2_4 cap_cmim w=1.14u l=1.15u
XCN2_3_1 SN2_3 SN2_4 cap_cmim w=1.14u l=1.15u
XCN2_3_2 SN2_3 SN2_4 cap_cmim w=1.14u l=1.15u
XCN2_3_3 SN2_3 SN2_4 cap_cmim w=1.14u l=1.15u
XCN2_4_0 SN2_4 BN2 cap_cmim w=1.14u l=1.15u
XCN2_4_1 SN2_4 BN2 cap_cmim w=1.14u l=1.15u
XCN2_4_2 SN2_4 BN2 cap_cmim w=1.14u l=1.15u
XCN2_4_3 SN2_4 BN2 cap_cmim w=1.14u l=1.15u
XCN2_4_4 SN2_4 BN2 cap_cmim w=1.14u l=1.15u
XCN2_4_5 SN2_4 BN2 cap_cmim w=1.14u l=1.15u
XCN2_4_6 SN2_4 BN2 cap_cmim w=1.14u l=1.15u
XCN2_4_7 SN2_4 BN2 cap_cmim w=1.14u l=1.15u
XZN2_1 SN2_1 STR VCM VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XZN2_2 SN2_2 STR VCM VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XZN2_3 SN2_3 STR VCM VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XZN2_4 SN2_4 STR VCM VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* INN_SH, group 3: stages of 8, 8, 8, 8, 16 units, bottom BN3
XCN3_0_0 INN_SH SN3_1 cap_cmim w=1.14u l=1.15u
XCN3_0_1 INN_SH SN3_1 cap_cmim w=1.14u l=1.15u
XCN3_0_2 INN_SH SN3_1 cap_cmim w=1.14u l=1.15u
XCN3_0_3 INN_SH SN3_1 cap_cmim w=1.14u l=1.15u
XCN3_0_4 INN_SH SN3_1 cap_cmim w=1.14u l=1.15u
XCN3_0_5 INN_SH SN3_1 cap_cmim w=1.14u l=1.15u
XCN3_0_6 INN_SH SN3_1 cap_cmim w=1.14u l=1.15u
XCN3_0_7 INN_SH SN3_1 cap_cmim w=1.14u l=1.15u
XCN3_1_0 SN3_1 SN3_2 cap_cmim w=1.14u l=1.15u
XCN3_1_1 SN3_1 SN3_2 cap_cmim w=1.14u l=1.15u
XCN3_1_2 SN3_1 SN3_2 cap_cmim w=1.14u l=1.15u
XCN3_1_3 SN3_1 SN3_2 cap_cmim w=1.14u l=1.15u
XCN3_1_4 SN3_1 SN3_2 cap_cmim w=1.14u l=1.15u
XCN3_1_5 SN3_1 SN3_2 cap_cmim w=1.14u l=1.15u
XCN3_1_6 SN3_1 SN3_2 cap_cmim w=1.14u l=1.15u
XCN3_1_7 SN3_1 SN3_2 cap_cmim w=1.14u l=1.15u
XCN3_2_0 SN3_2 SN3_3 cap_cmim w=1.14u l=1.15u
XCN3_2_1 SN3_2 SN3_3 cap_cmim w=1.14u l=1.15u
XCN3_2_2 SN3_2 SN3_3 cap_cmim w=1.14u l=1.15u
XCN3_2_3 SN3_2 SN3_3 cap_cmim w=1.14u l=1.15u
XCN3_2_4 SN3_2 SN3_3 cap_cmim w=1.14u l=1.15u
XCN3_2_5 SN3_2 SN3_3 cap_cmim w=1.14u l=1.15u
XCN3_2_6 SN3_2 SN3_3 cap_cmim w=1.14u l=1.15u
XCN3_2_7 SN3_2 SN3_3 cap_cmim w=1.14u l=1.15u
XCN3_3_0 SN3_3 SN3_4 cap_cmim w=1.14u l=1.15u
XCN3_3_1 SN3_3 SN3_4 cap_cmim w=1.14u l=1.15u
XCN3_3_2 SN3_3 SN3_4 cap_cmim w=1.14u l=1.15u
XCN3_3_3 SN3_3 SN3_4 cap_cmim w=1.14u l=1.15u
XCN3_3_4 SN3_3 SN3_4 cap_cmim w=1.14u l=1.15u
XCN3_3_5 SN3_3 SN3_4 cap_cmim w=1.14u l=1.15u
XCN3_3_6 SN3_3 SN3_4 cap_cmim w=1.14u l=1.15u
XCN3_3_7 SN3_3 SN3_4 cap_cmim w=1.14u l=1.15u
XCN3_4_0 SN3_4 BN3 cap_cmim w=1.14u l=1.15u
XCN3_4_1 SN3_4 BN3 cap_cmim w=1.14u l=1.15u
XCN3_4_2 SN3_4 BN3 cap_cmim w=1.14u l=1.15u
XCN3_4_3 SN3_4 BN3 cap_cmim w=1.14u l=1.15u
XCN3_4_4 SN3_4 BN3 cap_cmim w=1.14u l=1.15u
XCN3_4_5 SN3_4 BN3 cap_cmim w=1.14u l=1.15u
XCN3_4_6 SN3_4 BN3 cap_cmim w=1.14u l=1.15u
XCN3_4_7 SN3_4 BN3 cap_cmim w=1.14u l=1.15u
XCN3_4_8 SN3_4 BN3 cap_cmim w=1.14u l=1.15u
XCN3_4_9 SN3_4 BN3 cap_cmim w=1.14u l=1.15u
XCN3_4_10 SN3_4 BN3 cap_cmim w=1.14u l=1.15u
XCN3_4_11 SN3_4 BN3 cap_cmim w=1.14u l=1.15u
XCN3_4_12 SN3_4 BN3 cap_cmim w=1.14u l=1.15u
XCN3_4_13 SN3_4 BN3 cap_cmim w=1.14u l=1.15u
XCN3_4_14 SN3_4 BN3 cap_cmim w=1.14u l=1.15u
XCN3_4_15 SN3_4 BN3 cap_cmim w=1.14u l=1.15u
XZN3_1 SN3_1 STR VCM VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XZN3_2 SN3_2 STR VCM VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XZN3_3 SN3_3 STR VCM VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XZN3_4 SN3_4 STR VCM VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
* INN_SH, group H: seven single stages, bottom BNH
XCNH_0_0 INN_SH SNH_1 cap_cmim w=1.14u l=1.15u
XCNH_1_0 SNH_1 SNH_2 cap_cmim w=1.14u l=1.15u
XCNH_2_0 SNH_2 SNH_3 cap_cmim w=1.14u l=1.15u
XCNH_3_0 SNH_3 SNH_4 cap_cmim w=1.14u l=1.15u
XCNH_4_0 SNH_4 SNH_5 cap_cmim w=1.14u l=1.15u
XCNH_5_0 SNH_5 SNH_6 cap_cmim w=1.14u l=1.15u
XCNH_6_0 SNH_6 BNH cap_cmim w=1.14u l=1.15u
XZNH_1 SNH_1 STR VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XZNH_2 SNH_2 STR VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XZNH_3 SNH_3 STR VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XZNH_4 SNH_4 STR VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XZNH_5 SNH_5 STR VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XZNH_6 SNH_6 STR VCM VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* ---- MAIN PLATES' STATIC LOAD: cap_cmim, bottoms on VSS ---------------------------------------------
* 83.5 fF a plate, down from 188.6 fF: five of the array's unit (3.2 um, 15.9 fF) and one of 1.6 um
* (4.1 fF). One-row Main nets cut the Main steps' cross weight on the S/H plates to 0.84-1.02%, and
* each 15.9 fF taken off raises a_M 0.33% with k held within 0.01% (model bench, tt, 79.5 against
* 111.3 fF: a_M 0.8773 / 0.8715). Comparator bench, nominal part, tt, 2026-12-26: e -0.52 / +0.18 /
* +0.34 / -0.75 / -0.40% at D6..D10 (mean -0.23%, spread 1.09% from k and the cross terms),
* a_SH 0.9038, a_M 0.8766. Model bench: ss_0c_1v14 -0.97 to +0.12%, ff_105c_1v26 +0.04 to +1.04%.
XCMP_0 INP_M VSS cap_cmim w=3.2u l=3.2u  $ array unit, 0.33% each
XCMP_1 INP_M VSS cap_cmim w=3.2u l=3.2u
XCMP_2 INP_M VSS cap_cmim w=3.2u l=3.2u
XCMP_3 INP_M VSS cap_cmim w=3.2u l=3.2u
XCMP_4 INP_M VSS cap_cmim w=3.2u l=3.2u
XCMP_5 INP_M VSS cap_cmim w=1.6u l=1.6u  $ 4.1 fF centres e
XCMN_0 INN_M VSS cap_cmim w=3.2u l=3.2u  $ array unit, 0.33% each
XCMN_1 INN_M VSS cap_cmim w=3.2u l=3.2u
XCMN_2 INN_M VSS cap_cmim w=3.2u l=3.2u
XCMN_3 INN_M VSS cap_cmim w=3.2u l=3.2u
XCMN_4 INN_M VSS cap_cmim w=3.2u l=3.2u
XCMN_5 INN_M VSS cap_cmim w=1.6u l=1.6u  $ 4.1 fF centres e

.ends sar_comp
