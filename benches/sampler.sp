hazeldcasar sampler: tracking time constant tau(v) with the top switch, Main plate residue
* sar_core in track (SMPT = SMP = 1, S/H drivers off, comparator in reset). VIP climbs from 0 to 0.9 V
* in 20 mV stairs every 10 ns through 50 ohm with a 0.1 ns edge, and VIN mirrors it. Small steps let
* each stair read the local time constant.
* tau of a stair is its 10-90 % time over ln 9, on the voltage across a capacitor (bottom minus top
* plate), so it includes the TG, the top switch and the 50 ohm. It is read on Ca1, Ca2 and Ca3, since
* each binary size has its own TG and wire load. A stair is named by its mid-point in mV.
* For the Main residue SMPT opens at 470 ns. From 480 ns the Main P drivers sit at a worst previous code
* (C5 VREFN, C6 C7 VREFP, C8 VCM, N at the presets). At 520 ns, the rise of cycle 15, they return to
* the presets and SMPT closes 15.6 ns later. The residue is read 140 ns after that, at the end of track.
VDD vdd 0 {vdd}
VREFP_S vrefp_s 0 {vrefp}
RREFP vrefp_s vrefp 10
VCM_S vcm_s 0 {vcm}
RVCM vcm_s vcm 10
VREFN_S vrefn_s 0 {vrefn}
RREFN vrefn_s vrefn 10
VIP_S vip_s 0 pwl(0 0 10n 0 10.1n 0.02 20n 0.02 20.1n 0.04 30n 0.04 30.1n 0.06 40n 0.06 40.1n 0.08 
+ 50n 0.08 50.1n 0.1 60n 0.1 60.1n 0.12 70n 0.12 70.1n 0.14 80n 0.14 80.1n 0.16 90n 0.16 90.1n 0.18 
+ 100n 0.18 100.1n 0.2 110n 0.2 110.1n 0.22 120n 0.22 120.1n 0.24 130n 0.24 130.1n 0.26 140n 0.26 140.1n 0.28 
+ 150n 0.28 150.1n 0.3 160n 0.3 160.1n 0.32 170n 0.32 170.1n 0.34 180n 0.34 180.1n 0.36 190n 0.36 190.1n 0.38 
+ 200n 0.38 200.1n 0.4 210n 0.4 210.1n 0.42 220n 0.42 220.1n 0.44 230n 0.44 230.1n 0.46 240n 0.46 240.1n 0.48 
+ 250n 0.48 250.1n 0.5 260n 0.5 260.1n 0.52 270n 0.52 270.1n 0.54 280n 0.54 280.1n 0.56 290n 0.56 290.1n 0.58 
+ 300n 0.58 300.1n 0.6 310n 0.6 310.1n 0.62 320n 0.62 320.1n 0.64 330n 0.64 330.1n 0.66 340n 0.66 340.1n 0.68 
+ 350n 0.68 350.1n 0.7 360n 0.7 360.1n 0.72 370n 0.72 370.1n 0.74 380n 0.74 380.1n 0.76 390n 0.76 390.1n 0.78 
+ 400n 0.78 400.1n 0.8 410n 0.8 410.1n 0.82 420n 0.82 420.1n 0.84 430n 0.84 430.1n 0.86 440n 0.86 440.1n 0.88 
+ 450n 0.88 450.1n 0.9)
RIP vip_s vip 50
VIN_S vin_s 0 pwl(0 0.9 10n 0.9 10.1n 0.88 20n 0.88 20.1n 0.86 30n 0.86 30.1n 0.84 40n 0.84 40.1n 0.82 
+ 50n 0.82 50.1n 0.8 60n 0.8 60.1n 0.78 70n 0.78 70.1n 0.76 80n 0.76 80.1n 0.74 90n 0.74 90.1n 0.72 
+ 100n 0.72 100.1n 0.7 110n 0.7 110.1n 0.68 120n 0.68 120.1n 0.66 130n 0.66 130.1n 0.64 140n 0.64 140.1n 0.62 
+ 150n 0.62 150.1n 0.6 160n 0.6 160.1n 0.58 170n 0.58 170.1n 0.56 180n 0.56 180.1n 0.54 190n 0.54 190.1n 0.52 
+ 200n 0.52 200.1n 0.5 210n 0.5 210.1n 0.48 220n 0.48 220.1n 0.46 230n 0.46 230.1n 0.44 240n 0.44 240.1n 0.42 
+ 250n 0.42 250.1n 0.4 260n 0.4 260.1n 0.38 270n 0.38 270.1n 0.36 280n 0.36 280.1n 0.34 290n 0.34 290.1n 0.32 
+ 300n 0.32 300.1n 0.3 310n 0.3 310.1n 0.28 320n 0.28 320.1n 0.26 330n 0.26 330.1n 0.24 340n 0.24 340.1n 0.22 
+ 350n 0.22 350.1n 0.2 360n 0.2 360.1n 0.18 370n 0.18 370.1n 0.16 380n 0.16 380.1n 0.14 390n 0.14 390.1n 0.12 
+ 400n 0.12 400.1n 0.1 410n 0.1 410.1n 0.08 420n 0.08 420.1n 0.06 430n 0.06 430.1n 0.04 440n 0.04 440.1n 0.02 
+ 450n 0.02 450.1n 0)
RIN vin_s vin 50
VHI hi 0 {vdd}
VWC5 wc5 0 pwl(0 {vdd} 480n {vdd} 480.05n 0 520n 0 520.05n {vdd})
VSMPT smpt 0 pwl(0 {vdd} 470n {vdd} 470.05n 0 520n 0 520.05n {vdd})
VWC6 wc6 0 pwl(0 0 480n 0 480.05n {vdd} 520n {vdd} 520.05n 0)
VWC8 wc8 0 pwl(0 0 480n 0 480.05n {vdd} 520n {vdd} 520.05n 0)
.include $ROOT/spice/sar_core.spice
XCORE vip vin vrefp vrefn vcm smpt hi 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ wc5 wc6 wc6 wc8 hi 0 0 0
+ cmp 0 0 0 0 0 vdd 0 sar_core
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(xcore.bshp0) v(xcore.bshp1) v(xcore.bshp2) v(xcore.tshp) v(xcore.tmp) v(xcore.tmn)
tran 10p 680n
let vc1 = v(xcore.bshp0) - v(xcore.tshp)
let vc2 = v(xcore.bshp1) - v(xcore.tshp)
let vc3 = v(xcore.bshp2) - v(xcore.tshp)
let tau1 = vector(45)
let tau2 = vector(45)
let tau3 = vector(45)
let tauv = vector(45)
let k = 0
while k < 45
 let ts = (k + 1)*10e-9
 let ta = ts - 0.3e-9
 let tb = ts + 9.7e-9
 let mv = 10 + 20*k
* each measure is removed first, so one that fails stops the run instead of keeping a stale value
 unlet a b t10 t90
 meas tran a find vc1 at=$&ta
 meas tran b find vc1 at=$&tb
 let l10 = a + 0.1*(b - a)
 let l90 = a + 0.9*(b - a)
 meas tran t10 when vc1=$&l10 cross=1 from=$&ts
 meas tran t90 when vc1=$&l90 cross=1 from=$&ts
 let tau1[k] = (t90 - t10)/ln(9)*1e9
 unlet a b t10 t90
 meas tran a find vc2 at=$&ta
 meas tran b find vc2 at=$&tb
 let l10 = a + 0.1*(b - a)
 let l90 = a + 0.9*(b - a)
 meas tran t10 when vc2=$&l10 cross=1 from=$&ts
 meas tran t90 when vc2=$&l90 cross=1 from=$&ts
 let tau2[k] = (t90 - t10)/ln(9)*1e9
 unlet a b t10 t90
 meas tran a find vc3 at=$&ta
 meas tran b find vc3 at=$&tb
 let l10 = a + 0.1*(b - a)
 let l90 = a + 0.9*(b - a)
 meas tran t10 when vc3=$&l10 cross=1 from=$&ts
 meas tran t90 when vc3=$&l90 cross=1 from=$&ts
 let tau3[k] = (t90 - t10)/ln(9)*1e9
 let x = tau1[k]
 if tau2[k] > x
  let x = tau2[k]
 end
 if tau3[k] > x
  let x = tau3[k]
 end
 let tauv[k] = x
 echo "tau_{$&mv}mv_ns = $&x"
 let k = k + 1
end
let t1max = vecmax(tau1)
let t2max = vecmax(tau2)
let t3max = vecmax(tau3)
echo "tau_ca1_max_ns = $&t1max"
echo "tau_ca2_max_ns = $&t2max"
echo "tau_ca3_max_ns = $&t3max"
let taumax = vecmax(tauv)
let taumin = vecmin(tau1)
if vecmin(tau2) < taumin
 let taumin = vecmin(tau2)
end
if vecmin(tau3) < taumin
 let taumin = vecmin(tau3)
end
let spread = taumax - taumin
echo "tau_max_ns = $&taumax"
echo "tau_min_ns = $&taumin"
echo "tau_spread_ns = $&spread"
meas tran rp find v(xcore.tmp) at=675.6n
meas tran rn find v(xcore.tmn) at=675.6n
meas tran wp find v(xcore.tmp) at=519n
meas tran wn find v(xcore.tmn) at=519n
let lsb = 1.8/1024
let res = abs(rp - rn)/lsb
let dcm = 1000*abs((rp + rn)/2 - 0.45)
let wres = abs(wp - wn)/lsb
echo "main_worst_code_lsb = $&wres"
echo "main_residue_lsb = $&res"
echo "main_cm_from_vcm_mv = $&dcm"
.endc
.end
