hazeldcasar cdac: weight of every switched capacitor of the extracted array
* One at a time, every 20 ns, a bottom plate steps from VREFN to VREFP (C8 to VCM) with a 1 ns edge
* while the others are held, each bottom fed through 200 ohm. A capacitor's weight is its top plate's
* step over its bottom plate's step, read 2 ns before and 18 ns after the edge.
* The per-unit weight of a plate is the sum of its switched weights over their units, so a parasitic
* common to the whole plate cancels. Errors are referred to the input at 64 LSB per S/H unit, 2 LSB per
* Main unit and 1 LSB for the half step of C8.
* The top plates float on 1e14 ohm shunts. With reltol 1e-6 the bare schematic reads 0.0001 LSB, far
* finer than the 0.25 LSB row.
* A second run repeats the steps with each top plate driven through 200 ohm and stepped with its bottoms,
* so a net's own units carry no charge. The charge that its source then delivers over the step is the
* net's wire capacitance (to VSS, the other nets and the other plates), printed in fF.
* The Main capacitors also reach the S/H plate of their side. In the first run each Main bottom's step
* is read on that plate too. A third run drives the Main plates alone through 200 ohm and steps each
* once (500 ns and 520 ns, no bottom moving), the S/H plates floating: the Main plate's weight on the
* S/H plate. A Main bottom's own cross weight, with its plate held, is its weight on the S/H plate less
* the plate's weight times the bottom's weight on its plate. All weights in V/V.

VSS vss 0 0

* S/H bottoms Ca1 Ca2 Ca3 Ca4 C1 C2 C3 C4, P side first
VB0 s0 0 pwl(0 {vrefn} 20n {vrefn} 21n {vrefp})
VB1 s1 0 pwl(0 {vrefn} 40n {vrefn} 41n {vrefp})
VB2 s2 0 pwl(0 {vrefn} 60n {vrefn} 61n {vrefp})
VB3 s3 0 pwl(0 {vrefn} 80n {vrefn} 81n {vrefp})
VB4 s4 0 pwl(0 {vrefn} 100n {vrefn} 101n {vrefp})
VB5 s5 0 pwl(0 {vrefn} 120n {vrefn} 121n {vrefp})
VB6 s6 0 pwl(0 {vrefn} 140n {vrefn} 141n {vrefp})
VB7 s7 0 pwl(0 {vrefn} 160n {vrefn} 161n {vrefp})
VB8 s8 0 pwl(0 {vrefn} 180n {vrefn} 181n {vrefp})
VB9 s9 0 pwl(0 {vrefn} 200n {vrefn} 201n {vrefp})
VB10 s10 0 pwl(0 {vrefn} 220n {vrefn} 221n {vrefp})
VB11 s11 0 pwl(0 {vrefn} 240n {vrefn} 241n {vrefp})
VB12 s12 0 pwl(0 {vrefn} 260n {vrefn} 261n {vrefp})
VB13 s13 0 pwl(0 {vrefn} 280n {vrefn} 281n {vrefp})
VB14 s14 0 pwl(0 {vrefn} 300n {vrefn} 301n {vrefp})
VB15 s15 0 pwl(0 {vrefn} 320n {vrefn} 321n {vrefp})

* Main bottoms C5 C6 C7 C8, P side first
VB16 s16 0 pwl(0 {vrefn} 340n {vrefn} 341n {vrefp})
VB17 s17 0 pwl(0 {vrefn} 360n {vrefn} 361n {vrefp})
VB18 s18 0 pwl(0 {vrefn} 380n {vrefn} 381n {vrefp})
VB19 s19 0 pwl(0 {vrefn} 400n {vrefn} 401n {vcm})
VB20 s20 0 pwl(0 {vrefn} 420n {vrefn} 421n {vrefp})
VB21 s21 0 pwl(0 {vrefn} 440n {vrefn} 441n {vrefp})
VB22 s22 0 pwl(0 {vrefn} 460n {vrefn} 461n {vrefp})
VB23 s23 0 pwl(0 {vrefn} 480n {vrefn} 481n {vcm})

* source impedance
R0 s0 bshp0 200
R1 s1 bshp1 200
R2 s2 bshp2 200
R3 s3 bshp3 200
R4 s4 bshp4 200
R5 s5 bshp5 200
R6 s6 bshp6 200
R7 s7 bshp7 200
R8 s8 bshn0 200
R9 s9 bshn1 200
R10 s10 bshn2 200
R11 s11 bshn3 200
R12 s12 bshn4 200
R13 s13 bshn5 200
R14 s14 bshn6 200
R15 s15 bshn7 200
R16 s16 bmp0 200
R17 s17 bmp1 200
R18 s18 bmp2 200
R19 s19 bmp3 200
R20 s20 bmn0 200
R21 s21 bmn1 200
R22 s22 bmn2 200
R23 s23 bmn3 200

* top plates, left floating in the first run (1e15 ohm) and driven in the second (200 ohm)
.param dv = {vrefp - vrefn}
.param dh = {vcm - vrefn}
VTSP ts_p 0 pwl(0 0 20n 0 21n {dv} 40n {dv} 41n {2*dv} 60n {2*dv} 61n {3*dv} 80n {3*dv} 81n {4*dv}
+ 100n {4*dv} 101n {5*dv} 120n {5*dv} 121n {6*dv} 140n {6*dv} 141n {7*dv} 160n {7*dv} 161n {8*dv})
VTSN ts_n 0 pwl(0 0 180n 0 181n {dv} 200n {dv} 201n {2*dv} 220n {2*dv} 221n {3*dv} 240n {3*dv} 241n {4*dv}
+ 260n {4*dv} 261n {5*dv} 280n {5*dv} 281n {6*dv} 300n {6*dv} 301n {7*dv} 320n {7*dv} 321n {8*dv})
VTMP tm_p 0 pwl(0 0 340n 0 341n {dv} 360n {dv} 361n {2*dv} 380n {2*dv} 381n {3*dv} 400n {3*dv} 401n {3*dv+dh}
+ 500n {3*dv+dh} 501n {4*dv+dh})
VTMN tm_n 0 pwl(0 0 420n 0 421n {dv} 440n {dv} 441n {2*dv} 460n {2*dv} 461n {3*dv} 480n {3*dv} 481n {3*dv+dh}
+ 520n {3*dv+dh} 521n {4*dv+dh})
RTSP ts_p tshp 1e15
RTSN ts_n tshn 1e15
RTMP tm_p tmp 1e15
RTMN tm_n tmn 1e15

XDUT tshp tshn tmp tmn bshp0 bshp1 bshp2 bshp3 bshp4 bshp5 bshp6 bshp7
+ bshn0 bshn1 bshn2 bshn3 bshn4 bshn5 bshn6 bshn7 bmp0 bmp1 bmp2 bmp3 bmn0 bmn1 bmn2 bmn3 vss sar_cdac

* Gear integration, because the trapezoidal rule stalled at a source corner on one extracted array
* (ss, 280 ns, the wire run).
.option rshunt=1e14 method=gear
.control
set num_threads=1
save v(tshp) v(tshn) v(tmp) v(tmn) v(bshp0) v(bshp1) v(bshp2) v(bshp3) v(bshp4) v(bshp5) v(bshp6)
+ v(bshp7) v(bshn0) v(bshn1) v(bshn2) v(bshn3) v(bshn4) v(bshn5) v(bshn6) v(bshn7) v(bmp0) v(bmp1)
+ v(bmp2) v(bmp3) v(bmn0) v(bmn1) v(bmn2) v(bmn3)
tran 0.1n 500n
set weights = $curplot

* WEIGHTS
let w = vector(24)
let wsh = vector(8)
let k = 0
let m = 0
let t = 20n
foreach bottom bshp0 bshp1 bshp2 bshp3 bshp4 bshp5 bshp6 bshp7 bshn0 bshn1 bshn2 bshn3 bshn4 bshn5 bshn6 bshn7 bmp0 bmp1 bmp2 bmp3 bmn0 bmn1 bmn2 bmn3
  set top = tshp
  if k >= 8
    set top = tshn
  end
  if k >= 16
    set top = tmp
  end
  if k >= 20
    set top = tmn
  end
  let t1 = t - 2n
  let t2 = t + 18n
  meas tran top1 find v($top) at=$&t1
  meas tran top2 find v($top) at=$&t2
  meas tran bot1 find v($bottom) at=$&t1
  meas tran bot2 find v($bottom) at=$&t2
  let w[k] = (top2 - top1) / (bot2 - bot1)
  if k >= 16
    set sh = tshp
    if k >= 20
      set sh = tshn
    end
    meas tran sh1 find v($sh) at=$&t1
    meas tran sh2 find v($sh) at=$&t2
    let wsh[m] = (sh2 - sh1) / (bot2 - bot1)
    let m = m + 1
  end
  let k = k + 1
  let t = t + 20n
end

* ERRORS
* units per capacitor and input LSB per unit, in the order stepped
let n = vector(24)
let lsb = vector(24)
compose n values 4 2 1 1 4 2 1 1 4 2 1 1 4 2 1 1 4 2 1 1 4 2 1 1
compose lsb values 64 64 64 64 64 64 64 64 64 64 64 64 64 64 64 64 2 2 2 1 2 2 2 1
let unit_shp = mean(w[0,7]) * 8 / 16
let unit_shn = mean(w[8,15]) * 8 / 16
let unit_mp = mean(w[16,19]) * 4 / 8
let unit_mn = mean(w[20,23]) * 4 / 8
let unit = vector(24)
let j = 0
repeat 24
  let unit[j] = unit_shp
  if j >= 8
    let unit[j] = unit_shn
  end
  if j >= 16
    let unit[j] = unit_mp
  end
  if j >= 20
    let unit[j] = unit_mn
  end
  let j = j + 1
end
let err = (w / unit - n) * lsb
let j = 0
foreach name err_shp_ca1_lsb err_shp_ca2_lsb err_shp_ca3_lsb err_shp_ca4_lsb err_shp_c1_lsb err_shp_c2_lsb err_shp_c3_lsb err_shp_c4_lsb err_shn_ca1_lsb err_shn_ca2_lsb err_shn_ca3_lsb err_shn_ca4_lsb err_shn_c1_lsb err_shn_c2_lsb err_shn_c3_lsb err_shn_c4_lsb err_mp_c5_lsb err_mp_c6_lsb err_mp_c7_lsb err_mp_c8_lsb err_mn_c5_lsb err_mn_c6_lsb err_mn_c7_lsb err_mn_c8_lsb
  let e = err[j]
  echo "$name = $&e"
  let j = j + 1
end
let worst = vecmax(abs(err))
echo "weight_err_lsb = $&worst"

* WIRE CAPACITANCE
alter rtsp = 200
alter rtsn = 200
alter rtmp = 200
alter rtmn = 200
save i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7) i(vb8) i(vb9) i(vb10) i(vb11) i(vb12)
+ i(vb13) i(vb14) i(vb15) i(vb16) i(vb17) i(vb18) i(vb19) i(vb20) i(vb21) i(vb22) i(vb23) v(bshp0) v(bshp1)
+ v(bshp2) v(bshp3) v(bshp4) v(bshp5) v(bshp6) v(bshp7) v(bshn0) v(bshn1) v(bshn2) v(bshn3) v(bshn4)
+ v(bshn5) v(bshn6) v(bshn7) v(bmp0) v(bmp1) v(bmp2) v(bmp3) v(bmn0) v(bmn1) v(bmn2) v(bmn3)
tran 0.1n 500n
set names = ( shp0 shp1 shp2 shp3 shp4 shp5 shp6 shp7 shn0 shn1 shn2 shn3 shn4 shn5 shn6 shn7 mp0 mp1 mp2 mp3 mn0 mn1 mn2 mn3 )
let k = 0
let t = 20n
foreach bottom bshp0 bshp1 bshp2 bshp3 bshp4 bshp5 bshp6 bshp7 bshn0 bshn1 bshn2 bshn3 bshn4 bshn5 bshn6 bshn7 bmp0 bmp1 bmp2 bmp3 bmn0 bmn1 bmn2 bmn3
  let t1 = t - 2n
  let t2 = t + 18n
  let n1 = k + 1
  meas tran q integ i(vb$&k) from=$&t1 to=$&t2
  meas tran bot1 find v($bottom) at=$&t1
  meas tran bot2 find v($bottom) at=$&t2
  let c = -q / (bot2 - bot1) * 1e15
  echo "cbot_{$names[$&n1]}_ff = $&c"
  let k = k + 1
  let t = t + 20n
end

* CROSS WEIGHTS
alter rtsp = 1e15
alter rtsn = 1e15
save v(tshp) v(tshn) v(tmp) v(tmn)
tran 0.1n 540n
meas tran p1 find v(tshp) at=498n
meas tran p2 find v(tshp) at=518n
meas tran tp1 find v(tmp) at=498n
meas tran tp2 find v(tmp) at=518n
meas tran n1 find v(tshn) at=518n
meas tran n2 find v(tshn) at=538n
meas tran tn1 find v(tmn) at=518n
meas tran tn2 find v(tmn) at=538n
let wsh_tmp = (p2 - p1) / (tp2 - tp1)
let wsh_tmn = (n2 - n1) / (tn2 - tn1)
echo "wsh_tmp = $&wsh_tmp"
echo "wsh_tmn = $&wsh_tmn"
set plate_p = $&wsh_tmp
set plate_n = $&wsh_tmn
setplot $weights
let m = 0
foreach name mp_c5 mp_c6 mp_c7 mp_c8 mn_c5 mn_c6 mn_c7 mn_c8
  let own = w[m + 16]
  let plate = $plate_p
  if m >= 4
    let plate = $plate_n
  end
  let direct = wsh[m] - plate * own
  let total = wsh[m]
  echo "wtm_$name = $&own"
  echo "wsh_$name = $&direct"
  echo "wsh_float_$name = $&total"
  let m = m + 1
end
.endc
.end
