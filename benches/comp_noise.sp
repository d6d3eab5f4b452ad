hazeldcasar comparator noise: an estimate from .noise at the frozen instant of integration
* ngspice has no periodic noise analysis, so this is an estimate.
* A transient of one decision at zero input gives the integration window T_int. It runs from the
* reset switches' release (RSTD falls through VDD/2) until DP and DN reach the level V_end where the
* latch takes over (OA or OB 50 mV above VSS).
* The comparator is then frozen at the middle of that window, with CLKC high and DP, DN held at V_end/2
* and OA, OB at VSS by 1 H inductors from bench sources. The inductors carry the tail current at DC, are
* open in the band that matters and add no noise, so the input pairs sit in saturation as they do while
* integrating.
* .noise runs from the S/H plate difference to v(DP, DN) with both pairs and both tails noisy and pair
* B's gates on VCM, so inoise is the density referred to the S/H plates (pair B reaches the input 1:1).
* Integrating for T_int weights the density with sinc^2(pi f T_int), a noise bandwidth of 1/(2 T_int).
* The sum runs from 1 MHz to 100 GHz, since slower noise is a drifting offset that the trim holds.
* The window's end is a choice, and noise_plate_late_uv ends it where OA and OB reach 0.3 V instead.
* kT/C of the reset switches at release and the latch's own noise once it regenerates are not counted.
* Both reach the input divided by the pre-amplification gain (about 3).
* noise_input_uv divides by a_SH = 0.908 from benches/comparator.sp. noise_enb_uv is the flat density
* at 1 GHz over 1/(2 T_int), a check of the sum.
* KLU breaks .noise in ngspice 45, so the sparse solver is chosen below.
.param vcl=0 vfix=0.2

VDD VDD 0 {vdd}
VCM VCM 0 {vcm}
VREFN VREFN 0 {vrefn}
* SMPT high holds the trim strings' inner nodes on VCM, since they float in DC otherwise. The
* plates are ideal sources here, so the strings load nothing the comparator sees.
VSMPT SMPT 0 {vdd}
* CLKC edge at 2 ns, held high for .noise (vcl = 1)
VCLK CLKC 0 pulse({vcl*vdd} {vdd} 2n 100p 100p 20n 40n)
* S/H plate difference split about VCM, Main plates on VCM
VDIF DIF 0 dc 0 ac 1
EINP INP_SH VCM DIF 0 0.5
EINN INN_SH VCM DIF 0 -0.5
VMP INP_M VCM 0
VMN INN_M VCM 0
XDUT INP_SH INN_SH INP_M INN_M CLKC SMPT OUTP OUTN 0 0 0 0 0 0 VCM VREFN VDD 0 sar_comp
XLPN OUTPB OUTP 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XLPP OUTPB OUTP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XLNN OUTNB OUTN 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XLNP OUTNB OUTN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
.option method=gear reltol=1e-4

.control
set num_threads=1
option sparse
save v(clkc) v(xdut.rstd) v(xdut.dp) v(xdut.dn) v(xdut.oa) v(xdut.ob)
let hv = 0
let tint = 0
let vend = 0
let vmid = 0
let tlt = 0
let den = 0
let x = 0

* INTEGRATION WINDOW
tran 5p 12n
meas tran vddv find v(clkc) at=10n
let hv = vddv / 2
meas tran trel when v(xdut.rstd)=$&hv fall=1 td=2n
let oab = v(xdut.oa) + v(xdut.ob)
meas tran tend when oab=0.05 rise=1 td=2n
meas tran vdpe find v(xdut.dp) when oab=0.05 rise=1 td=2n
meas tran vdne find v(xdut.dn) when oab=0.05 rise=1 td=2n
meas tran tlate when oab=0.6 rise=1 td=2n
let tint = tend - trel
let tlt = tlate - trel
let vend = (vdpe + vdne) / 2
let vmid = vend / 2
let x = tint * 1e9
echo t_int_ns = $&x
let x = vend * 1e3
echo v_end_mv = $&x
destroy $curplot

* FROZEN OPERATING POINT AND NOISE
alterparam vcl = 1
alterparam vfix = $&vmid
reset
noise v(xdut.dp, xdut.dn) VDIF dec 40 1e6 1e11
setplot noise1
let f = frequency
let sin2 = inoise_spectrum * inoise_spectrum
let arg = pi * f * tint
let w = (sin(arg) / arg) * (sin(arg) / arg)
let g = sin2 * w
let n = length(f)
let acc = 0
let k = 1
while k lt n
  let acc = acc + 0.5 * (g[k] + g[k-1]) * (f[k] - f[k-1])
  let k = k + 1
end
let vpl = sqrt(acc) * 1e6
echo noise_plate_uv = $&vpl
* the same with the window stretched to where OA and OB reach 0.3 V (the latch NMOS engage)
let arg = pi * f * tlt
let w = (sin(arg) / arg) * (sin(arg) / arg)
let g = sin2 * w
let acc2 = 0
let k = 1
while k lt n
  let acc2 = acc2 + 0.5 * (g[k] + g[k-1]) * (f[k] - f[k-1])
  let k = k + 1
end
let x = tlt * 1e9
echo t_int_late_ns = $&x
let x = sqrt(acc2) * 1e6
echo noise_plate_late_uv = $&x
let vin = vpl / 0.908
echo noise_input_uv = $&vin
* 1 GHz is point 120 of 40 a decade from 1 MHz
let den = inoise_spectrum[120]
let x = den * 1e9
echo noise_density_nv = $&x
let x = den * sqrt(1 / (2 * tint)) * 1e6
echo noise_enb_uv = $&x
.endc

* DP, DN held at vfix and OA, OB at VSS for .noise only (vcl = 1), open (1 Tohm) in the transient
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
.end
