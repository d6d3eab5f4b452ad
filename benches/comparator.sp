hazeldcasar comparator: decision time, kickback, k = gm_B/gm_A at the fine steps, VDD energy
* sar_comp sits on the ADC's own top plates (sar_cdac, sar_topsw_sh, sar_topsw_m). Every bottom-plate
* group has its own source through 20 ohm, so the DAC's moves are replayed on the real groups. sar_comp
* has its own supply VDDC for the energy figure. CLKC is a logic level at 32 MHz with 100 ps edges
* through 100 ohm. The top plates are released at 4 ns and the bottoms moved at 6 ns.
* Plate voltages are read 0.1 ns before CLKC rises (1 LSB = 1.758 mV).
* The sample's own offset is measured first (the code-0 flip point); the decision time runs from the
* CLKC rise to the output's VDD/2 crossing at 0.5 LSB beyond that flip point, the worse of a
* 0 -> 1 and a 1 -> 0 decision. It includes the comparator's own delay of the reset switches (RSTD).
* Kickback is read in steady state, from 0.1 ns before the 2nd decision to 0.1 ns before the 3rd,
* because the 1st starts from the DC operating point with the floating tail node not yet at its level.
* The energy is sar_comp's VDD energy over one clock period, at trim code 0 and at full scale.
* k is -d(S/H plate difference)/d(Main plate difference) at the flip point, with the plates at VCM and
* with their common modes as at D6..D10. Those are replayed as half moves of both sides, which give the
* same common mode at zero difference. a_sh and a_m are the one-unit steps of Ca4 and C8 alone times 16
* and 256, comparator in reset, each on its own plate; each step also moves the other pair's plate (the
* cross part: a bottom's coupling onto it and the TM-TSH plate term). e is a Main step's whole move at
* the comparator's input against an S/H step's, (k a_m + x_m) / (a_sh + k x_sh) - 1, for the step each
* decision sets (C5..C8 at D6..D9) and the whole Main range at D10 and at VCM, with k at that decision;
* e_plain leaves the cross parts out (k a_m / a_sh - 1) and e_cross is the difference.
* A decision is one transient to 24 ns, read at 23.5 ns (8 ns after the CLKC rise).
* k is measured about the sample's own flip point (S/H inputs of flip +-9 mV); at D6..D10 each Main
* bisection starts from the last one's result (+-0.1 V, 10 steps) and falls back to the full window
* when the flip lies outside it.
* kcode (default 0) holds the trim while k and e are measured, so a sample's own trimmed code shows
* the trim's effect on the weight (signoff sim benches/comp.toml comparator --at kcode=18).
* The trim step and range are the offset moved by magnitude 1 and 15 of each sign, and by TRIMH.
.param vin=0 vm=0 dca4=0 dc5=0 dc6=0 dc7=0 dc8=0 dua=0 dum=0 dm5=0 dm6=0 dm7=0 t4=0 t3=0 t2=0 t1=0 t0=0
.param vin2=0 vin3=0 th=0
.param kcode=0

VDD VDD 0 {vdd}
VDDC VDDC 0 {vdd}
VCMS VCMS 0 {vcm}
RCMS VCMS VCM 10
VREFNS VREFNS 0 {vrefn}
RREFN VREFNS VREFN 10
VCLK CLKS 0 pulse(0 {vdd} 15.625n 100p 100p 15.525n 31.25n)
RCLK CLKS CLKC 100
VSMPT SMPTS 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
RSMPT SMPTS SMPT 100

XCDAC INP_SH INN_SH INP_M INN_M BSP0 BSP1 BSP2 BSP3 BSP4 BSP5 BSP6 BSP7 BSN0 BSN1 BSN2 BSN3 BSN4 BSN5 BSN6 BSN7
+ BMP0 BMP1 BMP2 BMP3 BMN0 BMN1 BMN2 BMN3 0 sar_cdac
XTSP INP_SH VCM SMPT VDD 0 sar_topsw_sh
XTSN INN_SH VCM SMPT VDD 0 sar_topsw_sh
XTMP INP_M VCM SMPT VDD 0 sar_topsw_m
XTMN INN_M VCM SMPT VDD 0 sar_topsw_m

* S/H bottoms step by +vin/2 on P and -vin/2 on N at 6 ns, then to vin2 at 35 ns and vin3 at 66 ns.
* Ca4 (group 3, one unit) of both sides also moves by dca4 (common mode only).
VBP BPS 0 pwl(0 {vcm} 6n {vcm} 6.1n {vcm + vin/2} 35n {vcm + vin/2} 35.1n {vcm + vin2/2} 66n {vcm + vin2/2} 66.1n {vcm + vin3/2})
VBN BNS 0 pwl(0 {vcm} 6n {vcm} 6.1n {vcm - vin/2} 35n {vcm - vin/2} 35.1n {vcm - vin2/2} 66n {vcm - vin2/2} 66.1n {vcm - vin3/2})
VBP3 BP3S 0 pwl(0 {vcm} 6n {vcm} 6.1n {vcm + vin/2 + dca4 + dua/2} 35n {vcm + vin/2 + dca4 + dua/2} 35.1n {vcm + vin2/2 + dca4 + dua/2} 66n {vcm + vin2/2 + dca4 + dua/2} 66.1n {vcm + vin3/2 + dca4 + dua/2})
VBN3 BN3S 0 pwl(0 {vcm} 6n {vcm} 6.1n {vcm - vin/2 + dca4 - dua/2} 35n {vcm - vin/2 + dca4 - dua/2} 35.1n {vcm - vin2/2 + dca4 - dua/2} 66n {vcm - vin2/2 + dca4 - dua/2} 66.1n {vcm - vin3/2 + dca4 - dua/2})
RBP0 BPS BSP0 20
RBP1 BPS BSP1 20
RBP2 BPS BSP2 20
RBP3 BP3S BSP3 20
RBP4 BPS BSP4 20
RBP5 BPS BSP5 20
RBP6 BPS BSP6 20
RBP7 BPS BSP7 20
RBN0 BNS BSN0 20
RBN1 BNS BSN1 20
RBN2 BNS BSN2 20
RBN3 BN3S BSN3 20
RBN4 BNS BSN4 20
RBN5 BNS BSN5 20
RBN6 BNS BSN6 20
RBN7 BNS BSN7 20
* Main bottoms step by +vm/2 on P and -vm/2 on N (all four groups), plus common-mode moves dc5..dc8
* of both sides' C5..C8. Each group alone also steps differentially: C5..C7 by +-dm5/2..+-dm7/2, C8
* (one unit) by +-dum/2; Ca4 by +-dua/2.
VMP0 BMP0S 0 pwl(0 {vcm} 6n {vcm} 6.1n {vcm + vm/2 + dc5 + dm5/2})
VMP1 BMP1S 0 pwl(0 {vcm} 6n {vcm} 6.1n {vcm + vm/2 + dc6 + dm6/2})
VMP2 BMP2S 0 pwl(0 {vcm} 6n {vcm} 6.1n {vcm + vm/2 + dc7 + dm7/2})
VMP3 BMP3S 0 pwl(0 {vcm} 6n {vcm} 6.1n {vcm + vm/2 + dc8 + dum/2})
VMN0 BMN0S 0 pwl(0 {vcm} 6n {vcm} 6.1n {vcm - vm/2 + dc5 - dm5/2})
VMN1 BMN1S 0 pwl(0 {vcm} 6n {vcm} 6.1n {vcm - vm/2 + dc6 - dm6/2})
VMN2 BMN2S 0 pwl(0 {vcm} 6n {vcm} 6.1n {vcm - vm/2 + dc7 - dm7/2})
VMN3 BMN3S 0 pwl(0 {vcm} 6n {vcm} 6.1n {vcm - vm/2 + dc8 - dum/2})
RMP0 BMP0S BMP0 10
RMP1 BMP1S BMP1 10
RMP2 BMP2S BMP2 10
RMP3 BMP3S BMP3 10
RMN0 BMN0S BMN0 10
RMN1 BMN1S BMN1 10
RMN2 BMN2S BMN2 10
RMN3 BMN3S BMN3 10

VT4 T4 0 {t4*vdd}
VT3 T3 0 {t3*vdd}
VT2 T2 0 {t2*vdd}
VT1 T1 0 {t1*vdd}
VT0 T0 0 {t0*vdd}
VTH TH 0 {th*vdd}
VKC KC 0 {kcode}
XDUT INP_SH INN_SH INP_M INN_M CLKC SMPT OUTP OUTN T4 T3 T2 T1 T0 TH VCM VREFN VDDC 0 sar_comp
* next stage: a logic input (a minimum inverter on each output)
XLPN OUTPB OUTP 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XLPP OUTPB OUTP VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XLNN OUTNB OUTN 0 0 sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XLNP OUTNB OUTN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(inp_sh) v(inn_sh) v(inp_m) v(inn_m) v(outp) v(outn) v(clkc) i(vddc) v(kc)
let kcv = 0
let lsb = 1.758e-3
let hv = 0
let vsup = 0
let vddv = 0
let b4 = 0
let b3 = 0
let b2 = 0
let b1 = 0
let b0 = 0
let x = 0
let dd = 0
let vneg = 0
let vpos = 0
let ash = 0
let vh = 0
let tdmax = 0
let td2 = 0
let td3 = 0
let to2 = -1
let to3 = -1
let nodec = 0
let kp = 0
let kd = 0
let kx = 0
let tcode = 0
let ex = 0
let e0 = 0
let et = 0
let lo = 0
let hi = 0
let vdlo = 0
let vdhi = 0
let j = 0
let vmf = 0
let s = 0
let s1 = 0
let s2 = 0
let m1 = 0
let m2 = 0
let k0 = 0
let kk = 0
let kerr = 0
let cm = 0
let dsh = 0
let dm = 0
let opm = 0
let onm = 0
let dec = 0
let ssh = 0
let vsh = 0
let ti = 0
let rp = 0
let rn = 0
let ash1 = 0
let am1 = 0
let ee = 0
let emax = 0
let epmax = 0
let ep = 0
let ec = 0
let own = 0
let crs = 0
let xsh1 = 0
let g = 0
let dsa = 0
let dma = 0
let vfl0 = 0
let cen = 0
let hw = 0
let nsv = 0
let nst = 0
let pass = 0
let ok = 0
let seen1 = 0
let seen0 = 0
let miss = 0
let vs = 0
compose tcodes values 0 1 17 15 31 0
compose tths values 0 0 0 0 0 1
compose tcen values 0 0 0 0.018 (-0.018) 0
compose thw values 0.04 0.005 0.005 0.012 0.012 0.005
compose tnst values 13 10 10 11 11 10
let tofs = vector(6)
compose gunits values 1 4 2 1 1
compose gvolts values 0.45 0.9 0.9 0.9 0.45
let wa = vector(5)
let wx = vector(5)
let wm = vector(6)
let xm = vector(6)
let mprev = vector(2)

* A_SH OF THIS BENCH
* a first run of 10 mV at the S/H bottoms
alterparam vin = 10m
reset
tran 50p 15.6n
meas tran vddv find v(vddc) at=5n
meas tran kcm find v(kc) at=5n
let kcv = kcm
meas tran p0 find v(inp_sh) at=5n
meas tran n0 find v(inn_sh) at=5n
meas tran p1 find v(inp_sh) at=15.5n
meas tran n1 find v(inn_sh) at=15.5n
let ash = ((p1 - n1) - (p0 - n0)) / 10m
let hv = vddv / 2
let vsup = vddv
destroy $curplot
alterparam vin = 0

* OFFSET, TRIM RANGE AND STEP
* the flip point (S/H plate difference) at codes 0, 1, 17, 15, 31 and at TRIMH alone; code 0 first,
* the others bisected about it (S/H bottoms, V); a window that misses the flip is searched again wide.
* The trim charge sits on the S/H plates, so a trimmed code's flip is read at the bottoms, through a_SH:
* the plate difference that the input alone gives.
let ti = 0
while ti lt 6
  let tcode = tcodes[ti]
  let b4 = floor(tcode / 16)
  let b3 = floor((tcode - 16 * b4) / 8)
  let b2 = floor((tcode - 16 * b4 - 8 * b3) / 4)
  let b1 = floor((tcode - 16 * b4 - 8 * b3 - 4 * b2) / 2)
  let b0 = tcode - 16 * b4 - 8 * b3 - 4 * b2 - 2 * b1
  let x = tths[ti]
  alterparam t4 = $&b4
  alterparam t3 = $&b3
  alterparam t2 = $&b2
  alterparam t1 = $&b1
  alterparam t0 = $&b0
  alterparam th = $&x
  let cen = vfl0 + tcen[ti]
  let hw = thw[ti]
  let nsv = tnst[ti]
  let pass = 0
  let ok = 0
  while ok lt 0.5
    if pass eq 0
      let lo = cen - hw
      let hi = cen + hw
      let nst = nsv
    else
      let lo = -0.06
      let hi = 0.06
      let nst = 14
    end
    let seen1 = 0
    let seen0 = 0
    let j = 0
    while j lt nst
      let vmf = (lo + hi) / 2
      alterparam vin = $&vmf
      reset
      tran 50p 24n
      meas tran dsh find v(inp_sh) at=15.5n
      meas tran dshn find v(inn_sh) at=15.5n
      meas tran opm find v(outp) at=23.5n
      meas tran onm find v(outn) at=23.5n
      let dec = opm gt onm
      if dec gt 0.5
        let lo = vmf
        let vdlo = dsh - dshn
        let seen1 = 1
      else
        let hi = vmf
        let vdhi = dsh - dshn
        let seen0 = 1
      end
      let j = j + 1
      destroy $curplot
    end
    let ok = seen1 * seen0
    if pass gt 0
      if ok lt 0.5
        let miss = 1
      end
      let ok = 1
    end
    let pass = pass + 1
  end
  if ti eq 0
    let vfl0 = (lo + hi) / 2
    let tofs[0] = (vdlo + vdhi) / 2 * 1e3
  else
    let tofs[ti] = tofs[0] + ash * ((lo + hi) / 2 - vfl0) * 1e3
  end
  let ti = ti + 1
end
let x = tofs[0]
echo offset_mv = $&x
let x = tofs[1] - tofs[0]
echo trim_step_pos_mv = $&x
let x = tofs[0] - tofs[2]
echo trim_step_neg_mv = $&x
let rp = tofs[3] - tofs[0]
echo trim_range_pos_mv = $&rp
let rn = tofs[0] - tofs[4]
echo trim_range_neg_mv = $&rn
let x = rp / 15
if rn gt rp
  let x = rn / 15
end
echo trim_step_mean_max_mv = $&x
let x = tofs[5] - tofs[0]
echo trim_half_step_mv = $&x
alterparam t4 = 0
alterparam t3 = 0
alterparam t2 = 0
alterparam t1 = 0
alterparam t0 = 0
alterparam th = 0
alterparam vin = 0

* DECISION TIME
* three decisions at 0.5 LSB about the sample's own flip point (-, +, -), the 2nd (0 -> OUTN) and
* the 3rd (-> OUTP) read
let vh = 0.5 * lsb / ash
let vneg = vfl0 - vh
let vpos = vfl0 + vh
alterparam vin = $&vneg
alterparam vin2 = $&vpos
alterparam vin3 = $&vneg
reset
tran 5p 95n
meas tran vp2 find v(inp_sh) at=46.775n
meas tran vn2 find v(inn_sh) at=46.775n
meas tran tc2 when v(clkc)=$&hv rise=1 td=40n
meas tran to2 when v(outn)=$&hv rise=1 td=40n
meas tran tc3 when v(clkc)=$&hv rise=1 td=70n
meas tran to3 when v(outp)=$&hv rise=1 td=70n
meas tran qc integ i(vddc) from=63n to=94.25n
let td2 = to2 - tc2
let td3 = to3 - tc3
let vsh = (vp2 - vn2) * 1e3
echo vsh_decision_mv = $&vsh
* a decision that never came leaves to2 or to3 at -1: no figure then
let nodec = (td2 lt 0) + (td3 lt 0)
if nodec gt 0.5
  echo comparator: no decision at 0.5 LSB within the clock phase
else
  let tdmax = td2
  if td3 gt tdmax
    let tdmax = td3
  end
  let tdmax = tdmax * 1e9
  echo decision_time_ns = $&tdmax
end
let e0 = -qc * vsup * 1e15
echo energy_decision_fj = $&e0
destroy $curplot
alterparam vin = 0
alterparam vin2 = 0
alterparam vin3 = 0
* ATTENUATIONS AND CROSS PARTS
* each step alone, comparator in reset, both plate differences read before and after it: Ca4 one
* unit 0.45 V differential (0.225 V a side; an S/H capacitor moves at most 0.45 V from VCM on one side),
* then C5, C6, C7 0.9 V and C8 0.45 V differential (their own moves). Per unit and in the plates' own
* scale: wa = 16 dTSH / dV of Ca4 (a_sh) and 256 / n dTM / dV of a Main step of n units (a_m on C8);
* wx = 16 dTM / dV of Ca4 and 256 / n dTSH / dV of a Main step: the cross part, each bottom's coupling
* onto the other pair's plate plus the TM-TSH plate term. Index 0 of wm and xm, and 5, is the whole
* Main range (C5 8, C6 4, C7 2, C8 1 LSB).
let g = 0
while g lt 5
  let x = gvolts[g] * (g eq 0)
  alterparam dua = $&x
  let x = gvolts[g] * (g eq 1)
  alterparam dm5 = $&x
  let x = gvolts[g] * (g eq 2)
  alterparam dm6 = $&x
  let x = gvolts[g] * (g eq 3)
  alterparam dm7 = $&x
  let x = gvolts[g] * (g eq 4)
  alterparam dum = $&x
  reset
  tran 50p 15.6n
  meas tran p0 find v(inp_sh) at=5.5n
  meas tran n0 find v(inn_sh) at=5.5n
  meas tran p1 find v(inp_sh) at=15.5n
  meas tran n1 find v(inn_sh) at=15.5n
  meas tran q0 find v(inp_m) at=5.5n
  meas tran r0 find v(inn_m) at=5.5n
  meas tran q1 find v(inp_m) at=15.5n
  meas tran r1 find v(inn_m) at=15.5n
  let dsa = (p1 - n1) - (p0 - n0)
  let dma = (q1 - r1) - (q0 - r0)
  if g eq 0
    let wa[0] = 16 * dsa / gvolts[0]
    let wx[0] = 16 * dma / gvolts[0]
  else
    let wa[g] = 256 / gunits[g] * dma / gvolts[g]
    let wx[g] = 256 / gunits[g] * dsa / gvolts[g]
  end
  destroy $curplot
  let g = g + 1
end
alterparam dua = 0
alterparam dm5 = 0
alterparam dm6 = 0
alterparam dm7 = 0
alterparam dum = 0
let ash1 = wa[0]
let xsh1 = wx[0]
let am1 = wa[4]
let g = 1
while g lt 5
  let wm[g] = wa[g]
  let xm[g] = wx[g]
  let g = g + 1
end
let wm[0] = (8 * wa[1] + 4 * wa[2] + 2 * wa[3] + wa[4]) / 15
let xm[0] = (8 * wx[1] + 4 * wx[2] + 2 * wx[3] + wx[4]) / 15
let wm[5] = wm[0]
let xm[5] = xm[0]
echo a_sh = $&ash1
echo a_m = $&am1
let x = wa[1]
echo a_m_c5 = $&x
let x = wa[2]
echo a_m_c6 = $&x
let x = wa[3]
echo a_m_c7 = $&x
echo x_sh = $&xsh1
let x = wx[1]
echo x_m_c5 = $&x
let x = wx[2]
echo x_m_c6 = $&x
let x = wx[3]
echo x_m_c7 = $&x
let x = wx[4]
echo x_m_c8 = $&x
* KICKBACK
* a steady-state cycle, plates 0.1 ns before the 2nd and the 3rd decision
* The 1st decision starts from the operating point and is not used. Input 1 LSB, held, with the trim
* at 0, at +15 (TRIM4 = 0) and at -15 (TRIM4 = 1).
alterparam vin = 1.9m
alterparam vin2 = 1.9m
alterparam vin3 = 1.9m
foreach tc 0 15 31
  let tcode = $tc
  let b4 = floor(tcode / 16)
  let b3 = floor((tcode - 16 * b4) / 8)
  let b2 = floor((tcode - 16 * b4 - 8 * b3) / 4)
  let b1 = floor((tcode - 16 * b4 - 8 * b3 - 4 * b2) / 2)
  let b0 = tcode - 16 * b4 - 8 * b3 - 4 * b2 - 2 * b1
  alterparam t4 = $&b4
  alterparam t3 = $&b3
  alterparam t2 = $&b2
  alterparam t1 = $&b1
  alterparam t0 = $&b0
  reset
  tran 20p 78.5n
  meas tran a0 find v(inp_sh) at=46.775n
  meas tran a1 find v(inp_sh) at=78.025n
  meas tran b0 find v(inn_sh) at=46.775n
  meas tran b1 find v(inn_sh) at=78.025n
  meas tran c0 find v(inp_m) at=46.775n
  meas tran c1 find v(inp_m) at=78.025n
  meas tran d0 find v(inn_m) at=46.775n
  meas tran d1 find v(inn_m) at=78.025n
  let mv = vector(4)
  let mv[0] = abs(a1 - a0)
  let mv[1] = abs(b1 - b0)
  let mv[2] = abs(c1 - c0)
  let mv[3] = abs(d1 - d0)
  let kx = maximum(mv) / lsb
  if kx gt kp
    let kp = kx
  end
  let md = vector(2)
  let md[0] = abs((a1 - b1) - (a0 - b0))
  let md[1] = abs((c1 - d1) - (c0 - d0))
  let kx = maximum(md) / lsb
  if kx gt kd
    let kd = kx
  end
  destroy $curplot
end
echo kickback_plate_lsb = $&kp
echo kickback_diff_lsb = $&kd
* ENERGY WITH THE TRIM AT FULL SCALE
* code 31 (TRIM4 = 1, magnitude 15), the decisions about the flip point as above
alterparam vin = $&vneg
alterparam vin2 = $&vpos
alterparam vin3 = $&vneg
reset
tran 20p 95n
meas tran qt integ i(vddc) from=63n to=94.25n
let et = -qt * vsup * 1e15
echo energy_decision_trim_fj = $&et
destroy $curplot
alterparam t4 = 0
alterparam t3 = 0
alterparam t2 = 0
alterparam t1 = 0
alterparam t0 = 0
alterparam vin2 = 0
alterparam vin3 = 0

* K = GM_B/GM_A
* the Main difference that nulls S/H inputs of the flip point +-9 mV; the trim held at kcode
let tcode = kcv
let b4 = floor(tcode / 16)
let b3 = floor((tcode - 16 * b4) / 8)
let b2 = floor((tcode - 16 * b4 - 8 * b3) / 4)
let b1 = floor((tcode - 16 * b4 - 8 * b3 - 4 * b2) / 2)
let b0 = tcode - 16 * b4 - 8 * b3 - 4 * b2 - 2 * b1
alterparam t4 = $&b4
alterparam t3 = $&b3
alterparam t2 = $&b2
alterparam t1 = $&b1
alterparam t0 = $&b0
echo k_trim_code = $&tcode
* cm = 0 puts the plates at VCM, cm = 1..5 as at D6..D10 (Ca4 -0.225 V, C5 -0.45 V, then C6 C7 +0.45 V, C8 +0.225 V)
let cm = 0
while cm lt 6
  let x = (cm gt 0) * -0.225
  alterparam dca4 = $&x
  let x = (cm gt 1) * -0.45
  alterparam dc5 = $&x
  let x = (cm gt 2) * 0.45
  alterparam dc6 = $&x
  let x = (cm gt 3) * 0.45
  alterparam dc7 = $&x
  let x = (cm gt 4) * 0.225
  alterparam dc8 = $&x
  let s = 0
  while s lt 2
    let vs = vfl0 + (1 - 2 * s) * 9m
    alterparam vin = $&vs
    let pass = 0
    let ok = 0
    while ok lt 0.5
      if (pass + (cm eq 0)) gt 0.5
        let lo = -0.6
        let hi = 0.6
        let nst = 14
      else
        let lo = mprev[s] - 0.1
        let hi = mprev[s] + 0.1
        let nst = 10
      end
      let seen1 = 0
      let seen0 = 0
      let j = 0
      while j lt nst
        let vmf = (lo + hi) / 2
        alterparam vm = $&vmf
        reset
        tran 50p 24n
        meas tran dsh find v(inp_sh) at=15.5n
        meas tran dshn find v(inn_sh) at=15.5n
        meas tran dm find v(inp_m) at=15.5n
        meas tran dmn find v(inn_m) at=15.5n
        meas tran opm find v(outp) at=23.5n
        meas tran onm find v(outn) at=23.5n
        let dec = opm gt onm
        let ssh = dsh - dshn
        if dec gt 0.5
          let lo = vmf
          let vdlo = dm - dmn
          let seen1 = 1
        else
          let hi = vmf
          let vdhi = dm - dmn
          let seen0 = 1
        end
        let j = j + 1
        destroy $curplot
      end
      let ok = seen1 * seen0
      if (pass + (cm eq 0)) gt 0.5
        if ok lt 0.5
          let miss = 1
        end
        let ok = 1
      end
      let pass = pass + 1
    end
    let mprev[s] = (lo + hi) / 2
    if s eq 0
      let s1 = ssh
      let m1 = (vdlo + vdhi) / 2
    else
      let s2 = ssh
      let m2 = (vdlo + vdhi) / 2
    end
    let s = s + 1
  end
  let kk = -(s1 - s2) / (m1 - m2)
  let own = wm[cm]
  let crs = xm[cm]
  let ep = (kk * own / ash1 - 1) * 100
  let ee = ((kk * own + crs) / (ash1 + kk * xsh1) - 1) * 100
  let ec = ee - ep
  if cm gt 0
    if abs(ee) gt emax
      let emax = abs(ee)
    end
    if abs(ep) gt epmax
      let epmax = abs(ep)
    end
  end
  if cm eq 0
    let k0 = kk
    echo k_vcm = $&kk
    echo e_vcm_pct = $&ee
    echo e_vcm_plain_pct = $&ep
  else
    let kx = abs(kk / k0 - 1) * 100
    if kx gt kerr
      let kerr = kx
    end
    let dd = cm + 5
    echo k_d$&dd = $&kk
    if cm eq 1
      echo e_d6_pct = $&ee
      echo e_d6_plain_pct = $&ep
      echo e_d6_cross_pct = $&ec
    end
    if cm eq 2
      echo e_d7_pct = $&ee
      echo e_d7_plain_pct = $&ep
      echo e_d7_cross_pct = $&ec
    end
    if cm eq 3
      echo e_d8_pct = $&ee
      echo e_d8_plain_pct = $&ep
      echo e_d8_cross_pct = $&ec
    end
    if cm eq 4
      echo e_d9_pct = $&ee
      echo e_d9_plain_pct = $&ep
      echo e_d9_cross_pct = $&ec
    end
    if cm eq 5
      echo e_d10_pct = $&ee
      echo e_d10_plain_pct = $&ep
      echo e_d10_cross_pct = $&ec
    end
  end
  let cm = cm + 1
end
echo k_err_max_pct = $&kerr
* a flip point outside every window leaves the row without its figure
if miss lt 0.5
  echo e_max_pct = $&emax
  echo e_max_plain_pct = $&epmax
else
  echo comparator: a flip point lies outside the searched window
end
.endc
.end
