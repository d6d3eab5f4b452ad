* hazeldcasar comparator noise in transient: sar_comp, its plate loads and seeded noise sources
* Included by benches/comp_noise_tran.py, which supplies the control script.
* ngspice devices are silent in transient. Each input-pair transistor and each tail gets a current
* source across drain and source whose density is 4 k T gamma (gm/Id) |Id(t)|. gm/Id and gamma come
* from the frozen operating point of benches/comp_noise.sp, repeated in the script's first run. Id(t)
* comes from a replica of the device on copies of its terminal voltages, so the source follows the
* device in every phase. The unit white sequences are PWL with step dt, whose one-sided density is
* 2 dt at low frequency, so a coefficient c = sqrt(4 k T gamma (gm/Id) / (2 dt)) gives the density.
.param vin=0 nsc=1 vcl=0 vfix=0.2
.param ca1=0 ca2=0 cb1=0 cb2=0 cta=0 ctb=0

VDD VDD 0 {vdd}
VCM VCM 0 {vcm}
VREFN VREFN 0 {vrefn}
* SMPT high holds the trim strings' inner nodes on VCM, since they float in DC otherwise. The
* plates are ideal sources here, so the strings load nothing the comparator sees.
VSMPT SMPT 0 {vdd}
* CLKC: 32 MHz with 100 ps edges through 100 ohm as in the ADC; held high for the frozen point (vcl = 1).
VCLK CLKS 0 pulse({vcl*vdd} {vdd} 15.625n 100p 100p 15.525n 31.25n)
RCLK CLKS CLKC 100

* PLATES
* S/H plates 254 fF, Main plates 4.6 pF, each held at its level through 1 Mohm (tau 0.25 us and 4.6 us,
* long against a decision). VDIF is the S/H plate difference; its source is shorted for the frozen
* point (vcl = 1), where it is the .noise input.
VDIF DIF 0 dc {vin} ac 1
EINP INPS VCM DIF 0 0.5
EINN INNS VCM DIF 0 -0.5
RINP INPS INP_SH {1e6 - vcl*(1e6 - 1e-3)}
RINN INNS INN_SH {1e6 - vcl*(1e6 - 1e-3)}
RIMP VCM INP_M {1e6 - vcl*(1e6 - 1e-3)}
RIMN VCM INN_M {1e6 - vcl*(1e6 - 1e-3)}
XCSP INP_SH 0 cap_cmim w=13u l=13u  $ 255 fF
XCSN INN_SH 0 cap_cmim w=13u l=13u
XCMP INP_M 0 cap_cmim w=55u l=55u  $ 4.55 pF
XCMN INN_M 0 cap_cmim w=55u l=55u

XDUT INP_SH INN_SH INP_M INN_M CLKC SMPT OUTP OUTN 0 0 0 0 0 0 VCM VREFN VDD 0 sar_comp
* next stage: a logic input on each output
XLPN OUTPB OUTP 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XLPP OUTPB OUTP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XLNN OUTNB OUTN 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XLNP OUTNB OUTN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* REPLICAS
* Copies of the terminal voltages drive a replica of each noisy device; the replica's source current
* is Id(t). They load nothing in the comparator.
ERDP RDP 0 XDUT.DP 0 1
ERDN RDN 0 XDUT.DN 0 1
ERTA RTA 0 XDUT.TA 0 1
ERTB RTB 0 XDUT.TB 0 1
ERGP RGP 0 INP_SH 0 1
ERGN RGN 0 INN_SH 0 1
ERMP RMP 0 INP_M 0 1
ERMN RMN 0 INN_M 0 1
ERST RRST 0 XDUT.RST 0 1
ERDD RDD 0 VDD 0 1
VSA1 RTA SA1 0
VSA2 RTA SA2 0
VSB1 RTB SB1 0
VSB2 RTB SB2 0
VSTA RDD STA 0
VSTB RDD STB 0
XRA1 RDP RGP SA1 SA1 sg13_lv_pmos w=6u l=0.27u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XRA2 RDN RGN SA2 SA2 sg13_lv_pmos w=6u l=0.27u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XRB1 RDP RMP SB1 SB1 sg13_lv_pmos w=6u l=0.27u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XRB2 RDN RMN SB2 SB2 sg13_lv_pmos w=6u l=0.27u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XRTA RTA RRST STA STA sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRTB RTB RRST STB STB sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* NOISE SOURCES
* Unit Gaussian sequences, one per device: seeded PWL sources written by the script (file noise_pwl.sp),
* nonzero only over the first 6 ns of each evaluation (the comparator has decided by then, and in reset
* DP and DN are shorted to VSS), so the reset phase is not stepped at the noise step
.include noise_pwl.sp
BNA1 XDUT.TA XDUT.DP i = {nsc*ca1} * sqrt(sqrt(i(VSA1)*i(VSA1) + 1e-14)) * v(UA1)
BNA2 XDUT.TA XDUT.DN i = {nsc*ca2} * sqrt(sqrt(i(VSA2)*i(VSA2) + 1e-14)) * v(UA2)
BNB1 XDUT.TB XDUT.DP i = {nsc*cb1} * sqrt(sqrt(i(VSB1)*i(VSB1) + 1e-14)) * v(UB1)
BNB2 XDUT.TB XDUT.DN i = {nsc*cb2} * sqrt(sqrt(i(VSB2)*i(VSB2) + 1e-14)) * v(UB2)
BNTA VDD XDUT.TA i = {nsc*cta} * sqrt(sqrt(i(VSTA)*i(VSTA) + 1e-14)) * v(UTA)
BNTB VDD XDUT.TB i = {nsc*ctb} * sqrt(sqrt(i(VSTB)*i(VSTB) + 1e-14)) * v(UTB)

* FROZEN POINT
* DP and DN held at vfix and OA, OB at VSS by 1 H inductors for the operating point and .noise only
* (vcl = 1); open (1 Tohm) in the transient. As in benches/comp_noise.sp.
LDP XDUT.DP FDP 1
LDN XDUT.DN FDN 1
LOA XDUT.OA FOA 1
LOB XDUT.OB FOB 1
VFDP FDPS 0 {vfix}
VFDN FDNS 0 {vfix}
RFDP FDPS FDP {1e12 - vcl*(1e12 - 1e-3)}
RFDN FDNS FDN {1e12 - vcl*(1e12 - 1e-3)}
RFOA FOA 0 {1e12 - vcl*(1e12 - 1e-3)}
RFOB FOB 0 {1e12 - vcl*(1e12 - 1e-3)}
