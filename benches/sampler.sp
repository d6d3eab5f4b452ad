hazeldcasar sampler: the bootstrapped switches alone, tau(v), junction load, terminal voltages
* Both samplers on sar_cdac with their S/H drivers; the top plates sit on VCM through its 10 ohm, so the
* top switch stays out of every figure here. VIP and VIN come through 50 ohm.
* 0-20 ns hold, bottoms on VCM, inputs at full scale (VIP 0.9 V, VIN 0 V); 20 ns track (full-scale return).
* 40-265 ns: 20 mV stairs every 5 ns with 20 ps edges, VIP down to 0 V, VIN up to 0.9 V. tau of a stair is
* its 10-90 % time on the bottom over ln 9, read on Ca1, Ca2 and Ca3 of both sides. 280 ns hold, P bottoms
* to VREFP and N bottoms to VREFN, inputs to 10 % over range (0.945 / -0.045 V), bottoms back to VCM at
* 320 ns and track at 351 ns (over-range return).
* terminal: the worst |Vgs|, |Vgd|, |Vds| of every sampler device over the whole run, over VDD.
* junction: a third sampler held off, its bottoms ramped 0 to 0.9 V; charge over 0.9 V, per Cu.
* wells: n-well forward bias (ct well, and the VDD well of XMGU) and the lowest n+ node, printed.
* boost: bg - VIN over VDD late in track at VIN 0 and 0.9 V, and at -0.045 and 0.945 V.
VDD vdd 0 {vdd}
VREFP_S vrefp_s 0 {vrefp}
RREFP vrefp_s vrefp 10
VCM_S vcm_s 0 {vcm}
RVCM vcm_s vcm 10
VREFN_S vrefn_s 0 {vrefn}
RREFN vrefn_s vrefn 10
VIP_S vip_s 0 pwl(0 0.9 40n 0.9 40.02n 0.88 45n 0.88 45.02n 0.86 50n 0.86 50.02n 0.84 55n 0.84 
+ 55.02n 0.82 60n 0.82 60.02n 0.8 65n 0.8 65.02n 0.78 70n 0.78 70.02n 0.76 75n 0.76 75.02n 0.74 
+ 80n 0.74 80.02n 0.72 85n 0.72 85.02n 0.7 90n 0.7 90.02n 0.68 95n 0.68 95.02n 0.66 100n 0.66 
+ 100.02n 0.64 105n 0.64 105.02n 0.62 110n 0.62 110.02n 0.6 115n 0.6 115.02n 0.58 120n 0.58 
+ 120.02n 0.56 125n 0.56 125.02n 0.54 130n 0.54 130.02n 0.52 135n 0.52 135.02n 0.5 140n 0.5 
+ 140.02n 0.48 145n 0.48 145.02n 0.46 150n 0.46 150.02n 0.44 155n 0.44 155.02n 0.42 160n 0.42 
+ 160.02n 0.4 165n 0.4 165.02n 0.38 170n 0.38 170.02n 0.36 175n 0.36 175.02n 0.34 180n 0.34 
+ 180.02n 0.32 185n 0.32 185.02n 0.3 190n 0.3 190.02n 0.28 195n 0.28 195.02n 0.26 200n 0.26 
+ 200.02n 0.24 205n 0.24 205.02n 0.22 210n 0.22 210.02n 0.2 215n 0.2 215.02n 0.18 220n 0.18 
+ 220.02n 0.16 225n 0.16 225.02n 0.14 230n 0.14 230.02n 0.12 235n 0.12 235.02n 0.1 240n 0.1 
+ 240.02n 0.08 245n 0.08 245.02n 0.06 250n 0.06 250.02n 0.04 255n 0.04 255.02n 0.02 260n 0.02 
+ 260.02n 0 265n 0 285n 0 285.1n 0.945)
RIP vip_s vip 50
VIN_S vin_s 0 pwl(0 0 40n 0 40.02n 0.02 45n 0.02 45.02n 0.04 50n 0.04 50.02n 0.06 55n 0.06 
+ 55.02n 0.08 60n 0.08 60.02n 0.1 65n 0.1 65.02n 0.12 70n 0.12 70.02n 0.14 75n 0.14 75.02n 0.16 
+ 80n 0.16 80.02n 0.18 85n 0.18 85.02n 0.2 90n 0.2 90.02n 0.22 95n 0.22 95.02n 0.24 100n 0.24 
+ 100.02n 0.26 105n 0.26 105.02n 0.28 110n 0.28 110.02n 0.3 115n 0.3 115.02n 0.32 120n 0.32 
+ 120.02n 0.34 125n 0.34 125.02n 0.36 130n 0.36 130.02n 0.38 135n 0.38 135.02n 0.4 140n 0.4 
+ 140.02n 0.42 145n 0.42 145.02n 0.44 150n 0.44 150.02n 0.46 155n 0.46 155.02n 0.48 160n 0.48 
+ 160.02n 0.5 165n 0.5 165.02n 0.52 170n 0.52 170.02n 0.54 175n 0.54 175.02n 0.56 180n 0.56 
+ 180.02n 0.58 185n 0.58 185.02n 0.6 190n 0.6 190.02n 0.62 195n 0.62 195.02n 0.64 200n 0.64 
+ 200.02n 0.66 205n 0.66 205.02n 0.68 210n 0.68 210.02n 0.7 215n 0.7 215.02n 0.72 220n 0.72 
+ 220.02n 0.74 225n 0.74 225.02n 0.76 230n 0.76 230.02n 0.78 235n 0.78 235.02n 0.8 240n 0.8 
+ 240.02n 0.82 245n 0.82 245.02n 0.84 250n 0.84 250.02n 0.86 255n 0.86 255.02n 0.88 260n 0.88 
+ 260.02n 0.9 265n 0.9 285n 0.9 285.1n -0.045)
RIN vin_s vin 50
VSMP smp 0 pwl(0 0 20n 0 20.05n {vdd} 280n {vdd} 280.05n 0 351n 0 351.05n {vdd})
VMID mid 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 320n 0 320.05n {vdd} 351n {vdd} 351.05n 0)
VEXT ext 0 pwl(0 0 283n 0 283.05n {vdd} 320n {vdd} 320.05n 0)
XSMPP vip bshp0 bshp1 bshp2 bshp3 bshp4 bshp5 bshp6 bshp7 smp vdd 0 sar_sampler
XSMPN vin bshn0 bshn1 bshn2 bshn3 bshn4 bshn5 bshn6 bshn7 smp vdd 0 sar_sampler
XARR vcm vcm vcm vcm bshp0 bshp1 bshp2 bshp3 bshp4 bshp5 bshp6 bshp7
+ bshn0 bshn1 bshn2 bshn3 bshn4 bshn5 bshn6 bshn7 0 0 0 0 0 0 0 0 0 sar_cdac
XDP0 bshp0 ext mid 0 vrefp vcm vrefn vdd 0 sar_shdrv ncu=4
XDP1 bshp1 ext mid 0 vrefp vcm vrefn vdd 0 sar_shdrv ncu=2
XDP2 bshp2 ext mid 0 vrefp vcm vrefn vdd 0 sar_shdrv ncu=1
XDP3 bshp3 ext mid 0 vrefp vcm vrefn vdd 0 sar_shdrv ncu=1
XDP4 bshp4 ext mid 0 vrefp vcm vrefn vdd 0 sar_shdrv ncu=4
XDP5 bshp5 ext mid 0 vrefp vcm vrefn vdd 0 sar_shdrv ncu=2
XDP6 bshp6 ext mid 0 vrefp vcm vrefn vdd 0 sar_shdrv ncu=1
XDP7 bshp7 ext mid 0 vrefp vcm vrefn vdd 0 sar_shdrv ncu=1
XDN0 bshn0 0 mid ext vrefp vcm vrefn vdd 0 sar_shdrv ncu=4
XDN1 bshn1 0 mid ext vrefp vcm vrefn vdd 0 sar_shdrv ncu=2
XDN2 bshn2 0 mid ext vrefp vcm vrefn vdd 0 sar_shdrv ncu=1
XDN3 bshn3 0 mid ext vrefp vcm vrefn vdd 0 sar_shdrv ncu=1
XDN4 bshn4 0 mid ext vrefp vcm vrefn vdd 0 sar_shdrv ncu=4
XDN5 bshn5 0 mid ext vrefp vcm vrefn vdd 0 sar_shdrv ncu=2
XDN6 bshn6 0 mid ext vrefp vcm vrefn vdd 0 sar_shdrv ncu=1
XDN7 bshn7 0 mid ext vrefp vcm vrefn vdd 0 sar_shdrv ncu=1
* junction load of a held sampler
VJR jr_s 0 pwl(0 0 5n 0 15n 0.9)
RJR jr_s jr 10
VJ0 jr jb0 0
VJ1 jr jb1 0
VJ2 jr jb2 0
VJ3 jr jb3 0
VJ4 jr jb4 0
VJ5 jr jb5 0
VJ6 jr jb6 0
VJ7 jr jb7 0
XJ vcm jb0 jb1 jb2 jb3 jb4 jb5 jb6 jb7 0 vdd 0 sar_sampler
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(xsmpp.bg) v(xsmpp.cbot) v(xsmpp.ct) v(xsmpp.gp) v(xsmpp.sb) v(xsmpp.sb2) v(xsmpp.smpd) v(xsmpp.smpd1) v(xsmpp.sn) v(xsmpp.x) v(xsmpp.sr) v(xsmpp.sb3) v(xsmpp.gk) v(xsmpp.sd) v(xsmpp.sq) v(xsmpn.bg) v(xsmpn.cbot) v(xsmpn.ct) v(xsmpn.gp) v(xsmpn.sb) v(xsmpn.sb2) v(xsmpn.smpd) v(xsmpn.smpd1) v(xsmpn.sn) v(xsmpn.x) v(xsmpn.sr) v(xsmpn.sb3) v(xsmpn.gk) v(xsmpn.sd) v(xsmpn.sq)
+ v(vdd) v(vip) v(vin) v(smp) v(bshp0) v(bshp1) v(bshp2) v(bshp3) v(bshp4) v(bshp5) v(bshp6) v(bshp7)
+ v(bshn0) v(bshn1) v(bshn2) v(bshn3) v(bshn4) v(bshn5) v(bshn6) v(bshn7)
+ i(VJ0) i(VJ1) i(VJ2) i(VJ3) i(VJ4) i(VJ5) i(VJ6) i(VJ7)
tran 20p 420n
* JUNCTION
let ncu = vector(8)
let ncu[0] = 4
let ncu[1] = 2
let ncu[2] = 1
let ncu[3] = 1
let ncu[4] = 4
let ncu[5] = 2
let ncu[6] = 1
let ncu[7] = 1
let cj = vector(8)
let i = 0
while i < 8
 unlet q
 let ij = i(VJ{$&i})
 meas tran q integ ij from=4n to=30n
 let cj[i] = q/0.9/ncu[i]*1e15
 let i = i + 1
end
let cjmax = vecmax(cj)
let cjtot = 0
let i = 0
while i < 8
 let cjtot = cjtot + cj[i]*ncu[i]/16
 let i = i + 1
end
echo "sampler_junction = $&cjmax"
echo "sampler_junction_mean_ff = $&cjtot"
* TAU
let tau = vector(270)
let stv = vector(270)
let k = 0
let n = 0
while k < 45
 let ts = 40e-9 + k*5e-9
 let ta = ts - 0.1e-9
 let tb = ts + 4.9e-9
 foreach nd bshp0 bshp1 bshp2 bshn0 bshn1 bshn2
  unlet a b t10 t90
  meas tran a find v($nd) at=$&ta
  meas tran b find v($nd) at=$&tb
  let l10 = a + 0.1*(b - a)
  let l90 = a + 0.9*(b - a)
  if b > a
   meas tran t10 when v($nd)=$&l10 rise=1 from=$&ts
   meas tran t90 when v($nd)=$&l90 rise=1 from=$&ts
  else
   meas tran t10 when v($nd)=$&l10 fall=1 from=$&ts
   meas tran t90 when v($nd)=$&l90 fall=1 from=$&ts
  end
  let tau[n] = (t90 - t10)/ln(9)*1e9
  let stv[n] = 500*(a + b)
  let n = n + 1
 end
 let k = k + 1
end
let taumax = vecmax(tau)
let taumin = vecmin(tau)
let spread = taumax - taumin
let i = 0
while i < 270
 if tau[i] = taumax
  let vmx = stv[i]
 end
 if tau[i] = taumin
  let vmn = stv[i]
 end
 let i = i + 1
end
echo "sampler_tau = $&taumax"
echo "sampler_tau_min_ns = $&taumin"
echo "sampler_spread = $&spread"
echo "slowest stair at $&vmx mV, fastest at $&vmn mV"
* TERMINALS
* TERMINAL SCAN, generated by benches/gen_sampler_scan.py from spice/sar_sampler.spice; do not edit by hand
let s_xsmpp_xd1p = abs(v(xsmpp.smpd1)-v(smp))
let s_xsmpp_xd1p = (s_xsmpp_xd1p+abs(v(xsmpp.smpd1)-v(vdd))+abs(s_xsmpp_xd1p-abs(v(xsmpp.smpd1)-v(vdd))))/2
let s_xsmpp_xd1p = (s_xsmpp_xd1p+abs(v(smp)-v(vdd))+abs(s_xsmpp_xd1p-abs(v(smp)-v(vdd))))/2
let s_xsmpp_xd1n = abs(v(xsmpp.smpd1)-v(smp))
let s_xsmpp_xd1n = (s_xsmpp_xd1n+abs(v(xsmpp.smpd1)-0)+abs(s_xsmpp_xd1n-abs(v(xsmpp.smpd1)-0)))/2
let s_xsmpp_xd1n = (s_xsmpp_xd1n+abs(v(smp)-0)+abs(s_xsmpp_xd1n-abs(v(smp)-0)))/2
let s_xsmpp_xc1p = abs(v(vdd)-v(xsmpp.smpd1))
let s_xsmpp_xc1p = (s_xsmpp_xc1p+abs(v(vdd)-v(vdd))+abs(s_xsmpp_xc1p-abs(v(vdd)-v(vdd))))/2
let s_xsmpp_xc1p = (s_xsmpp_xc1p+abs(v(xsmpp.smpd1)-v(vdd))+abs(s_xsmpp_xc1p-abs(v(xsmpp.smpd1)-v(vdd))))/2
let s_xsmpp_xc1n = abs(0-v(xsmpp.smpd1))
let s_xsmpp_xc1n = (s_xsmpp_xc1n+abs(0-0)+abs(s_xsmpp_xc1n-abs(0-0)))/2
let s_xsmpp_xc1n = (s_xsmpp_xc1n+abs(v(xsmpp.smpd1)-0)+abs(s_xsmpp_xc1n-abs(v(xsmpp.smpd1)-0)))/2
let s_xsmpp_xd2p = abs(v(xsmpp.smpd)-v(xsmpp.smpd1))
let s_xsmpp_xd2p = (s_xsmpp_xd2p+abs(v(xsmpp.smpd)-v(vdd))+abs(s_xsmpp_xd2p-abs(v(xsmpp.smpd)-v(vdd))))/2
let s_xsmpp_xd2p = (s_xsmpp_xd2p+abs(v(xsmpp.smpd1)-v(vdd))+abs(s_xsmpp_xd2p-abs(v(xsmpp.smpd1)-v(vdd))))/2
let s_xsmpp_xd2n = abs(v(xsmpp.smpd)-v(xsmpp.smpd1))
let s_xsmpp_xd2n = (s_xsmpp_xd2n+abs(v(xsmpp.smpd)-0)+abs(s_xsmpp_xd2n-abs(v(xsmpp.smpd)-0)))/2
let s_xsmpp_xd2n = (s_xsmpp_xd2n+abs(v(xsmpp.smpd1)-0)+abs(s_xsmpp_xd2n-abs(v(xsmpp.smpd1)-0)))/2
let s_xsmpp_xc2p = abs(v(vdd)-v(xsmpp.smpd))
let s_xsmpp_xc2p = (s_xsmpp_xc2p+abs(v(vdd)-v(vdd))+abs(s_xsmpp_xc2p-abs(v(vdd)-v(vdd))))/2
let s_xsmpp_xc2p = (s_xsmpp_xc2p+abs(v(xsmpp.smpd)-v(vdd))+abs(s_xsmpp_xc2p-abs(v(xsmpp.smpd)-v(vdd))))/2
let s_xsmpp_xc2n = abs(0-v(xsmpp.smpd))
let s_xsmpp_xc2n = (s_xsmpp_xc2n+abs(0-0)+abs(s_xsmpp_xc2n-abs(0-0)))/2
let s_xsmpp_xc2n = (s_xsmpp_xc2n+abs(v(xsmpp.smpd)-0)+abs(s_xsmpp_xc2n-abs(v(xsmpp.smpd)-0)))/2
let s_xsmpp_xb1p = abs(v(xsmpp.sb)-v(xsmpp.smpd))
let s_xsmpp_xb1p = (s_xsmpp_xb1p+abs(v(xsmpp.sb)-v(vdd))+abs(s_xsmpp_xb1p-abs(v(xsmpp.sb)-v(vdd))))/2
let s_xsmpp_xb1p = (s_xsmpp_xb1p+abs(v(xsmpp.smpd)-v(vdd))+abs(s_xsmpp_xb1p-abs(v(xsmpp.smpd)-v(vdd))))/2
let s_xsmpp_xb1n = abs(v(xsmpp.sb)-v(xsmpp.smpd))
let s_xsmpp_xb1n = (s_xsmpp_xb1n+abs(v(xsmpp.sb)-0)+abs(s_xsmpp_xb1n-abs(v(xsmpp.sb)-0)))/2
let s_xsmpp_xb1n = (s_xsmpp_xb1n+abs(v(xsmpp.smpd)-0)+abs(s_xsmpp_xb1n-abs(v(xsmpp.smpd)-0)))/2
let s_xsmpp_xb2p = abs(v(xsmpp.sn)-v(xsmpp.sb))
let s_xsmpp_xb2p = (s_xsmpp_xb2p+abs(v(xsmpp.sn)-v(vdd))+abs(s_xsmpp_xb2p-abs(v(xsmpp.sn)-v(vdd))))/2
let s_xsmpp_xb2p = (s_xsmpp_xb2p+abs(v(xsmpp.sb)-v(vdd))+abs(s_xsmpp_xb2p-abs(v(xsmpp.sb)-v(vdd))))/2
let s_xsmpp_xb2n = abs(v(xsmpp.sn)-v(xsmpp.sb))
let s_xsmpp_xb2n = (s_xsmpp_xb2n+abs(v(xsmpp.sn)-0)+abs(s_xsmpp_xb2n-abs(v(xsmpp.sn)-0)))/2
let s_xsmpp_xb2n = (s_xsmpp_xb2n+abs(v(xsmpp.sb)-0)+abs(s_xsmpp_xb2n-abs(v(xsmpp.sb)-0)))/2
let s_xsmpp_xc7n = abs(0-v(xsmpp.sn))
let s_xsmpp_xc7n = (s_xsmpp_xc7n+abs(0-0)+abs(s_xsmpp_xc7n-abs(0-0)))/2
let s_xsmpp_xc7n = (s_xsmpp_xc7n+abs(v(xsmpp.sn)-0)+abs(s_xsmpp_xc7n-abs(v(xsmpp.sn)-0)))/2
let s_xsmpp_xb3p = abs(v(xsmpp.sb2)-v(xsmpp.sn))
let s_xsmpp_xb3p = (s_xsmpp_xb3p+abs(v(xsmpp.sb2)-v(vdd))+abs(s_xsmpp_xb3p-abs(v(xsmpp.sb2)-v(vdd))))/2
let s_xsmpp_xb3p = (s_xsmpp_xb3p+abs(v(xsmpp.sn)-v(vdd))+abs(s_xsmpp_xb3p-abs(v(xsmpp.sn)-v(vdd))))/2
let s_xsmpp_xb3n = abs(v(xsmpp.sb2)-v(xsmpp.sn))
let s_xsmpp_xb3n = (s_xsmpp_xb3n+abs(v(xsmpp.sb2)-0)+abs(s_xsmpp_xb3n-abs(v(xsmpp.sb2)-0)))/2
let s_xsmpp_xb3n = (s_xsmpp_xb3n+abs(v(xsmpp.sn)-0)+abs(s_xsmpp_xb3n-abs(v(xsmpp.sn)-0)))/2
let s_xsmpp_xc6n = abs(0-v(xsmpp.sb2))
let s_xsmpp_xc6n = (s_xsmpp_xc6n+abs(0-0)+abs(s_xsmpp_xc6n-abs(0-0)))/2
let s_xsmpp_xc6n = (s_xsmpp_xc6n+abs(v(xsmpp.sb2)-0)+abs(s_xsmpp_xc6n-abs(v(xsmpp.sb2)-0)))/2
let s_xsmpp_xb4p = abs(v(xsmpp.sq)-v(xsmpp.sd))
let s_xsmpp_xb4p = (s_xsmpp_xb4p+abs(v(xsmpp.sq)-v(vdd))+abs(s_xsmpp_xb4p-abs(v(xsmpp.sq)-v(vdd))))/2
let s_xsmpp_xb4p = (s_xsmpp_xb4p+abs(v(xsmpp.sd)-v(vdd))+abs(s_xsmpp_xb4p-abs(v(xsmpp.sd)-v(vdd))))/2
let s_xsmpp_xb4q = abs(v(xsmpp.sr)-v(xsmpp.sb2))
let s_xsmpp_xb4q = (s_xsmpp_xb4q+abs(v(xsmpp.sr)-v(xsmpp.sq))+abs(s_xsmpp_xb4q-abs(v(xsmpp.sr)-v(xsmpp.sq))))/2
let s_xsmpp_xb4q = (s_xsmpp_xb4q+abs(v(xsmpp.sb2)-v(xsmpp.sq))+abs(s_xsmpp_xb4q-abs(v(xsmpp.sb2)-v(xsmpp.sq))))/2
let s_xsmpp_xb4n = abs(v(xsmpp.sr)-v(xsmpp.sb2))
let s_xsmpp_xb4n = (s_xsmpp_xb4n+abs(v(xsmpp.sr)-0)+abs(s_xsmpp_xb4n-abs(v(xsmpp.sr)-0)))/2
let s_xsmpp_xb4n = (s_xsmpp_xb4n+abs(v(xsmpp.sb2)-0)+abs(s_xsmpp_xb4n-abs(v(xsmpp.sb2)-0)))/2
let s_xsmpp_xb4m = abs(v(xsmpp.sr)-v(xsmpp.sd))
let s_xsmpp_xb4m = (s_xsmpp_xb4m+abs(v(xsmpp.sr)-0)+abs(s_xsmpp_xb4m-abs(v(xsmpp.sr)-0)))/2
let s_xsmpp_xb4m = (s_xsmpp_xb4m+abs(v(xsmpp.sd)-0)+abs(s_xsmpp_xb4m-abs(v(xsmpp.sd)-0)))/2
let s_xsmpp_xc5n = abs(0-v(xsmpp.sr))
let s_xsmpp_xc5n = (s_xsmpp_xc5n+abs(0-0)+abs(s_xsmpp_xc5n-abs(0-0)))/2
let s_xsmpp_xc5n = (s_xsmpp_xc5n+abs(v(xsmpp.sr)-0)+abs(s_xsmpp_xc5n-abs(v(xsmpp.sr)-0)))/2
let s_xsmpp_xb5p = abs(v(xsmpp.sd)-v(xsmpp.sb2))
let s_xsmpp_xb5p = (s_xsmpp_xb5p+abs(v(xsmpp.sd)-v(vdd))+abs(s_xsmpp_xb5p-abs(v(xsmpp.sd)-v(vdd))))/2
let s_xsmpp_xb5p = (s_xsmpp_xb5p+abs(v(xsmpp.sb2)-v(vdd))+abs(s_xsmpp_xb5p-abs(v(xsmpp.sb2)-v(vdd))))/2
let s_xsmpp_xb5n = abs(v(xsmpp.sd)-v(xsmpp.sb2))
let s_xsmpp_xb5n = (s_xsmpp_xb5n+abs(v(xsmpp.sd)-0)+abs(s_xsmpp_xb5n-abs(v(xsmpp.sd)-0)))/2
let s_xsmpp_xb5n = (s_xsmpp_xb5n+abs(v(xsmpp.sb2)-0)+abs(s_xsmpp_xb5n-abs(v(xsmpp.sb2)-0)))/2
let s_xsmpp_xc3p = abs(v(vdd)-v(xsmpp.sd))
let s_xsmpp_xc3p = (s_xsmpp_xc3p+abs(v(vdd)-v(vdd))+abs(s_xsmpp_xc3p-abs(v(vdd)-v(vdd))))/2
let s_xsmpp_xc3p = (s_xsmpp_xc3p+abs(v(xsmpp.sd)-v(vdd))+abs(s_xsmpp_xc3p-abs(v(xsmpp.sd)-v(vdd))))/2
let s_xsmpp_xc3n = abs(0-v(xsmpp.sd))
let s_xsmpp_xc3n = (s_xsmpp_xc3n+abs(0-0)+abs(s_xsmpp_xc3n-abs(0-0)))/2
let s_xsmpp_xc3n = (s_xsmpp_xc3n+abs(v(xsmpp.sd)-0)+abs(s_xsmpp_xc3n-abs(v(xsmpp.sd)-0)))/2
let s_xsmpp_xb6p = abs(v(xsmpp.sb3)-v(xsmpp.sd))
let s_xsmpp_xb6p = (s_xsmpp_xb6p+abs(v(xsmpp.sb3)-v(vdd))+abs(s_xsmpp_xb6p-abs(v(xsmpp.sb3)-v(vdd))))/2
let s_xsmpp_xb6p = (s_xsmpp_xb6p+abs(v(xsmpp.sd)-v(vdd))+abs(s_xsmpp_xb6p-abs(v(xsmpp.sd)-v(vdd))))/2
let s_xsmpp_xb6n = abs(v(xsmpp.sb3)-v(xsmpp.sd))
let s_xsmpp_xb6n = (s_xsmpp_xb6n+abs(v(xsmpp.sb3)-0)+abs(s_xsmpp_xb6n-abs(v(xsmpp.sb3)-0)))/2
let s_xsmpp_xb6n = (s_xsmpp_xb6n+abs(v(xsmpp.sd)-0)+abs(s_xsmpp_xb6n-abs(v(xsmpp.sd)-0)))/2
let s_xsmpp_xc8n = abs(0-v(xsmpp.sb3))
let s_xsmpp_xc8n = (s_xsmpp_xc8n+abs(0-0)+abs(s_xsmpp_xc8n-abs(0-0)))/2
let s_xsmpp_xc8n = (s_xsmpp_xc8n+abs(v(xsmpp.sb3)-0)+abs(s_xsmpp_xc8n-abs(v(xsmpp.sb3)-0)))/2
let s_xsmpp_xmc = abs(v(vdd)-v(xsmpp.bg))
let s_xsmpp_xmc = (s_xsmpp_xmc+abs(v(vdd)-v(xsmpp.ct))+abs(s_xsmpp_xmc-abs(v(vdd)-v(xsmpp.ct))))/2
let s_xsmpp_xmc = (s_xsmpp_xmc+abs(v(xsmpp.bg)-v(xsmpp.ct))+abs(s_xsmpp_xmc-abs(v(xsmpp.bg)-v(xsmpp.ct))))/2
let s_xsmpp_xmt = abs(v(xsmpp.bg)-v(xsmpp.gp))
let s_xsmpp_xmt = (s_xsmpp_xmt+abs(v(xsmpp.bg)-v(xsmpp.ct))+abs(s_xsmpp_xmt-abs(v(xsmpp.bg)-v(xsmpp.ct))))/2
let s_xsmpp_xmt = (s_xsmpp_xmt+abs(v(xsmpp.gp)-v(xsmpp.ct))+abs(s_xsmpp_xmt-abs(v(xsmpp.gp)-v(xsmpp.ct))))/2
let s_xsmpp_xmg = abs(v(xsmpp.gp)-v(xsmpp.bg))
let s_xsmpp_xmg = (s_xsmpp_xmg+abs(v(xsmpp.gp)-v(xsmpp.ct))+abs(s_xsmpp_xmg-abs(v(xsmpp.gp)-v(xsmpp.ct))))/2
let s_xsmpp_xmg = (s_xsmpp_xmg+abs(v(xsmpp.bg)-v(xsmpp.ct))+abs(s_xsmpp_xmg-abs(v(xsmpp.bg)-v(xsmpp.ct))))/2
let s_xsmpp_xmga = abs(v(xsmpp.gp)-v(xsmpp.sr))
let s_xsmpp_xmga = (s_xsmpp_xmga+abs(v(xsmpp.gp)-v(xsmpp.cbot))+abs(s_xsmpp_xmga-abs(v(xsmpp.gp)-v(xsmpp.cbot))))/2
let s_xsmpp_xmga = (s_xsmpp_xmga+abs(v(xsmpp.sr)-v(xsmpp.cbot))+abs(s_xsmpp_xmga-abs(v(xsmpp.sr)-v(xsmpp.cbot))))/2
let s_xsmpp_xmgb = abs(v(xsmpp.gp)-v(xsmpp.bg))
let s_xsmpp_xmgb = (s_xsmpp_xmgb+abs(v(xsmpp.gp)-v(xsmpp.cbot))+abs(s_xsmpp_xmgb-abs(v(xsmpp.gp)-v(xsmpp.cbot))))/2
let s_xsmpp_xmgb = (s_xsmpp_xmgb+abs(v(xsmpp.bg)-v(xsmpp.cbot))+abs(s_xsmpp_xmgb-abs(v(xsmpp.bg)-v(xsmpp.cbot))))/2
let s_xsmpp_xmgu = abs(v(xsmpp.gk)-v(xsmpp.sn))
let s_xsmpp_xmgu = (s_xsmpp_xmgu+abs(v(xsmpp.gk)-v(vdd))+abs(s_xsmpp_xmgu-abs(v(xsmpp.gk)-v(vdd))))/2
let s_xsmpp_xmgu = (s_xsmpp_xmgu+abs(v(xsmpp.sn)-v(vdd))+abs(s_xsmpp_xmgu-abs(v(xsmpp.sn)-v(vdd))))/2
let s_xsmpp_xmgk = abs(v(xsmpp.gp)-0)
let s_xsmpp_xmgk = (s_xsmpp_xmgk+abs(v(xsmpp.gp)-v(xsmpp.gk))+abs(s_xsmpp_xmgk-abs(v(xsmpp.gp)-v(xsmpp.gk))))/2
let s_xsmpp_xmgk = (s_xsmpp_xmgk+abs(0-v(xsmpp.gk))+abs(s_xsmpp_xmgk-abs(0-v(xsmpp.gk))))/2
let s_xsmpp_xmi = abs(v(xsmpp.cbot)-v(xsmpp.bg))
let s_xsmpp_xmi = (s_xsmpp_xmi+abs(v(xsmpp.cbot)-v(vip))+abs(s_xsmpp_xmi-abs(v(xsmpp.cbot)-v(vip))))/2
let s_xsmpp_xmi = (s_xsmpp_xmi+abs(v(xsmpp.bg)-v(vip))+abs(s_xsmpp_xmi-abs(v(xsmpp.bg)-v(vip))))/2
let s_xsmpp_xm1 = abs(v(xsmpp.cbot)-v(xsmpp.sb))
let s_xsmpp_xm1 = (s_xsmpp_xm1+abs(v(xsmpp.cbot)-0)+abs(s_xsmpp_xm1-abs(v(xsmpp.cbot)-0)))/2
let s_xsmpp_xm1 = (s_xsmpp_xm1+abs(v(xsmpp.sb)-0)+abs(s_xsmpp_xm1-abs(v(xsmpp.sb)-0)))/2
let s_xsmpp_xm1b = abs(v(xsmpp.cbot)-v(xsmpp.sb3))
let s_xsmpp_xm1b = (s_xsmpp_xm1b+abs(v(xsmpp.cbot)-0)+abs(s_xsmpp_xm1b-abs(v(xsmpp.cbot)-0)))/2
let s_xsmpp_xm1b = (s_xsmpp_xm1b+abs(v(xsmpp.sb3)-0)+abs(s_xsmpp_xm1b-abs(v(xsmpp.sb3)-0)))/2
let s_xsmpp_xmcs = abs(v(xsmpp.bg)-v(vdd))
let s_xsmpp_xmcs = (s_xsmpp_xmcs+abs(v(xsmpp.bg)-v(xsmpp.x))+abs(s_xsmpp_xmcs-abs(v(xsmpp.bg)-v(xsmpp.x))))/2
let s_xsmpp_xmcs = (s_xsmpp_xmcs+abs(v(vdd)-v(xsmpp.x))+abs(s_xsmpp_xmcs-abs(v(vdd)-v(xsmpp.x))))/2
let s_xsmpp_xmx = abs(v(xsmpp.x)-v(xsmpp.sb2))
let s_xsmpp_xmx = (s_xsmpp_xmx+abs(v(xsmpp.x)-v(vdd))+abs(s_xsmpp_xmx-abs(v(xsmpp.x)-v(vdd))))/2
let s_xsmpp_xmx = (s_xsmpp_xmx+abs(v(xsmpp.sb2)-v(vdd))+abs(s_xsmpp_xmx-abs(v(xsmpp.sb2)-v(vdd))))/2
let s_xsmpp_xmo = abs(v(xsmpp.x)-v(xsmpp.sb2))
let s_xsmpp_xmo = (s_xsmpp_xmo+abs(v(xsmpp.x)-0)+abs(s_xsmpp_xmo-abs(v(xsmpp.x)-0)))/2
let s_xsmpp_xmo = (s_xsmpp_xmo+abs(v(xsmpp.sb2)-0)+abs(s_xsmpp_xmo-abs(v(xsmpp.sb2)-0)))/2
let s_xsmpp_xc4n = abs(0-v(xsmpp.x))
let s_xsmpp_xc4n = (s_xsmpp_xc4n+abs(0-0)+abs(s_xsmpp_xc4n-abs(0-0)))/2
let s_xsmpp_xc4n = (s_xsmpp_xc4n+abs(v(xsmpp.x)-0)+abs(s_xsmpp_xc4n-abs(v(xsmpp.x)-0)))/2
let s_xsmpp_xs0 = abs(v(bshp0)-v(xsmpp.bg))
let s_xsmpp_xs0 = (s_xsmpp_xs0+abs(v(bshp0)-v(vip))+abs(s_xsmpp_xs0-abs(v(bshp0)-v(vip))))/2
let s_xsmpp_xs0 = (s_xsmpp_xs0+abs(v(xsmpp.bg)-v(vip))+abs(s_xsmpp_xs0-abs(v(xsmpp.bg)-v(vip))))/2
let s_xsmpp_xs1 = abs(v(bshp1)-v(xsmpp.bg))
let s_xsmpp_xs1 = (s_xsmpp_xs1+abs(v(bshp1)-v(vip))+abs(s_xsmpp_xs1-abs(v(bshp1)-v(vip))))/2
let s_xsmpp_xs1 = (s_xsmpp_xs1+abs(v(xsmpp.bg)-v(vip))+abs(s_xsmpp_xs1-abs(v(xsmpp.bg)-v(vip))))/2
let s_xsmpp_xs2 = abs(v(bshp2)-v(xsmpp.bg))
let s_xsmpp_xs2 = (s_xsmpp_xs2+abs(v(bshp2)-v(vip))+abs(s_xsmpp_xs2-abs(v(bshp2)-v(vip))))/2
let s_xsmpp_xs2 = (s_xsmpp_xs2+abs(v(xsmpp.bg)-v(vip))+abs(s_xsmpp_xs2-abs(v(xsmpp.bg)-v(vip))))/2
let s_xsmpp_xs3 = abs(v(bshp3)-v(xsmpp.bg))
let s_xsmpp_xs3 = (s_xsmpp_xs3+abs(v(bshp3)-v(vip))+abs(s_xsmpp_xs3-abs(v(bshp3)-v(vip))))/2
let s_xsmpp_xs3 = (s_xsmpp_xs3+abs(v(xsmpp.bg)-v(vip))+abs(s_xsmpp_xs3-abs(v(xsmpp.bg)-v(vip))))/2
let s_xsmpp_xs4 = abs(v(bshp4)-v(xsmpp.bg))
let s_xsmpp_xs4 = (s_xsmpp_xs4+abs(v(bshp4)-v(vip))+abs(s_xsmpp_xs4-abs(v(bshp4)-v(vip))))/2
let s_xsmpp_xs4 = (s_xsmpp_xs4+abs(v(xsmpp.bg)-v(vip))+abs(s_xsmpp_xs4-abs(v(xsmpp.bg)-v(vip))))/2
let s_xsmpp_xs5 = abs(v(bshp5)-v(xsmpp.bg))
let s_xsmpp_xs5 = (s_xsmpp_xs5+abs(v(bshp5)-v(vip))+abs(s_xsmpp_xs5-abs(v(bshp5)-v(vip))))/2
let s_xsmpp_xs5 = (s_xsmpp_xs5+abs(v(xsmpp.bg)-v(vip))+abs(s_xsmpp_xs5-abs(v(xsmpp.bg)-v(vip))))/2
let s_xsmpp_xs6 = abs(v(bshp6)-v(xsmpp.bg))
let s_xsmpp_xs6 = (s_xsmpp_xs6+abs(v(bshp6)-v(vip))+abs(s_xsmpp_xs6-abs(v(bshp6)-v(vip))))/2
let s_xsmpp_xs6 = (s_xsmpp_xs6+abs(v(xsmpp.bg)-v(vip))+abs(s_xsmpp_xs6-abs(v(xsmpp.bg)-v(vip))))/2
let s_xsmpp_xs7 = abs(v(bshp7)-v(xsmpp.bg))
let s_xsmpp_xs7 = (s_xsmpp_xs7+abs(v(bshp7)-v(vip))+abs(s_xsmpp_xs7-abs(v(bshp7)-v(vip))))/2
let s_xsmpp_xs7 = (s_xsmpp_xs7+abs(v(xsmpp.bg)-v(vip))+abs(s_xsmpp_xs7-abs(v(xsmpp.bg)-v(vip))))/2
let s_xsmpn_xd1p = abs(v(xsmpn.smpd1)-v(smp))
let s_xsmpn_xd1p = (s_xsmpn_xd1p+abs(v(xsmpn.smpd1)-v(vdd))+abs(s_xsmpn_xd1p-abs(v(xsmpn.smpd1)-v(vdd))))/2
let s_xsmpn_xd1p = (s_xsmpn_xd1p+abs(v(smp)-v(vdd))+abs(s_xsmpn_xd1p-abs(v(smp)-v(vdd))))/2
let s_xsmpn_xd1n = abs(v(xsmpn.smpd1)-v(smp))
let s_xsmpn_xd1n = (s_xsmpn_xd1n+abs(v(xsmpn.smpd1)-0)+abs(s_xsmpn_xd1n-abs(v(xsmpn.smpd1)-0)))/2
let s_xsmpn_xd1n = (s_xsmpn_xd1n+abs(v(smp)-0)+abs(s_xsmpn_xd1n-abs(v(smp)-0)))/2
let s_xsmpn_xc1p = abs(v(vdd)-v(xsmpn.smpd1))
let s_xsmpn_xc1p = (s_xsmpn_xc1p+abs(v(vdd)-v(vdd))+abs(s_xsmpn_xc1p-abs(v(vdd)-v(vdd))))/2
let s_xsmpn_xc1p = (s_xsmpn_xc1p+abs(v(xsmpn.smpd1)-v(vdd))+abs(s_xsmpn_xc1p-abs(v(xsmpn.smpd1)-v(vdd))))/2
let s_xsmpn_xc1n = abs(0-v(xsmpn.smpd1))
let s_xsmpn_xc1n = (s_xsmpn_xc1n+abs(0-0)+abs(s_xsmpn_xc1n-abs(0-0)))/2
let s_xsmpn_xc1n = (s_xsmpn_xc1n+abs(v(xsmpn.smpd1)-0)+abs(s_xsmpn_xc1n-abs(v(xsmpn.smpd1)-0)))/2
let s_xsmpn_xd2p = abs(v(xsmpn.smpd)-v(xsmpn.smpd1))
let s_xsmpn_xd2p = (s_xsmpn_xd2p+abs(v(xsmpn.smpd)-v(vdd))+abs(s_xsmpn_xd2p-abs(v(xsmpn.smpd)-v(vdd))))/2
let s_xsmpn_xd2p = (s_xsmpn_xd2p+abs(v(xsmpn.smpd1)-v(vdd))+abs(s_xsmpn_xd2p-abs(v(xsmpn.smpd1)-v(vdd))))/2
let s_xsmpn_xd2n = abs(v(xsmpn.smpd)-v(xsmpn.smpd1))
let s_xsmpn_xd2n = (s_xsmpn_xd2n+abs(v(xsmpn.smpd)-0)+abs(s_xsmpn_xd2n-abs(v(xsmpn.smpd)-0)))/2
let s_xsmpn_xd2n = (s_xsmpn_xd2n+abs(v(xsmpn.smpd1)-0)+abs(s_xsmpn_xd2n-abs(v(xsmpn.smpd1)-0)))/2
let s_xsmpn_xc2p = abs(v(vdd)-v(xsmpn.smpd))
let s_xsmpn_xc2p = (s_xsmpn_xc2p+abs(v(vdd)-v(vdd))+abs(s_xsmpn_xc2p-abs(v(vdd)-v(vdd))))/2
let s_xsmpn_xc2p = (s_xsmpn_xc2p+abs(v(xsmpn.smpd)-v(vdd))+abs(s_xsmpn_xc2p-abs(v(xsmpn.smpd)-v(vdd))))/2
let s_xsmpn_xc2n = abs(0-v(xsmpn.smpd))
let s_xsmpn_xc2n = (s_xsmpn_xc2n+abs(0-0)+abs(s_xsmpn_xc2n-abs(0-0)))/2
let s_xsmpn_xc2n = (s_xsmpn_xc2n+abs(v(xsmpn.smpd)-0)+abs(s_xsmpn_xc2n-abs(v(xsmpn.smpd)-0)))/2
let s_xsmpn_xb1p = abs(v(xsmpn.sb)-v(xsmpn.smpd))
let s_xsmpn_xb1p = (s_xsmpn_xb1p+abs(v(xsmpn.sb)-v(vdd))+abs(s_xsmpn_xb1p-abs(v(xsmpn.sb)-v(vdd))))/2
let s_xsmpn_xb1p = (s_xsmpn_xb1p+abs(v(xsmpn.smpd)-v(vdd))+abs(s_xsmpn_xb1p-abs(v(xsmpn.smpd)-v(vdd))))/2
let s_xsmpn_xb1n = abs(v(xsmpn.sb)-v(xsmpn.smpd))
let s_xsmpn_xb1n = (s_xsmpn_xb1n+abs(v(xsmpn.sb)-0)+abs(s_xsmpn_xb1n-abs(v(xsmpn.sb)-0)))/2
let s_xsmpn_xb1n = (s_xsmpn_xb1n+abs(v(xsmpn.smpd)-0)+abs(s_xsmpn_xb1n-abs(v(xsmpn.smpd)-0)))/2
let s_xsmpn_xb2p = abs(v(xsmpn.sn)-v(xsmpn.sb))
let s_xsmpn_xb2p = (s_xsmpn_xb2p+abs(v(xsmpn.sn)-v(vdd))+abs(s_xsmpn_xb2p-abs(v(xsmpn.sn)-v(vdd))))/2
let s_xsmpn_xb2p = (s_xsmpn_xb2p+abs(v(xsmpn.sb)-v(vdd))+abs(s_xsmpn_xb2p-abs(v(xsmpn.sb)-v(vdd))))/2
let s_xsmpn_xb2n = abs(v(xsmpn.sn)-v(xsmpn.sb))
let s_xsmpn_xb2n = (s_xsmpn_xb2n+abs(v(xsmpn.sn)-0)+abs(s_xsmpn_xb2n-abs(v(xsmpn.sn)-0)))/2
let s_xsmpn_xb2n = (s_xsmpn_xb2n+abs(v(xsmpn.sb)-0)+abs(s_xsmpn_xb2n-abs(v(xsmpn.sb)-0)))/2
let s_xsmpn_xc7n = abs(0-v(xsmpn.sn))
let s_xsmpn_xc7n = (s_xsmpn_xc7n+abs(0-0)+abs(s_xsmpn_xc7n-abs(0-0)))/2
let s_xsmpn_xc7n = (s_xsmpn_xc7n+abs(v(xsmpn.sn)-0)+abs(s_xsmpn_xc7n-abs(v(xsmpn.sn)-0)))/2
let s_xsmpn_xb3p = abs(v(xsmpn.sb2)-v(xsmpn.sn))
let s_xsmpn_xb3p = (s_xsmpn_xb3p+abs(v(xsmpn.sb2)-v(vdd))+abs(s_xsmpn_xb3p-abs(v(xsmpn.sb2)-v(vdd))))/2
let s_xsmpn_xb3p = (s_xsmpn_xb3p+abs(v(xsmpn.sn)-v(vdd))+abs(s_xsmpn_xb3p-abs(v(xsmpn.sn)-v(vdd))))/2
let s_xsmpn_xb3n = abs(v(xsmpn.sb2)-v(xsmpn.sn))
let s_xsmpn_xb3n = (s_xsmpn_xb3n+abs(v(xsmpn.sb2)-0)+abs(s_xsmpn_xb3n-abs(v(xsmpn.sb2)-0)))/2
let s_xsmpn_xb3n = (s_xsmpn_xb3n+abs(v(xsmpn.sn)-0)+abs(s_xsmpn_xb3n-abs(v(xsmpn.sn)-0)))/2
let s_xsmpn_xc6n = abs(0-v(xsmpn.sb2))
let s_xsmpn_xc6n = (s_xsmpn_xc6n+abs(0-0)+abs(s_xsmpn_xc6n-abs(0-0)))/2
let s_xsmpn_xc6n = (s_xsmpn_xc6n+abs(v(xsmpn.sb2)-0)+abs(s_xsmpn_xc6n-abs(v(xsmpn.sb2)-0)))/2
let s_xsmpn_xb4p = abs(v(xsmpn.sq)-v(xsmpn.sd))
let s_xsmpn_xb4p = (s_xsmpn_xb4p+abs(v(xsmpn.sq)-v(vdd))+abs(s_xsmpn_xb4p-abs(v(xsmpn.sq)-v(vdd))))/2
let s_xsmpn_xb4p = (s_xsmpn_xb4p+abs(v(xsmpn.sd)-v(vdd))+abs(s_xsmpn_xb4p-abs(v(xsmpn.sd)-v(vdd))))/2
let s_xsmpn_xb4q = abs(v(xsmpn.sr)-v(xsmpn.sb2))
let s_xsmpn_xb4q = (s_xsmpn_xb4q+abs(v(xsmpn.sr)-v(xsmpn.sq))+abs(s_xsmpn_xb4q-abs(v(xsmpn.sr)-v(xsmpn.sq))))/2
let s_xsmpn_xb4q = (s_xsmpn_xb4q+abs(v(xsmpn.sb2)-v(xsmpn.sq))+abs(s_xsmpn_xb4q-abs(v(xsmpn.sb2)-v(xsmpn.sq))))/2
let s_xsmpn_xb4n = abs(v(xsmpn.sr)-v(xsmpn.sb2))
let s_xsmpn_xb4n = (s_xsmpn_xb4n+abs(v(xsmpn.sr)-0)+abs(s_xsmpn_xb4n-abs(v(xsmpn.sr)-0)))/2
let s_xsmpn_xb4n = (s_xsmpn_xb4n+abs(v(xsmpn.sb2)-0)+abs(s_xsmpn_xb4n-abs(v(xsmpn.sb2)-0)))/2
let s_xsmpn_xb4m = abs(v(xsmpn.sr)-v(xsmpn.sd))
let s_xsmpn_xb4m = (s_xsmpn_xb4m+abs(v(xsmpn.sr)-0)+abs(s_xsmpn_xb4m-abs(v(xsmpn.sr)-0)))/2
let s_xsmpn_xb4m = (s_xsmpn_xb4m+abs(v(xsmpn.sd)-0)+abs(s_xsmpn_xb4m-abs(v(xsmpn.sd)-0)))/2
let s_xsmpn_xc5n = abs(0-v(xsmpn.sr))
let s_xsmpn_xc5n = (s_xsmpn_xc5n+abs(0-0)+abs(s_xsmpn_xc5n-abs(0-0)))/2
let s_xsmpn_xc5n = (s_xsmpn_xc5n+abs(v(xsmpn.sr)-0)+abs(s_xsmpn_xc5n-abs(v(xsmpn.sr)-0)))/2
let s_xsmpn_xb5p = abs(v(xsmpn.sd)-v(xsmpn.sb2))
let s_xsmpn_xb5p = (s_xsmpn_xb5p+abs(v(xsmpn.sd)-v(vdd))+abs(s_xsmpn_xb5p-abs(v(xsmpn.sd)-v(vdd))))/2
let s_xsmpn_xb5p = (s_xsmpn_xb5p+abs(v(xsmpn.sb2)-v(vdd))+abs(s_xsmpn_xb5p-abs(v(xsmpn.sb2)-v(vdd))))/2
let s_xsmpn_xb5n = abs(v(xsmpn.sd)-v(xsmpn.sb2))
let s_xsmpn_xb5n = (s_xsmpn_xb5n+abs(v(xsmpn.sd)-0)+abs(s_xsmpn_xb5n-abs(v(xsmpn.sd)-0)))/2
let s_xsmpn_xb5n = (s_xsmpn_xb5n+abs(v(xsmpn.sb2)-0)+abs(s_xsmpn_xb5n-abs(v(xsmpn.sb2)-0)))/2
let s_xsmpn_xc3p = abs(v(vdd)-v(xsmpn.sd))
let s_xsmpn_xc3p = (s_xsmpn_xc3p+abs(v(vdd)-v(vdd))+abs(s_xsmpn_xc3p-abs(v(vdd)-v(vdd))))/2
let s_xsmpn_xc3p = (s_xsmpn_xc3p+abs(v(xsmpn.sd)-v(vdd))+abs(s_xsmpn_xc3p-abs(v(xsmpn.sd)-v(vdd))))/2
let s_xsmpn_xc3n = abs(0-v(xsmpn.sd))
let s_xsmpn_xc3n = (s_xsmpn_xc3n+abs(0-0)+abs(s_xsmpn_xc3n-abs(0-0)))/2
let s_xsmpn_xc3n = (s_xsmpn_xc3n+abs(v(xsmpn.sd)-0)+abs(s_xsmpn_xc3n-abs(v(xsmpn.sd)-0)))/2
let s_xsmpn_xb6p = abs(v(xsmpn.sb3)-v(xsmpn.sd))
let s_xsmpn_xb6p = (s_xsmpn_xb6p+abs(v(xsmpn.sb3)-v(vdd))+abs(s_xsmpn_xb6p-abs(v(xsmpn.sb3)-v(vdd))))/2
let s_xsmpn_xb6p = (s_xsmpn_xb6p+abs(v(xsmpn.sd)-v(vdd))+abs(s_xsmpn_xb6p-abs(v(xsmpn.sd)-v(vdd))))/2
let s_xsmpn_xb6n = abs(v(xsmpn.sb3)-v(xsmpn.sd))
let s_xsmpn_xb6n = (s_xsmpn_xb6n+abs(v(xsmpn.sb3)-0)+abs(s_xsmpn_xb6n-abs(v(xsmpn.sb3)-0)))/2
let s_xsmpn_xb6n = (s_xsmpn_xb6n+abs(v(xsmpn.sd)-0)+abs(s_xsmpn_xb6n-abs(v(xsmpn.sd)-0)))/2
let s_xsmpn_xc8n = abs(0-v(xsmpn.sb3))
let s_xsmpn_xc8n = (s_xsmpn_xc8n+abs(0-0)+abs(s_xsmpn_xc8n-abs(0-0)))/2
let s_xsmpn_xc8n = (s_xsmpn_xc8n+abs(v(xsmpn.sb3)-0)+abs(s_xsmpn_xc8n-abs(v(xsmpn.sb3)-0)))/2
let s_xsmpn_xmc = abs(v(vdd)-v(xsmpn.bg))
let s_xsmpn_xmc = (s_xsmpn_xmc+abs(v(vdd)-v(xsmpn.ct))+abs(s_xsmpn_xmc-abs(v(vdd)-v(xsmpn.ct))))/2
let s_xsmpn_xmc = (s_xsmpn_xmc+abs(v(xsmpn.bg)-v(xsmpn.ct))+abs(s_xsmpn_xmc-abs(v(xsmpn.bg)-v(xsmpn.ct))))/2
let s_xsmpn_xmt = abs(v(xsmpn.bg)-v(xsmpn.gp))
let s_xsmpn_xmt = (s_xsmpn_xmt+abs(v(xsmpn.bg)-v(xsmpn.ct))+abs(s_xsmpn_xmt-abs(v(xsmpn.bg)-v(xsmpn.ct))))/2
let s_xsmpn_xmt = (s_xsmpn_xmt+abs(v(xsmpn.gp)-v(xsmpn.ct))+abs(s_xsmpn_xmt-abs(v(xsmpn.gp)-v(xsmpn.ct))))/2
let s_xsmpn_xmg = abs(v(xsmpn.gp)-v(xsmpn.bg))
let s_xsmpn_xmg = (s_xsmpn_xmg+abs(v(xsmpn.gp)-v(xsmpn.ct))+abs(s_xsmpn_xmg-abs(v(xsmpn.gp)-v(xsmpn.ct))))/2
let s_xsmpn_xmg = (s_xsmpn_xmg+abs(v(xsmpn.bg)-v(xsmpn.ct))+abs(s_xsmpn_xmg-abs(v(xsmpn.bg)-v(xsmpn.ct))))/2
let s_xsmpn_xmga = abs(v(xsmpn.gp)-v(xsmpn.sr))
let s_xsmpn_xmga = (s_xsmpn_xmga+abs(v(xsmpn.gp)-v(xsmpn.cbot))+abs(s_xsmpn_xmga-abs(v(xsmpn.gp)-v(xsmpn.cbot))))/2
let s_xsmpn_xmga = (s_xsmpn_xmga+abs(v(xsmpn.sr)-v(xsmpn.cbot))+abs(s_xsmpn_xmga-abs(v(xsmpn.sr)-v(xsmpn.cbot))))/2
let s_xsmpn_xmgb = abs(v(xsmpn.gp)-v(xsmpn.bg))
let s_xsmpn_xmgb = (s_xsmpn_xmgb+abs(v(xsmpn.gp)-v(xsmpn.cbot))+abs(s_xsmpn_xmgb-abs(v(xsmpn.gp)-v(xsmpn.cbot))))/2
let s_xsmpn_xmgb = (s_xsmpn_xmgb+abs(v(xsmpn.bg)-v(xsmpn.cbot))+abs(s_xsmpn_xmgb-abs(v(xsmpn.bg)-v(xsmpn.cbot))))/2
let s_xsmpn_xmgu = abs(v(xsmpn.gk)-v(xsmpn.sn))
let s_xsmpn_xmgu = (s_xsmpn_xmgu+abs(v(xsmpn.gk)-v(vdd))+abs(s_xsmpn_xmgu-abs(v(xsmpn.gk)-v(vdd))))/2
let s_xsmpn_xmgu = (s_xsmpn_xmgu+abs(v(xsmpn.sn)-v(vdd))+abs(s_xsmpn_xmgu-abs(v(xsmpn.sn)-v(vdd))))/2
let s_xsmpn_xmgk = abs(v(xsmpn.gp)-0)
let s_xsmpn_xmgk = (s_xsmpn_xmgk+abs(v(xsmpn.gp)-v(xsmpn.gk))+abs(s_xsmpn_xmgk-abs(v(xsmpn.gp)-v(xsmpn.gk))))/2
let s_xsmpn_xmgk = (s_xsmpn_xmgk+abs(0-v(xsmpn.gk))+abs(s_xsmpn_xmgk-abs(0-v(xsmpn.gk))))/2
let s_xsmpn_xmi = abs(v(xsmpn.cbot)-v(xsmpn.bg))
let s_xsmpn_xmi = (s_xsmpn_xmi+abs(v(xsmpn.cbot)-v(vin))+abs(s_xsmpn_xmi-abs(v(xsmpn.cbot)-v(vin))))/2
let s_xsmpn_xmi = (s_xsmpn_xmi+abs(v(xsmpn.bg)-v(vin))+abs(s_xsmpn_xmi-abs(v(xsmpn.bg)-v(vin))))/2
let s_xsmpn_xm1 = abs(v(xsmpn.cbot)-v(xsmpn.sb))
let s_xsmpn_xm1 = (s_xsmpn_xm1+abs(v(xsmpn.cbot)-0)+abs(s_xsmpn_xm1-abs(v(xsmpn.cbot)-0)))/2
let s_xsmpn_xm1 = (s_xsmpn_xm1+abs(v(xsmpn.sb)-0)+abs(s_xsmpn_xm1-abs(v(xsmpn.sb)-0)))/2
let s_xsmpn_xm1b = abs(v(xsmpn.cbot)-v(xsmpn.sb3))
let s_xsmpn_xm1b = (s_xsmpn_xm1b+abs(v(xsmpn.cbot)-0)+abs(s_xsmpn_xm1b-abs(v(xsmpn.cbot)-0)))/2
let s_xsmpn_xm1b = (s_xsmpn_xm1b+abs(v(xsmpn.sb3)-0)+abs(s_xsmpn_xm1b-abs(v(xsmpn.sb3)-0)))/2
let s_xsmpn_xmcs = abs(v(xsmpn.bg)-v(vdd))
let s_xsmpn_xmcs = (s_xsmpn_xmcs+abs(v(xsmpn.bg)-v(xsmpn.x))+abs(s_xsmpn_xmcs-abs(v(xsmpn.bg)-v(xsmpn.x))))/2
let s_xsmpn_xmcs = (s_xsmpn_xmcs+abs(v(vdd)-v(xsmpn.x))+abs(s_xsmpn_xmcs-abs(v(vdd)-v(xsmpn.x))))/2
let s_xsmpn_xmx = abs(v(xsmpn.x)-v(xsmpn.sb2))
let s_xsmpn_xmx = (s_xsmpn_xmx+abs(v(xsmpn.x)-v(vdd))+abs(s_xsmpn_xmx-abs(v(xsmpn.x)-v(vdd))))/2
let s_xsmpn_xmx = (s_xsmpn_xmx+abs(v(xsmpn.sb2)-v(vdd))+abs(s_xsmpn_xmx-abs(v(xsmpn.sb2)-v(vdd))))/2
let s_xsmpn_xmo = abs(v(xsmpn.x)-v(xsmpn.sb2))
let s_xsmpn_xmo = (s_xsmpn_xmo+abs(v(xsmpn.x)-0)+abs(s_xsmpn_xmo-abs(v(xsmpn.x)-0)))/2
let s_xsmpn_xmo = (s_xsmpn_xmo+abs(v(xsmpn.sb2)-0)+abs(s_xsmpn_xmo-abs(v(xsmpn.sb2)-0)))/2
let s_xsmpn_xc4n = abs(0-v(xsmpn.x))
let s_xsmpn_xc4n = (s_xsmpn_xc4n+abs(0-0)+abs(s_xsmpn_xc4n-abs(0-0)))/2
let s_xsmpn_xc4n = (s_xsmpn_xc4n+abs(v(xsmpn.x)-0)+abs(s_xsmpn_xc4n-abs(v(xsmpn.x)-0)))/2
let s_xsmpn_xs0 = abs(v(bshn0)-v(xsmpn.bg))
let s_xsmpn_xs0 = (s_xsmpn_xs0+abs(v(bshn0)-v(vin))+abs(s_xsmpn_xs0-abs(v(bshn0)-v(vin))))/2
let s_xsmpn_xs0 = (s_xsmpn_xs0+abs(v(xsmpn.bg)-v(vin))+abs(s_xsmpn_xs0-abs(v(xsmpn.bg)-v(vin))))/2
let s_xsmpn_xs1 = abs(v(bshn1)-v(xsmpn.bg))
let s_xsmpn_xs1 = (s_xsmpn_xs1+abs(v(bshn1)-v(vin))+abs(s_xsmpn_xs1-abs(v(bshn1)-v(vin))))/2
let s_xsmpn_xs1 = (s_xsmpn_xs1+abs(v(xsmpn.bg)-v(vin))+abs(s_xsmpn_xs1-abs(v(xsmpn.bg)-v(vin))))/2
let s_xsmpn_xs2 = abs(v(bshn2)-v(xsmpn.bg))
let s_xsmpn_xs2 = (s_xsmpn_xs2+abs(v(bshn2)-v(vin))+abs(s_xsmpn_xs2-abs(v(bshn2)-v(vin))))/2
let s_xsmpn_xs2 = (s_xsmpn_xs2+abs(v(xsmpn.bg)-v(vin))+abs(s_xsmpn_xs2-abs(v(xsmpn.bg)-v(vin))))/2
let s_xsmpn_xs3 = abs(v(bshn3)-v(xsmpn.bg))
let s_xsmpn_xs3 = (s_xsmpn_xs3+abs(v(bshn3)-v(vin))+abs(s_xsmpn_xs3-abs(v(bshn3)-v(vin))))/2
let s_xsmpn_xs3 = (s_xsmpn_xs3+abs(v(xsmpn.bg)-v(vin))+abs(s_xsmpn_xs3-abs(v(xsmpn.bg)-v(vin))))/2
let s_xsmpn_xs4 = abs(v(bshn4)-v(xsmpn.bg))
let s_xsmpn_xs4 = (s_xsmpn_xs4+abs(v(bshn4)-v(vin))+abs(s_xsmpn_xs4-abs(v(bshn4)-v(vin))))/2
let s_xsmpn_xs4 = (s_xsmpn_xs4+abs(v(xsmpn.bg)-v(vin))+abs(s_xsmpn_xs4-abs(v(xsmpn.bg)-v(vin))))/2
let s_xsmpn_xs5 = abs(v(bshn5)-v(xsmpn.bg))
let s_xsmpn_xs5 = (s_xsmpn_xs5+abs(v(bshn5)-v(vin))+abs(s_xsmpn_xs5-abs(v(bshn5)-v(vin))))/2
let s_xsmpn_xs5 = (s_xsmpn_xs5+abs(v(xsmpn.bg)-v(vin))+abs(s_xsmpn_xs5-abs(v(xsmpn.bg)-v(vin))))/2
let s_xsmpn_xs6 = abs(v(bshn6)-v(xsmpn.bg))
let s_xsmpn_xs6 = (s_xsmpn_xs6+abs(v(bshn6)-v(vin))+abs(s_xsmpn_xs6-abs(v(bshn6)-v(vin))))/2
let s_xsmpn_xs6 = (s_xsmpn_xs6+abs(v(xsmpn.bg)-v(vin))+abs(s_xsmpn_xs6-abs(v(xsmpn.bg)-v(vin))))/2
let s_xsmpn_xs7 = abs(v(bshn7)-v(xsmpn.bg))
let s_xsmpn_xs7 = (s_xsmpn_xs7+abs(v(bshn7)-v(vin))+abs(s_xsmpn_xs7-abs(v(bshn7)-v(vin))))/2
let s_xsmpn_xs7 = (s_xsmpn_xs7+abs(v(xsmpn.bg)-v(vin))+abs(s_xsmpn_xs7-abs(v(xsmpn.bg)-v(vin))))/2
set names = ( xsmpp_xd1p xsmpp_xd1n xsmpp_xc1p xsmpp_xc1n xsmpp_xd2p xsmpp_xd2n xsmpp_xc2p xsmpp_xc2n xsmpp_xb1p xsmpp_xb1n xsmpp_xb2p xsmpp_xb2n xsmpp_xc7n xsmpp_xb3p xsmpp_xb3n xsmpp_xc6n xsmpp_xb4p xsmpp_xb4q xsmpp_xb4n xsmpp_xb4m xsmpp_xc5n xsmpp_xb5p xsmpp_xb5n xsmpp_xc3p xsmpp_xc3n xsmpp_xb6p xsmpp_xb6n xsmpp_xc8n xsmpp_xmc xsmpp_xmt xsmpp_xmg xsmpp_xmga xsmpp_xmgb xsmpp_xmgu xsmpp_xmgk xsmpp_xmi xsmpp_xm1 xsmpp_xm1b xsmpp_xmcs xsmpp_xmx xsmpp_xmo xsmpp_xc4n xsmpp_xs0 xsmpp_xs1 xsmpp_xs2 xsmpp_xs3 xsmpp_xs4 xsmpp_xs5 xsmpp_xs6 xsmpp_xs7 xsmpn_xd1p xsmpn_xd1n xsmpn_xc1p xsmpn_xc1n xsmpn_xd2p xsmpn_xd2n xsmpn_xc2p xsmpn_xc2n xsmpn_xb1p xsmpn_xb1n xsmpn_xb2p xsmpn_xb2n xsmpn_xc7n xsmpn_xb3p xsmpn_xb3n xsmpn_xc6n xsmpn_xb4p xsmpn_xb4q xsmpn_xb4n xsmpn_xb4m xsmpn_xc5n xsmpn_xb5p xsmpn_xb5n xsmpn_xc3p xsmpn_xc3n xsmpn_xb6p xsmpn_xb6n xsmpn_xc8n xsmpn_xmc xsmpn_xmt xsmpn_xmg xsmpn_xmga xsmpn_xmgb xsmpn_xmgu xsmpn_xmgk xsmpn_xmi xsmpn_xm1 xsmpn_xm1b xsmpn_xmcs xsmpn_xmx xsmpn_xmo xsmpn_xc4n xsmpn_xs0 xsmpn_xs1 xsmpn_xs2 xsmpn_xs3 xsmpn_xs4 xsmpn_xs5 xsmpn_xs6 xsmpn_xs7 )
let nn = 100
let ev = vector(100)
* END OF SCAN
let i = 0
let iw = 0
foreach dv $names
 let ev[i] = vecmax(s_{$dv})
 if ev[i] > ev[iw]
  let iw = i
 end
 let i = i + 1
end
let j = iw + 1
set wd = $names[$&j]
let sw = s_{$wd}
let m = vecmax(sw)
let lvl = 0.9999*m
let tw = vecmax(time*(sw ge lvl))
let vd = v(vdd)[0]
let term = m/vd
let twn = tw*1e9
echo "sampler_terminal = $&term"
echo "sampler_terminal_v = $&m"
echo "worst terminal pair on $wd at $&twn ns"
* WELL AND JUNCTIONS: n-wells forward (S/D over ct, and over VDD for XMGU), ct reverse, lowest n+ node
let wf = 0
let wr = 0
if vecmax(v(vdd) - v(xsmpp.ct)) > wf
 let wf = vecmax(v(vdd) - v(xsmpp.ct))
end
if vecmax(v(xsmpp.bg) - v(xsmpp.ct)) > wf
 let wf = vecmax(v(xsmpp.bg) - v(xsmpp.ct))
end
if vecmax(v(xsmpp.gp) - v(xsmpp.ct)) > wf
 let wf = vecmax(v(xsmpp.gp) - v(xsmpp.ct))
end
if vecmax(v(xsmpp.ct)) > wr
 let wr = vecmax(v(xsmpp.ct))
end
if vecmax(v(vdd) - v(xsmpn.ct)) > wf
 let wf = vecmax(v(vdd) - v(xsmpn.ct))
end
if vecmax(v(xsmpn.bg) - v(xsmpn.ct)) > wf
 let wf = vecmax(v(xsmpn.bg) - v(xsmpn.ct))
end
if vecmax(v(xsmpn.gp) - v(xsmpn.ct)) > wf
 let wf = vecmax(v(xsmpn.gp) - v(xsmpn.ct))
end
if vecmax(v(xsmpn.ct)) > wr
 let wr = vecmax(v(xsmpn.ct))
end
if vecmax(v(xsmpp.gp) - v(vdd)) > wf
 let wf = vecmax(v(xsmpp.gp) - v(vdd))
end
if vecmax(v(xsmpp.gk) - v(vdd)) > wf
 let wf = vecmax(v(xsmpp.gk) - v(vdd))
end
if vecmax(v(xsmpn.gp) - v(vdd)) > wf
 let wf = vecmax(v(xsmpn.gp) - v(vdd))
end
if vecmax(v(xsmpn.gk) - v(vdd)) > wf
 let wf = vecmax(v(xsmpn.gk) - v(vdd))
end
let wfmv = wf*1000
let sf = vecmin(v(vin))
if vecmin(v(vip)) < sf
 let sf = vecmin(v(vip))
end
if vecmin(v(xsmpp.cbot)) < sf
 let sf = vecmin(v(xsmpp.cbot))
end
if vecmin(v(xsmpp.gp)) < sf
 let sf = vecmin(v(xsmpp.gp))
end
if vecmin(v(xsmpn.cbot)) < sf
 let sf = vecmin(v(xsmpn.cbot))
end
if vecmin(v(xsmpn.gp)) < sf
 let sf = vecmin(v(xsmpn.gp))
end
let sf = 1000*sf
echo "sampler_well_fwd_mv = $&wfmv"
* BOOST RISE: P gate at the full-scale return, 10-90 % of its swing to 39 ns
unlet bgf
meas tran bgf find v(xsmpp.bg) at=39n
let l10 = 0.1*bgf
let l90 = 0.9*bgf
unlet r10 r90
meas tran r10 when v(xsmpp.bg)=$&l10 rise=1 from=20n
meas tran r90 when v(xsmpp.bg)=$&l90 rise=1 from=20n
let boost_rise_ns = (r90 - r10)*1e9
echo "boost_rise_ns = $&boost_rise_ns"
echo "boost_gate_v = $&bgf"
* BOOST LEVEL: bg - VIN late in track at VIN 0 and 0.9 V (39 ns), -0.045 and 0.945 V (419 ns)
unlet g1 g2 g3 g4 u1 u2 u3 u4
meas tran g1 find v(xsmpn.bg) at=39n
meas tran u1 find v(vin) at=39n
meas tran g2 find v(xsmpp.bg) at=39n
meas tran u2 find v(vip) at=39n
meas tran g3 find v(xsmpn.bg) at=419n
meas tran u3 find v(vin) at=419n
meas tran g4 find v(xsmpp.bg) at=419n
meas tran u4 find v(vip) at=419n
let boost_vgs_0 = (g1 - u1)/v(vdd)[0]
let boost_vgs_0v9 = (g2 - u2)/v(vdd)[0]
let boost_vgs_m0v045 = (g3 - u3)/v(vdd)[0]
let boost_vgs_0v945 = (g4 - u4)/v(vdd)[0]
echo "boost_vgs_0 = $&boost_vgs_0"
echo "boost_vgs_0v9 = $&boost_vgs_0v9"
echo "boost_vgs_m0v045 = $&boost_vgs_m0v045"
echo "boost_vgs_0v945 = $&boost_vgs_0v945"
echo "sampler_well_max_v = $&wr"
echo "sampler_sub_low_mv = $&sf"
.endc
.end
