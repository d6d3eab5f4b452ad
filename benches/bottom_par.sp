hazeldcasar bottom_par: parasitic of the switched bottoms, wire and switch junctions, over their units
* The extracted sar_cdac with both samplers, the sixteen S/H drivers and the Main drivers wired as in
* sar_core. SMP and every S/H enable stay low, so no switch on an S/H bottom conducts. One at a time, an
* S/H bottom is stepped from VREFN to VREFP through 200 ohm while its top plate, driven through 200 ohm,
* makes the same step. Its units then carry no charge, and what its source delivers over the step is the
* net's parasitic: wire, sampler and driver junctions. The Main drivers have no off state, so C5 to C7
* are pulsed by their own drivers (IN, VREFN to VREFP and back) and C8 by MID (VREFN to VCM), the charge
* read on VREFP or VCM, switch channel charge included. Only one Main bottom at a time leaves VREFN,
* because a top-plate step would push a charge through any other unit held on the source being read.
* The same steps are then repeated with the top plates held, which gives units plus parasitic.
* Each charge is the source current integrated from 2 ns before to 18 ns after the edge, over the
* bottom's own step read at those instants. Times: S/H steps up 20-320 ns and down 700-1000 ns, Main
* pulses from 340 ns and 1040 ns every 40 ns.

VDD vdd 0 {vdd}
VREFP_S vrefp_s 0 {vrefp}
RREFP vrefp_s vrefp 10
VCM_S vcm_s 0 {vcm}
RVCM vcm_s vcm 10
VREFN_S vrefn_s 0 {vrefn}
RREFN vrefn_s vrefn 10
VIP_S vip_s 0 {vcm}
RIP vip_s vip 50
VIN_S vin_s 0 {vcm}
RIN vin_s vin 50
VLOW low 0 0

* S/H BOTTOMS
* Ca1 Ca2 Ca3 Ca4 C1 C2 C3 C4, P side first
VB0 s0 0 pwl(0 {vrefn} 20n {vrefn} 21n {vrefp} 700n {vrefp} 701n {vrefn})
RB0 s0 bshp0 200
VB1 s1 0 pwl(0 {vrefn} 40n {vrefn} 41n {vrefp} 720n {vrefp} 721n {vrefn})
RB1 s1 bshp1 200
VB2 s2 0 pwl(0 {vrefn} 60n {vrefn} 61n {vrefp} 740n {vrefp} 741n {vrefn})
RB2 s2 bshp2 200
VB3 s3 0 pwl(0 {vrefn} 80n {vrefn} 81n {vrefp} 760n {vrefp} 761n {vrefn})
RB3 s3 bshp3 200
VB4 s4 0 pwl(0 {vrefn} 100n {vrefn} 101n {vrefp} 780n {vrefp} 781n {vrefn})
RB4 s4 bshp4 200
VB5 s5 0 pwl(0 {vrefn} 120n {vrefn} 121n {vrefp} 800n {vrefp} 801n {vrefn})
RB5 s5 bshp5 200
VB6 s6 0 pwl(0 {vrefn} 140n {vrefn} 141n {vrefp} 820n {vrefp} 821n {vrefn})
RB6 s6 bshp6 200
VB7 s7 0 pwl(0 {vrefn} 160n {vrefn} 161n {vrefp} 840n {vrefp} 841n {vrefn})
RB7 s7 bshp7 200
VB8 s8 0 pwl(0 {vrefn} 180n {vrefn} 181n {vrefp} 860n {vrefp} 861n {vrefn})
RB8 s8 bshn0 200
VB9 s9 0 pwl(0 {vrefn} 200n {vrefn} 201n {vrefp} 880n {vrefp} 881n {vrefn})
RB9 s9 bshn1 200
VB10 s10 0 pwl(0 {vrefn} 220n {vrefn} 221n {vrefp} 900n {vrefp} 901n {vrefn})
RB10 s10 bshn2 200
VB11 s11 0 pwl(0 {vrefn} 240n {vrefn} 241n {vrefp} 920n {vrefp} 921n {vrefn})
RB11 s11 bshn3 200
VB12 s12 0 pwl(0 {vrefn} 260n {vrefn} 261n {vrefp} 940n {vrefp} 941n {vrefn})
RB12 s12 bshn4 200
VB13 s13 0 pwl(0 {vrefn} 280n {vrefn} 281n {vrefp} 960n {vrefp} 961n {vrefn})
RB13 s13 bshn5 200
VB14 s14 0 pwl(0 {vrefn} 300n {vrefn} 301n {vrefp} 980n {vrefp} 981n {vrefn})
RB14 s14 bshn6 200
VB15 s15 0 pwl(0 {vrefn} 320n {vrefn} 321n {vrefp} 1000n {vrefp} 1001n {vrefn})
RB15 s15 bshn7 200

* MAIN ENABLES
* C5 C6 C7 IN and C8 MID, P side first, 50 ps edges, a 20 ns pulse in each pass
VMP_IN5 mp_in5 0 pwl(0 0 340n 0 340.05n {vdd} 360n {vdd} 360.05n 0
+ 1040n 0 1040.05n {vdd} 1060n {vdd} 1060.05n 0)
VMP_IN6 mp_in6 0 pwl(0 0 380n 0 380.05n {vdd} 400n {vdd} 400.05n 0
+ 1080n 0 1080.05n {vdd} 1100n {vdd} 1100.05n 0)
VMP_IN7 mp_in7 0 pwl(0 0 420n 0 420.05n {vdd} 440n {vdd} 440.05n 0
+ 1120n 0 1120.05n {vdd} 1140n {vdd} 1140.05n 0)
VMP_MID8 mp_mid8 0 pwl(0 0 460n 0 460.05n {vdd} 480n {vdd} 480.05n 0
+ 1160n 0 1160.05n {vdd} 1180n {vdd} 1180.05n 0)
VMN_IN5 mn_in5 0 pwl(0 0 500n 0 500.05n {vdd} 520n {vdd} 520.05n 0
+ 1200n 0 1200.05n {vdd} 1220n {vdd} 1220.05n 0)
VMN_IN6 mn_in6 0 pwl(0 0 540n 0 540.05n {vdd} 560n {vdd} 560.05n 0
+ 1240n 0 1240.05n {vdd} 1260n {vdd} 1260.05n 0)
VMN_IN7 mn_in7 0 pwl(0 0 580n 0 580.05n {vdd} 600n {vdd} 600.05n 0
+ 1280n 0 1280.05n {vdd} 1300n {vdd} 1300.05n 0)
VMN_MID8 mn_mid8 0 pwl(0 0 620n 0 620.05n {vdd} 640n {vdd} 640.05n 0
+ 1320n 0 1320.05n {vdd} 1340n {vdd} 1340.05n 0)

* TOP PLATES
* S/H plates step with each of their bottoms and then hold; Main plates follow the first pulses only
.param dv = {vrefp - vrefn}
.param dh = {vcm - vrefn}
VTSP ts_p 0 pwl(0 0 20n 0 21n {1*dv} 40n {1*dv} 41n {2*dv} 60n {2*dv}
+ 61n {3*dv} 80n {3*dv} 81n {4*dv} 100n {4*dv} 101n {5*dv} 120n {5*dv}
+ 121n {6*dv} 140n {6*dv} 141n {7*dv} 160n {7*dv} 161n {8*dv})
RTSP ts_p tshp 200
VTSN ts_n 0 pwl(0 0 180n 0 181n {1*dv} 200n {1*dv} 201n {2*dv} 220n {2*dv}
+ 221n {3*dv} 240n {3*dv} 241n {4*dv} 260n {4*dv} 261n {5*dv} 280n {5*dv}
+ 281n {6*dv} 300n {6*dv} 301n {7*dv} 320n {7*dv} 321n {8*dv})
RTSN ts_n tshn 200
VTMP tm_p 0 pwl(0 0 340n 0 341n {dv} 360n {dv} 361n 0 380n 0
+ 381n {dv} 400n {dv} 401n 0 420n 0 421n {dv} 440n {dv}
+ 441n 0 460n 0 461n {dh} 480n {dh} 481n 0)
RTMP tm_p tmp 200
VTMN tm_n 0 pwl(0 0 500n 0 501n {dv} 520n {dv} 521n 0 540n 0
+ 541n {dv} 560n {dv} 561n 0 580n 0 581n {dv} 600n {dv}
+ 601n 0 620n 0 621n {dh} 640n {dh} 641n 0)
RTMN tm_n tmn 200

* BLOCKS
XSMPP vip bshp0 bshp1 bshp2 bshp3 bshp4 bshp5 bshp6 bshp7 low vdd 0 sar_sampler
XSMPN vin bshn0 bshn1 bshn2 bshn3 bshn4 bshn5 bshn6 bshn7 low vdd 0 sar_sampler
XDP0 bshp0 low low low vrefp vcm vrefn vdd 0 sar_shdrv ncu=4
XDP1 bshp1 low low low vrefp vcm vrefn vdd 0 sar_shdrv ncu=2
XDP2 bshp2 low low low vrefp vcm vrefn vdd 0 sar_shdrv ncu=1
XDP3 bshp3 low low low vrefp vcm vrefn vdd 0 sar_shdrv ncu=1
XDP4 bshp4 low low low vrefp vcm vrefn vdd 0 sar_shdrv ncu=4
XDP5 bshp5 low low low vrefp vcm vrefn vdd 0 sar_shdrv ncu=2
XDP6 bshp6 low low low vrefp vcm vrefn vdd 0 sar_shdrv ncu=1
XDP7 bshp7 low low low vrefp vcm vrefn vdd 0 sar_shdrv ncu=1
XDN0 bshn0 low low low vrefp vcm vrefn vdd 0 sar_shdrv ncu=4
XDN1 bshn1 low low low vrefp vcm vrefn vdd 0 sar_shdrv ncu=2
XDN2 bshn2 low low low vrefp vcm vrefn vdd 0 sar_shdrv ncu=1
XDN3 bshn3 low low low vrefp vcm vrefn vdd 0 sar_shdrv ncu=1
XDN4 bshn4 low low low vrefp vcm vrefn vdd 0 sar_shdrv ncu=4
XDN5 bshn5 low low low vrefp vcm vrefn vdd 0 sar_shdrv ncu=2
XDN6 bshn6 low low low vrefp vcm vrefn vdd 0 sar_shdrv ncu=1
XDN7 bshn7 low low low vrefp vcm vrefn vdd 0 sar_shdrv ncu=1
XMP5 bmp0 mp_in5 vrefp vrefn vdd 0 sar_mdrv ncu=4
XMP6 bmp1 mp_in6 vrefp vrefn vdd 0 sar_mdrv ncu=2
XMP7 bmp2 mp_in7 vrefp vrefn vdd 0 sar_mdrv ncu=1
XMP8 bmp3 mp_mid8 vcm vrefn vdd 0 sar_mdrv8
XMN5 bmn0 mn_in5 vrefp vrefn vdd 0 sar_mdrv ncu=4
XMN6 bmn1 mn_in6 vrefp vrefn vdd 0 sar_mdrv ncu=2
XMN7 bmn2 mn_in7 vrefp vrefn vdd 0 sar_mdrv ncu=1
XMN8 bmn3 mn_mid8 vcm vrefn vdd 0 sar_mdrv8
XCDAC tshp tshn tmp tmn bshp0 bshp1 bshp2 bshp3 bshp4 bshp5 bshp6 bshp7 bshn0 bshn1 bshn2 bshn3 bshn4 bshn5
+ bshn6 bshn7 bmp0 bmp1 bmp2 bmp3 bmn0 bmn1 bmn2 bmn3 0 sar_cdac

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(bshp0) v(bshp1) v(bshp2) v(bshp3) v(bshp4) v(bshp5) v(bshp6) v(bshp7) v(bshn0) v(bshn1)
+ v(bshn2) v(bshn3) v(bshn4) v(bshn5) v(bshn6) v(bshn7) v(bmp0) v(bmp1) v(bmp2) v(bmp3) v(bmn0)
+ v(bmn1) v(bmn2) v(bmn3) i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9)
+ i(vb10) i(vb11) i(vb12) i(vb13) i(vb14) i(vb15) i(vrefp_s) i(vcm_s)
tran 20p 1360n

* CHARGES
* the source of each net and its edge in the first pass; the second pass is 680 ns later (S/H) or 700 ns
set names = ( shp0 shp1 shp2 shp3 shp4 shp5 shp6 shp7 shn0 shn1 shn2 shn3 shn4 shn5 shn6 shn7 mp0 mp1 mp2 mp3 mn0 mn1 mn2 mn3 )
set sources = ( vb0 vb1 vb2 vb3 vb4 vb5 vb6 vb7 vb8 vb9 vb10 vb11 vb12 vb13 vb14 vb15 vrefp_s vrefp_s vrefp_s vcm_s vrefp_s vrefp_s vrefp_s vcm_s )
let edge = vector(24)
compose edge values 20n 40n 60n 80n 100n 120n 140n 160n 180n 200n 220n 240n 260n 280n 300n 320n 340n 380n 420n 460n 500n 540n 580n 620n
let later = vector(24)
compose later values 680n 680n 680n 680n 680n 680n 680n 680n 680n 680n 680n 680n 680n 680n 680n 680n 700n 700n 700n 700n 700n 700n 700n 700n
let par = vector(24)
let units = vector(24)
let k = 0
foreach bottom bshp0 bshp1 bshp2 bshp3 bshp4 bshp5 bshp6 bshp7 bshn0 bshn1 bshn2 bshn3 bshn4 bshn5 bshn6 bshn7 bmp0 bmp1 bmp2 bmp3 bmn0 bmn1 bmn2 bmn3
  let n1 = k + 1
  let t1 = edge[k] - 2n
  let t2 = edge[k] + 18n
  meas tran q1 integ i($sources[$&n1]) from=$&t1 to=$&t2
  meas tran b1 find v($bottom) at=$&t1
  meas tran b2 find v($bottom) at=$&t2
  let par[k] = -q1 / (b2 - b1)
  let t1 = t1 + later[k]
  let t2 = t2 + later[k]
  meas tran q2 integ i($sources[$&n1]) from=$&t1 to=$&t2
  meas tran b3 find v($bottom) at=$&t1
  meas tran b4 find v($bottom) at=$&t2
  let units[k] = -q2 / (b4 - b3) - par[k]
  let c = par[k] * 1e15
  let u = units[k] * 1e15
  echo "cpar_{$names[$&n1]}_ff = $&c"
  echo "cunit_{$names[$&n1]}_ff = $&u"
  let k = k + 1
end

* RATIOS
let ratio = par / units
let par_ratio = mean(par) / mean(units)
let par_ratio_worst = vecmax(ratio)
let par_sh_ff = mean(par[0,15]) * 16e15
let par_main_ff = mean(par[16,23]) * 8e15
echo "par_sh_ff = $&par_sh_ff"
echo "par_main_ff = $&par_main_ff"
echo "par_ratio = $&par_ratio"
echo "par_ratio_worst = $&par_ratio_worst"
.endc
.end
