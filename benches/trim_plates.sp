* Circuit of the production trim search, included by model/trim.py
* sar_comp sits on the ADC's own top plates, so the trim step is the one the ADC sees. The trim moves
* the S/H plates and their whole capacitance sets the step. The netlist must hold sar_comp, sar_cdac,
* sar_topsw_sh and sar_topsw_m.
* One decision per transient. SMPT falls at 2 ns, the S/H bottoms step by +vin/2 (P) and -vin/2 (N)
* at 4 ns, CLKC rises at 7.625 ns and the SR latch is read at 21.625 ns, 14 ns later. The trim bottoms
* move about 1 ns after SMPT falls.
* SMPT falls 2 ns in, clear of the simulator's first steps: at 0.25 ns a flip moved by 10 uV. The
* plates' pedestal creeps by about 1 uV/ns after SMPT falls, which moves a flip at the bottoms with
* the CLKC time, but the plate difference at the flip by under 3 uV from 11.6 to 5.6 ns after SMPT.
* model/trim.py alters the last value of each S/H bottom's PWL (the step) and the trim pins between
* decisions.
* The Main bottoms step with the S/H ones to VCM + vmo/2 (P) and VCM - vmo/2 (N). vmo is 0 in
* production. A held-code run sets it to impose an offset of about -0.028 vmo at the S/H plates (8 of
* the 256 Main units move) from a source that does not follow VDD.
* vdd, vcm and vrefn come from the header. vin (V) is differential at the S/H bottoms and t4..t0 are
* the trim pins (0 or 1); th is TRIMH, 0 in production until a loop drives it.
.param vin=0 vmo=0 t4=0 t3=0 t2=0 t1=0 t0=0 th=0

VDD VDD 0 {vdd}
VCMS VCMS 0 {vcm}
RCMS VCMS VCM 10
VREFNS VREFNS 0 {vrefn}
RREFN VREFNS VREFN 10

* clock as from the digital bridge
VCLK CLKS 0 pulse(0 {vdd} 7.625n 100p 100p 15.525n 31.25n)
RCLK CLKS CLKC 100
* top plates on VCM until 2 ns
VSMPT SMPTS 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
RSMPT SMPTS SMPT 100

* the array and the top-plate switches of the ADC
XCDAC INP_SH INN_SH INP_M INN_M BSP BSP BSP BSP BSP BSP BSP BSP BSN BSN BSN BSN BSN BSN BSN BSN
+ BMP BMP BMP BMP BMN BMN BMN BMN 0 sar_cdac
XTSP INP_SH VCM SMPT VDD 0 sar_topsw_sh
XTSN INN_SH VCM SMPT VDD 0 sar_topsw_sh
XTMP INP_M VCM SMPT VDD 0 sar_topsw_m
XTMN INN_M VCM SMPT VDD 0 sar_topsw_m

* bottom plates, S/H groups of a side joined
VBSP BSPS 0 pwl(0 {vcm} 4n {vcm} 4.1n {vcm + vin/2})
RBSP BSPS BSP 20
VBSN BSNS 0 pwl(0 {vcm} 4n {vcm} 4.1n {vcm - vin/2})
RBSN BSNS BSN 20
VBMP BMPS 0 pwl(0 {vcm} 4n {vcm} 4.1n {vcm + vmo/2})
RBMP BMPS BMP 10
VBMN BMNS 0 pwl(0 {vcm} 4n {vcm} 4.1n {vcm - vmo/2})
RBMN BMNS BMN 10

* trim pins
VT4 T4 0 {t4*vdd}
VT3 T3 0 {t3*vdd}
VT2 T2 0 {t2*vdd}
VT1 T1 0 {t1*vdd}
VT0 T0 0 {t0*vdd}
VTH TH 0 {th*vdd}

XDUT INP_SH INN_SH INP_M INN_M CLKC SMPT OUTP OUTN T4 T3 T2 T1 T0 TH VCM VREFN VDD 0 sar_comp
* next stage: a logic input (a minimum inverter on each output)
XLPN OUTPB OUTP 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XLPP OUTPB OUTP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XLNN OUTNB OUTN 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XLNP OUTNB OUTN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
