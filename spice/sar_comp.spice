* sar_comp: PMOS-input StrongARM comparator with two input pairs, SR output latch and a 5-bit
* sign-magnitude capacitive offset trim. IHP SG13G2, sg13_lv devices, VDD 1.14-1.26 V.
*
* Function
*   CLKC high: evaluate; CLKC low: reset (integration nodes and latch outputs to VSS, tails off).
*   OUTP = 1, OUTN = 0 when (INP_SH + k*INP_M) < (INN_SH + k*INN_M), k = gm_B/gm_A = 1 by construction
*   (pair B is a copy of pair A, each pair with its own tail, so a common-mode gap between the S/H and
*   Main plates does not steer current from one pair to the other, R1).
*   The SR latch holds the last decision through the reset phase. It is driven through one inverter
*   per latch output (XIA*, XIB*): both latch outputs then see the same load whatever the SR latch
*   holds, so the offset does not depend on the previous decision (a NOR latch on OA/OB directly gave
*   +-0.17 mV of hysteresis, see doc/design_notes.md).
*   CLKC is a logic level; the block buffers it itself (XCB1..XCB3).
*   Kickback: the 0.28 pF S/H plates see the pairs' gate charge move twice, when the tails turn on and
*   when DP/DN ramp up. Its common-mode part turns differential wherever the P and N bottom plates sit
*   behind drivers of unequal resistance (VREFP PMOS, VREFN NMOS, VCM gate): with fast tails and a
*   common reset this cost 2-3 LSB at full scale (doc/design_notes.md). Hence (1) the reset switches
*   let go about 1 ns after the tails turn on (delay chain XCD1-4, RSTD), so the tail kick and the
*   trim step settle before any integration, and (2) long-L tails give a slower integration whose
*   gentler DP/DN ramp kicks the plates less hard.
*
* Trim (static logic levels on TRIM4..TRIM0; TRIM3 the largest magnitude bit)
*   Magnitude m = 8*TRIM3 + 4*TRIM2 + 2*TRIM1 + TRIM0 selects m unit MIM capacitors (binary groups) on
*   one Main top plate. Their bottom plates sit at VDD during reset and fall to VSS when CLKC rises,
*   so each evaluation sees that Main plate moved down by m*Ct*VDD/C_M (C_M the whole Main plate,
*   about 4.5 pF), and the charge returns at reset. Sign convention:
*     TRIM4 = 0: capacitors on INP_M; the offset (INP_SH - INN_SH at which the decision flips)
*                moves UP by about m steps;
*     TRIM4 = 1: capacitors on INN_M; the offset moves DOWN by about m steps.
*   A part with a positive offset is therefore trimmed with TRIM4 = 1.
*   Why charge on the plate and not capacitance on the integration nodes: a capacitor on DP/DN moves
*   the offset by (dC/C)*(Id/gm) of the input pair, and Id/gm here is set by the tail's headroom
*   (VDD - VCM - Vsg, about 0.2 V): it moved the held step by -19% (ss, 0 C, 1.14 V) and +20% (ff,
*   105 C, 1.26 V) from the 27 C, 1.2 V trim, while the input pairs' Vt offset stays put. A charge
*   step is a ratio of MIM capacitors times VDD: +-5% over the supply range, nothing from temperature.
*   Step at typical about 1.1 mV (15 steps cover +-15 mV at 1.14 V, <= 1.6 mV at 1.26 V).
*   The 15 unit capacitors sit on both Main plates whatever the code (static load, same on both sides);
*   the Main plate's load dummies in sar_topsw_m are counted with them.
*
* Nets: TA/TB tails of pair A/B; DP/DN integration nodes; OA/OB latch outputs (OA high when the
* P inputs are lower); SA/SB latch-output inverters; Q/QB SR latch; CK1, CK2, RST clock buffer; RX1-3, RSTD delayed reset;
* GP<i>/GN<i> static trim enables; XP<i>/XN<i> trim capacitor drives.
* Junctions: as = ad = W*0.34u, ps = pd = 2*(W + 0.34u) (one finger, the kit's z1).

.subckt sar_comp INP_SH INN_SH INP_M INN_M CLKC OUTP OUTN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS

* ---- clock buffer: CLKC (logic level from the bridge) -> CK1 -> CK2 -> RST ----------------------
* RST = not CLKC: high during reset; low during evaluation. It drives both tail gates and the
* delay chain; tapered 1:2:5. RSTD, RST about 1 ns later, drives the four reset switches.
* CK2 (= CLKC) also clocks the eight trim drivers.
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

* ---- tails: one per pair (R1); clocked PMOS, on while RST is low ---------------------------------
* A switch in triode (the tail node sits near VCM + Vsg = 1.0 V); L = 0.5 um gives about a quarter
* of the minimum-L current, for the slow, low-kickback integration above. Each its own instance
* (tail mismatch moves k, not the offset).
XMTA TA RST VDD VDD sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMTB TB RST VDD VDD sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ---- input pair A on the S/H top plates -------------------------------------------------------
* W*L = 1.62 um2: Vt mismatch 1.7 mV per device, 2.4 mV per pair, while the gate stays near 8% of
* the 254 fF S/H plate (R2). L = 0.27 um: the kit's 2 nm length spread is 0.7% of beta per device.
* Body on the pair's own tail (own n-well): no body effect at 1.14 V, and the well sits on the tail.
XMA1 DP INP_SH TA TA sg13_lv_pmos w=6u l=0.27u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMA2 DN INN_SH TA TA sg13_lv_pmos w=6u l=0.27u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* ---- input pair B on the Main top plates: a copy of pair A so k = gm_B/gm_A = 1 --------------------
XMB1 DP INP_M TB TB sg13_lv_pmos w=6u l=0.27u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMB2 DN INN_M TB TB sg13_lv_pmos w=6u l=0.27u ad=2.04p as=2.04p pd=12.68u ps=12.68u

* ---- integration capacitors: PMOS in inversion, about 55 fF on each of DP, DN ---------------------
* Sized for noise: kT/C of the integration nodes over the pre-amplification gain (about 3).
XCIP VDD DP VDD VDD sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCIN VDD DN VDD VDD sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ---- regenerative latch: PMOS from the integration nodes, NMOS to VSS -------------------------
* The latch devices' mismatch reaches the input divided by the pre-amplification gain only (about
* 3: gm/Id of the input pair times the PMOS threshold), and that gain falls by about 25% from 27 C
* to 105 C: their offset is what moves after trim. PMOS: W*L = 1.6 um2 (1.7 mV), L = 0.2 um keeps
* the threshold (and so the gain) up; a longer L lowers it and lets the NMOS pair decide.
* NMOS: W*L = 2.25 um2 (2.6 mV), long L so that it engages late; both sized against the decision
* time (3.7 ns at 0.5 LSB at ss, 0 C, 1.14 V; budget 5 ns).
XMLP1 OA OB DP VDD sg13_lv_pmos w=8u l=0.2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMLP2 OB OA DN VDD sg13_lv_pmos w=8u l=0.2u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMLN1 OA OB VSS VSS sg13_lv_nmos w=3u l=0.75u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XMLN2 OB OA VSS VSS sg13_lv_nmos w=3u l=0.75u ad=1.02p as=1.02p pd=6.68u ps=6.68u

* ---- reset switches: DP, DN, OA, OB to VSS while RSTD is high ---------------------------------------
* Small: they only need to clear about 100 fF within the 15 ns reset phase.
XMRP DP RSTD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRN DN RSTD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRA OA RSTD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMRB OB RSTD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---- latch-output inverters: the same small load on OA and OB in any SR state -------------------
XIAN SA OA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIAP SA OA VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIBN SB OB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIBP SB OB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ---- SR latch (NAND): SA low sets Q, SB low resets it; both high during reset = hold -------------
* Q = NAND(SA, QB), QB = NAND(SB, Q); series NMOS 0.6 um, PMOS 0.3 um.
XQN1 Q SA QS1 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XQN2 QS1 QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XQP1 Q SA VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XQP2 Q QB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPN1 QB SB QS2 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPN2 QS2 Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPP1 QB SB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPP2 QB Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* output inverters: OUTP = not QB = Q, OUTN = not Q; equal loads on Q and QB
XOPN OUTP QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XOPP OUTP QB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XONN OUTN Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XONP OUTN Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ---- trim decode (static): GP<i> = TRIM<i> and not TRIM4, GN<i> = TRIM<i> and TRIM4 -------------
* TB<i> = not TRIM<i>, S4 = not TRIM4; GP<i> = NOR(TB<i>, TRIM4), GN<i> = NOR(TB<i>, S4).
* Static levels: minimum devices.
XTSN S4 TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XTSP S4 TRIM4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XT0N TB0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XT0P TB0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XT1N TB1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XT1P TB1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XT2N TB2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XT2P TB2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XT3N TB3 TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XT3P TB3 TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XGP0NA GP0 TB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XGP0NB GP0 TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XGP0PA GP0S TB0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XGP0PB GP0 TRIM4 GP0S VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XGN0NA GN0 TB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XGN0NB GN0 S4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XGN0PA GN0S TB0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XGN0PB GN0 S4 GN0S VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XGP1NA GP1 TB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XGP1NB GP1 TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XGP1PA GP1S TB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XGP1PB GP1 TRIM4 GP1S VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XGN1NA GN1 TB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XGN1NB GN1 S4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XGN1PA GN1S TB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XGN1PB GN1 S4 GN1S VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XGP2NA GP2 TB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XGP2NB GP2 TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XGP2PA GP2S TB2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XGP2PB GP2 TRIM4 GP2S VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XGN2NA GN2 TB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XGN2NB GN2 S4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XGN2PA GN2S TB2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XGN2PB GN2 S4 GN2S VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XGP3NA GP3 TB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XGP3NB GP3 TRIM4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XGP3PA GP3S TB3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XGP3PB GP3 TRIM4 GP3S VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XGN3NA GN3 TB3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XGN3NB GN3 S4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XGN3PA GN3S TB3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XGN3PB GN3 S4 GN3S VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ---- trim drivers: X<side><i> = NAND(CK2, G<side><i>): VDD in reset, VSS in evaluation if enabled --
* CK2 switches them in the same stage as RST, so the plate has moved before the pairs integrate.
* Series NMOS scaled with the group (0.6 / 0.6 / 1.2 / 2.4 um for 1 / 2 / 4 / 8 units, up to ~35 fF
* of MIM and its Metal5 plate): the drive falls in ~50 ps.
XDXP0N1 XP0 CK2 XP0S VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XDXP0N2 XP0S GP0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XDXP0P1 XP0 CK2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XDXP0P2 XP0 GP0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XDXN0N1 XN0 CK2 XN0S VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XDXN0N2 XN0S GN0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XDXN0P1 XN0 CK2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XDXN0P2 XN0 GN0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XDXP1N1 XP1 CK2 XP1S VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XDXP1N2 XP1S GP1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XDXP1P1 XP1 CK2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XDXP1P2 XP1 GP1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XDXN1N1 XN1 CK2 XN1S VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XDXN1N2 XN1S GN1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XDXN1P1 XN1 CK2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XDXN1P2 XN1 GN1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XDXP2N1 XP2 CK2 XP2S VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XDXP2N2 XP2S GP2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XDXP2P1 XP2 CK2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XDXP2P2 XP2 GP2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XDXN2N1 XN2 CK2 XN2S VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XDXN2N2 XN2S GN2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XDXN2P1 XN2 CK2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XDXN2P2 XN2 GN2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XDXP3N1 XP3 CK2 XP3S VSS sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
XDXP3N2 XP3S GP3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
XDXP3P1 XP3 CK2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
XDXP3P2 XP3 GP3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
XDXN3N1 XN3 CK2 XN3S VSS sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
XDXN3N2 XN3S GN3 VSS VSS sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
XDXN3P1 XN3 CK2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
XDXN3P2 XN3 GN3 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u

* ---- trim capacitors: cap_cmim 1.6 um x 1.6 um (4.1 fF), top plate (PLUS) on the Main plate -------
* One instance per unit (own mismatch draw): 1, 2, 4, 8 units per side. 4.1 fF * 1.2 V / 4.6 pF is
* about 1.07 mV at the Main plate and about 1.1 mV at the S/H plates' input through k (1.03): 15 steps
* keep >= 15 mV at 1.14 V with 5% to spare.
XCP0_0 INP_M XP0 cap_cmim w=1.6u l=1.6u
XCP1_0 INP_M XP1 cap_cmim w=1.6u l=1.6u
XCP1_1 INP_M XP1 cap_cmim w=1.6u l=1.6u
XCP2_0 INP_M XP2 cap_cmim w=1.6u l=1.6u
XCP2_1 INP_M XP2 cap_cmim w=1.6u l=1.6u
XCP2_2 INP_M XP2 cap_cmim w=1.6u l=1.6u
XCP2_3 INP_M XP2 cap_cmim w=1.6u l=1.6u
XCP3_0 INP_M XP3 cap_cmim w=1.6u l=1.6u
XCP3_1 INP_M XP3 cap_cmim w=1.6u l=1.6u
XCP3_2 INP_M XP3 cap_cmim w=1.6u l=1.6u
XCP3_3 INP_M XP3 cap_cmim w=1.6u l=1.6u
XCP3_4 INP_M XP3 cap_cmim w=1.6u l=1.6u
XCP3_5 INP_M XP3 cap_cmim w=1.6u l=1.6u
XCP3_6 INP_M XP3 cap_cmim w=1.6u l=1.6u
XCP3_7 INP_M XP3 cap_cmim w=1.6u l=1.6u
XCN0_0 INN_M XN0 cap_cmim w=1.6u l=1.6u
XCN1_0 INN_M XN1 cap_cmim w=1.6u l=1.6u
XCN1_1 INN_M XN1 cap_cmim w=1.6u l=1.6u
XCN2_0 INN_M XN2 cap_cmim w=1.6u l=1.6u
XCN2_1 INN_M XN2 cap_cmim w=1.6u l=1.6u
XCN2_2 INN_M XN2 cap_cmim w=1.6u l=1.6u
XCN2_3 INN_M XN2 cap_cmim w=1.6u l=1.6u
XCN3_0 INN_M XN3 cap_cmim w=1.6u l=1.6u
XCN3_1 INN_M XN3 cap_cmim w=1.6u l=1.6u
XCN3_2 INN_M XN3 cap_cmim w=1.6u l=1.6u
XCN3_3 INN_M XN3 cap_cmim w=1.6u l=1.6u
XCN3_4 INN_M XN3 cap_cmim w=1.6u l=1.6u
XCN3_5 INN_M XN3 cap_cmim w=1.6u l=1.6u
XCN3_6 INN_M XN3 cap_cmim w=1.6u l=1.6u
XCN3_7 INN_M XN3 cap_cmim w=1.6u l=1.6u

.ends sar_comp
