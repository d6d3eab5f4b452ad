# hazeldcasar: design notes

Each design failure met while building the converter: symptom, cause, fix. Figures name their run.

## Top-plate switches: longer L leaks more in sg13_lv NMOS
- Symptom: the S/H top switch was first drawn with a long channel against leakage (the plan's "long-L
  NMOS"), yet a sweep of off-state current at ff_105c_1v26, Vgs = 0, gave 6-9 nA/um at L = 0.3-1 um
  against 1.1 nA/um at L = 0.13 um (ngspice dc sweep of one device, ff 105 C, 2026-12-24).
- Cause: the kit's sg13_lv NMOS has a strong reverse short-channel effect: its threshold at minimum L
  is higher than at moderate L, so the off current falls as L shrinks to 0.13 um.
- Fix: sar_topsw_sh uses W/L = 6u/0.13u; sar_topsw_m is sixteen of the same device so the Main plate's
  parasitic ratio tracks the S/H plate's (R2).

## Coarse/fine weight: the Main top plate lacked pair A's share of gate load
- Symptom: the weight error e = k a_M / a_SH - 1 was +5.4 % at tt_27c_1v20 from one-unit steps on the
  real plates (schematic, 2026-12-24), against |e| <= 1 % (R2).
- Cause: the S/H plate (16 Cu) carries comparator pair A's gate, the Main plate (256 Cu) pair B's once,
  where 16 times the S/H share is due, so a_SH fell further below 1 than a_M.
- Fix: gate dummies of pair A's device kind (PMOS 6u/0.27u, source, drain and body on VDD) load the
  Main plate in sar_topsw_m. Fifteen overshot to e = -1.6 % (a_SH 0.915, a_M 0.900); the count is set
  from the weight bench (see the README table for the present figure).

## Energy calculator
- Symptom: model/energy.py failed to import when loaded by file path in the tests (dataclass lookup).
  Cause: a module loaded with importlib must be in sys.modules before its dataclasses are built.
  Fix: the test loader registers the module before executing it.
- Symptom: a move whose charges cancel between the two sides left a tiny nonzero figure in the walk.
  Cause: float rounding of the unit-charge sums. Fix: a figure below 1e-12 Cu Vref^2 counts as zero.
- The conventional differential charge-redistribution average is 1363.3 Cu Vref^2 with 2 x 1024 Cu
  (the single-ended form gives 681.7); the test names which one it checks.
- The paper's equation 18 evaluates to 3127/512 = 6.107 (printed 6.10, truncated as the paper does).

## cosim boundary: vectors wider than 32 bits
- Symptom: a single 70-bit output vector lost its upper bits through ngspice's vlnggen shim.
- Cause: the shim reads a bit as (1 << i) in an int; Verilator also declares ports grouped by width.
- Fix: rtl/sar_ctrl_cosim.sv packs the outputs into three words of 17 to 32 bits (one width group, so
  their order holds) and one input vector; `make cosim` stops unless Verilator declared the ports in
  the order that spice/sar_ctrl_cosim.spice assumes.

## adc bench: no operating point through the d_cosim bridges
- Symptom: the first adc run at tt_27c_1v20 stopped after 7 minutes: gmin and source stepping failed,
  then "Transient solution failed" at t = 0 (`signoff sim signoff/hazeldcasar.toml adc --corner
  tt_27c_1v20`, 2026-12-24).
- Cause: the DC solution of the whole converter with the XSPICE bridges and the comparator's latches
  does not converge (the bridge outputs have no settled value before the first evaluation).
- Fix: the transient starts with `uic`, every node at 0 V as at power-up; RST_N is held low for the
  first 40 ns and the first conversion is discarded, so the eight judged conversions start from the
  converter's own state. 300 ns of the whole converter then take about 20 s.

## Comparator kickback on the S/H plates: codes compressed towards mid-scale
- Symptom: at tt_27c_1v20 the eight codes came out 511 1018 5 765 257 699 258 512 (err 3 LSB; same
  command, 2026-12-24). The plate voltages before each fine decision (a private rerun of the same deck
  with the plates saved) bracketed the effective k between 1.24 and 1.37, with pairs A and B equal.
- Cause: during a decision pair A's gate charge moves (tail turn-on, then DP/DN ramping to VDD), and
  on the 0.28 pF S/H plates that kickback cancels part of the input, while the 4.1 pF Main plates
  barely move: pair A looks weaker than pair B.
- First attempt: pair B and its tail scaled by 0.77. Codes 511 1021 2 767 256 702 256 512 (err 2):
  what was left was code-dependent. The common-mode kick (13-18 mV at tail turn-on) turns
  differential wherever the P and N bottoms sit behind drivers of unequal resistance (VREFP PMOS,
  VREFN NMOS, VCM gate); at codes 700 and 1021 nearly the same plate voltages gave opposite decisions.
- Fix: the reset switches let go about 1 ns after the tails turn on (a four-inverter delay chain), so
  the tail kick settles before any integration; long-L tails (0.5 um) integrate more slowly, so the
  DP/DN ramp kicks the plates less hard; pair B equal to pair A again (k = 1 by construction).
  All eight codes exact (err_lsb 0; same command, 2026-12-24, 8 min 41 s). VDD power rose from 6.0
  to 8.2 uW (the tails run into the reset switches for about 1 ns a decision).
- The comparator was then reworked for the held trim (a charge trim on the Main plates, a NAND SR
  latch behind equal loads, a larger latch) on fast tails and a common reset, and the compression
  came back (1021 -> 1019, 2 -> 4, err 2 LSB at tt, 2026-12-24). With the delayed reset and long-L
  tails put back on that comparator, all eight codes were exact at tt_27c_1v20 and ss_0c_1v14
  (adc bench through a private configuration naming the same cells, 2026-12-24).

## Reference energy above the charge walk
- Symptom: e_ref_pj 0.201 pJ at tt_27c_1v20 against 0.132 pJ from the charge walk (same run); the
  plan's own budget is 0.16 pJ.
- Cause: every parasitic on a bottom plate (driver and sampler junctions, the estimated wire loads)
  is charged through the full step, while the array's own charge is smaller because the top plate
  floats. One S/H driver of 4 units alone took 34.8 fC from VREFP for a 28.8 fC step into a grounded
  64 fF load (a private one-driver deck, tt, 2026-12-24); the shoot-through between a driver's
  switches was 2-4 fC a transition, a small share.
- Not fixed yet: the MSB step settles about a thousand times inside its 10 ns, so the drivers can be
  made narrower; the drawn array will replace the wire-load estimates. Listed in signoff/pending.

## settle bench: a hold-step "drift" that was the comparator's floating tail
- Symptom: at ss_0c_1v14 err_hold_mv was 1.20 mV, a slow fall of both S/H plates by about 1 mV over
  60 ns rather than an exponential tail (`signoff sim signoff/hazeldcasar.toml settle --corner
  ss_0c_1v14`, 2026-12-24).
- Cause: the bench held the comparator in reset. Pair A's tail (also its n-well) then floats and
  decays through the pair (0.347 to 0.293 V) once the hold step takes one plate near 24 mV; the gate
  capacitance carries that onto both plates. With the tail held by a source (a diagnosis run only)
  the plates stayed flat within 1 uV, and two evaluations 50 ns apart saw the same plate voltages
  within 0.02 mV, so the drift never reaches a decision.
- First attempt: clock the comparator and compare at the same clock phase; a 0.13-0.36 mV residue of
  the same tail effect remained. Fix: the bench holds the comparator evaluating and latched (a fixed
  load) after a first decision. err_hold_mv 0.0083 mV at ss (same command, 2m22s).

## Sampler: the tracking time constant peaked mid-rail (R4)
- Symptom: tau(v) through the TG and the top switch reached 2.44 ns with a 2.17 ns spread at
  ss_0c_1v14 (benches/sampler.sp with 20 mV stairs on Ca1, Ca2 and Ca3, 2026-12-24); an earlier
  bench with 0.2 V stairs on Ca1 alone had read 1.38 ns and 1.0 ns, too low.
- Cause: at 0 C and 1.14 V body effect leaves both halves of the TG weak near 0.58 V (25 uS per
  1u/1u gate against 1.3 mS at 0 V); the 1-Cu caps were slower than Ca1 because their wire load does
  not scale with the cap.
- Second attempt: TG widths set by each cap's whole load (cap, wire, driver), P/N 1.5: Ca1 11.5u/17u,
  Ca2 5.6u/8.4u, 1-Cu caps 2.9u/4.4u. ss: tau 0.25-0.43 ns, spread 0.182 ns; tt spread 0.037 ns; ff
  0.014 ns (sampler bench, 2026-12-24). But its junctions (about 5.4 fF per Cu on every S/H bottom
  plate, charged through each step) and its charge at SMP's fall took the reference energy at
  tt_27c_1v20 from 0.201 to 0.259 pJ (VCM 0.007 to 0.044 pJ; adc bench, 2026-12-24), over the
  0.25 pJ row.
- Third attempt (kept): the same TGs at half width. ss: tau 0.25-0.70 ns, spread 0.45 ns (sampler
  bench through a private configuration, 2026-12-24); reference energy 0.237 pJ at tt. R4's tau
  holds, its spread does not: listed in signoff/pending. A bootstrapped switch (constant gate drive,
  a narrow NMOS) is the way to both and is the planned later sampler.

## Top switch leakage at ff 105 C (R7, R12)
- Symptom: settle's err_hold_mv read 1.69 mV at ff_105c_1v26 and the adc codes at ff leaned one LSB
  towards mid-scale at full scale (2026-12-24).
- Cause: the 6u/0.13u S/H top switch leaks about 5 nA at ff 105 C with the low plate near 47 mV
  (Vgs about 0, Vds about 0.4 V); pair A's gate adds about 0.8 nA while it evaluates.
- Fix: the switch is two stacked 0.5u/0.13u NMOS (the stack effect holds the middle node up, so the
  plate-side device sees a negative Vgs); the Main switch is sixteen of the same stack, so the plates'
  parasitic ratios still scale 16:1 (R2). Off-state leakage at ff 105 C, 1.26 V: 0.10 nA with the plate at
  45 mV and 0.32 nA at 0 V, against 5.3 and 17 nA. Tracking tau is about 10 ns at ss 0 C and does not
  depend on the input, because the switch's source sits at VCM. A PMOS switch was rejected: 1u/0.13u
  from VCM passes 2.2 nA at 10 mV (about 4.6 MOhm at ss 0 C).
- Recorded attempts on the leakage bench (held plate over one conversion at ff 105 C, 1.26 V, full scale
  / 10% over range): single 6u switch 6.45 / 15.88 mV; two stacked 0.5u 0.420 / 0.680 mV (0.324 / 0.581 at
  1.14 V); three stacked 0.237 / 0.443 mV (not kept, about 53 kOhm at ss); two stacked with the final
  drivers 0.393 / 0.654 mV (`signoff sim signoff/hazeldcasar.toml leakage --corner ff_105c_1v26 --at
  vdd=1.26`, 2026-12-25). The high plate (0.85 V, where the switch hardly leaks) also moves by about
  0.24 mV, so the rest is pair A's gate current and the clocked comparator load. Open (signoff/pending).

## Break-before-make at every hand-over (R18)
- Symptom: at the hold step VCM delivered 77 fC a conversion on average (184 fC at code 1021) and took
  back 153 fC at the return to track; the P-side sampler TG still conducted into the 50 ohm input
  while the VCM driver turned on.
- Cause: SMP fell and every S/H bottom went to VCM on the same clock edge, and each driver's switches
  shared one gate edge.
- Fix: SMPT and SMP both fall at the rise of cycle 4 and a long-L two-inverter delay in sar_sampler
  opens the TGs 1.9 to 2.3 ns after the top switches (ss and ff); the VCM drivers engage half a cycle
  later. Every driver buffer pulls its switch off through a short device and on through a long one
  (about 0.7 ns more on the on-edge), and sar_mdrv and sar_mdrv8 give each switch its own buffer. Mean
  charge a conversion at tt: VCM from 75.9 to -0.75 fC, VREFP 225.3 to 226.4 fC; e_ref_pj 0.2369 to
  0.2034 pJ on the schematic (charges.txt of `signoff sim signoff/hazeldcasar.toml adc --corner
  tt_27c_1v20`, before and after, 2026-12-25).
- Symptom met on the way: a first version with a delay chain and a NAND on every enable doubled the
  drivers' devices and the adc run passed its 20-minute limit. Fix: skewed buffers with the first
  cut's device count, and the hold hand-over moved into the logic.

## End of conversion: bottoms floating while the plates returned to track (R19)
- Symptom: at ss_0c_1v14 a top plate rose to 1.193 V, 53 mV above VDD, at the return to track after a
  full-scale conversion (`signoff sim signoff/hazeldcasar.toml overrange --corner ss_0c_1v14`,
  2026-12-25, first-cut logic).
- Cause: the S/H drivers let go at the rise of cycle 15 and the samplers and top switches reconnected
  together at its fall, so the floating bottoms were pulled to the input with the top plates open.
- Fix: SMPT rises at the rise of 15 with the bottoms still driven, the S/H drivers let go at the fall of
  15 and SMP rises at the rise of cycle 0. The logic bench's expected sequence changed with it.
- Symptom met on the way: the logic bench failed 2472 checks with SMP stuck low in cycle 0; the new
  rise-edge flop's condition `cyc >= 4` never released at the rise of 0. Fix: bounded to cycles 4..14.

## Narrower S/H drivers moved full-scale codes (open)
- Symptom: drivers at 0.25u per Cu (from 0.375u) gave e_ref_pj 0.1973 pJ at tt but codes 1021 -> 1020
  and 2 -> 3 (adc bench, 2026-12-25). Again with every bottom switch at 0.15u per Cu and shared drains
  (S/H and Main drivers): bottom_par.par_ratio 0.199 / 0.181 / 0.226 at tt / ss / ff and settle
  0.038 mV at ss, but the adc bench at tt read 1021 -> 1020, 2 -> 3 and 255 -> 256, 0.16612 pJ
  (`signoff sim signoff/hazeldcasar.toml adc --corner tt_27c_1v20`, 2026-12-26 04:48 to 05:14).
- Cause, not found: every moved code moves toward mid-scale, as a gain loss of about 0.2 to 0.4%
  would; a bottom that has not reached VCM by the first decision leaves an error in proportion to
  VIN - VCM, which the settle bench's steps do not start from. Not kept; pending bottom_parasitic.

## Comparator trim: the held step drifted with temperature and supply (S2)
- Symptom: with the trim as MOS capacitors on the integration nodes, a code found at 27 C and 1.2 V
  moved the offset by 19% less at ss_0c_1v14 and 20% more at ff_105c_1v26 than at the trim point
  (trim bench, held code, 2026-12-24), while the input pairs' threshold offset stays put.
- Cause: a capacitor on DP/DN moves the offset by (dC/C)(Id/gm) of the input pair, and Id/gm is set by
  the tail's headroom, which moves with temperature and supply.
- Fix: the trim is a charge step on a Main top plate: m unit MIM capacitors whose bottoms fall from
  VDD to VSS as CLKC rises, a ratio of MIM capacitors times VDD (about 1.08 mV a step at typical,
  +-5% over the supply range). Worst offset after the held code: 0.56 / 0.69 / 1.18 mV at tt / ss /
  ff over 8 samples each (run A of the README): the row (1.2 mV) holds, the plan's 0.8 mV does not
  at ff (signoff/pending).

## Comparator: decision memory through the SR latch load
- Symptom: the offset depended on the previous decision by about +-0.17 mV (trim bench, tt,
  2026-12-24).
- Cause: a NOR SR latch on OA/OB loads the two latch outputs unequally, by what the SR latch holds.
- Fix: one inverter per latch output drives a NAND SR latch, so OA and OB see the same load in any
  state.

## Comparator decision time over the plan's budget (open)
- Symptom: 5.3 ns at tt and 7.0 ns at ss_0c_1v14 from CLKC to a decision at 0.5 LSB, against 5 ns at
  ss (benches/comparator.sp, 2026-12-25).
- Cause: the kickback fix above: about 1 ns of delayed reset release and a slower integration on
  long-L tails.
- Open: the CLK high phase (15.6 ns) holds it and every code converts; a shorter delay chain, or a
  tail that starts slow and then strengthens, comes with the corners work. Listed in signoff/pending.

## Comparator: latch mismatch drifting the offset at ff
- Symptom: after the charge trim, the held offset still moved most at ff_105c_1v26 (trim bench,
  2026-12-25).
- Cause: latch mismatch reaches the input through a pre-gain of only about 3, which falls by about
  25% at 105 C; with short-L latch NMOS (0.13-0.3 um) or long-L latch PMOS (>= 0.4 um) the NMOS pair
  decided.
- Fix: latch PMOS 8u/0.2u, NMOS 3u/0.75u. Recorded attempts on the offset row: fast tails and 15
  Main-plate dummies: 0.456 / 0.756 / 0.958 mV at tt / ss / ff; long tails, delayed reset and 17
  dummies: 0.435 / 0.711 / 0.845 mV; 16 dummies (kept, for the weight error): 0.564 / 0.694 /
  1.180 mV. The rest at ff is offset drift that scales with Id/gm (pair beta mismatch, latch
  mismatch); larger devices or a bias holding gm/Id are the ways left (signoff/pending offset_budget).
- The comparator's noise estimate has to be redone for these latch and tail changes (model, later).

## Drawn array: uneven coupling of each unit's bottom plate to its own top plate
- Symptom: the first drawing of sar_cdac read weight errors up to +-0.97 LSB on the extracted array
  (`signoff sim signoff/sar_cdac.toml cdac --corner tt_27c_1v20`, 2026-12-25).
- Cause: TopMetal1 links between S/H units crossed both units' 0.6 um bottom-plate margins, and the end
  units of a row have one link where inner units have two (0.30 against 0.44 fF of coupling).
- Fix: the S/H top plates are joined on TopMetal2, each unit through its own TopVia2, with the strap
  carried past the end units as far as it runs over a neighbour. Stubs of equal length and like places
  paired, then Ca1 and C1 on the diagonals: 0.028 / 0.026 / 0.031 LSB at tt / ss / ff.

## Drawn array: bottom-plate wiring raised the reference energy over its row
- Symptom: e_ref_pj 0.296 pJ at tt_27c_1v20 on the first extracted array, against 0.237 pJ on the
  schematic with estimated wire loads (`signoff sim signoff/hazeldcasar.toml adc --corner tt_27c_1v20`,
  2026-12-25, 12.5 min), over the 0.25 pJ row.
- Cause: 12 to 36 fF of wiring on each S/H bottom net (172 fF a side) against the 6 to 9 fF estimated,
  mostly Metal2 exits running side by side under the CC rows; each parasitic is charged through the
  full step from VREFP.
- Fix: one track a net in each channel, jumpers 2 um apart, exits on Metal4 along their own channels,
  Metal2 and Metal4 tracks in turn: 106 fF a side (C5 to C8 from 85 to 57 fF), weight error 0.084 LSB at
  tt. e_ref_pj 0.267 pJ at tt with the first-cut drivers (same command, 2026-12-25, 12.2 min).
- Not fixed by the drawing alone: the rest comes from the drivers (see below).

## Drawn array: LVS shorts and off-grid tracks while rerouting
- Symptom: LVS merged BSHP1 with BSHP2 and BSHP3, and the kit's deck flagged off-grid Metal2 to Metal5.
- Cause: rows 7 and 8 share a channel and their stubs in one column overlapped on Metal5; a track
  pitch of 4.0/(n+1) um is not on the 5 nm grid.
- Fix: up and down stubs sit at different offsets in the column; the pitch is rounded to 0.01 um.

## Drawn array: the planted 3.0 um unit was caught for the wrong reason
- Symptom: LVS caught the smaller unit as an extra net, not as a wrong size.
- Cause: the 3.0 um unit, drawn from the same corner, lost its stub connection.
- Fix: the unit is centred on its place, so LVS reports the area (10.24 against 9 um2).

## Comparator trim from the references (R14, R17)
- Symptom: the held trim step moved 5% over 1.14 to 1.26 V (a VDD step) and, being one-sided, moved
  pair B's common mode and so k.
- Fix: the trim capacitors switch once a conversion, about 1.3 ns after SMPT falls, between VCM and
  VREFN, down on one Main plate and up on the other, through break-before-make drivers. With an offset
  of -+11.96 mV imposed at 1.2 V, the held codes 11 and 27 leave +-0.089 mV at 1.2 V, +-0.096 at 1.14 V
  and +-0.082 at 1.26 V; the Main plates' common mode stays within 1 uV at code 15 (`signoff sim
  signoff/hazeldcasar.toml trim --corner tt_27c_1v20 --samples 0 --at vdd=V --at vmo=X`, 2026-12-25).
- Side effect: the larger trim units (1.85 um, 5.43 fF) add about 20 fF to each Main plate, which lowers
  a_M by about 0.45%.
- Symptom met on the way: an imposed offset read 0 mV, because a static Main bottom-plate difference is
  sampled away. Fix: the bench steps it after SMPT falls.

## Comparator offset at ff after the reference trim
- Symptom: offset after the held trim 1.269 mV at ff_105c_1v26 sample 2 (bracket 0.0088 mV), over the
  1.2 mV row (`signoff sim signoff/hazeldcasar.toml trim --corner ff_105c_1v26 -j 2`, 2026-12-25).
- Cause: the code-0 offset drifts by up to +0.84 mV from 27 C, 1.2 V to ff, on top of a trim residue of
  up to half a step. The old VDD step grew 5% at 1.26 V and cancelled part of that drift by chance,
  which is how the first cut read 1.18 mV.
- Attempts against that drift (comparator alone in private decks, ff, 27 C 1.2 V to 105 C 1.26 V):
  the drift per sigma of each mismatch term is 0.23 mV for the latch NMOS threshold, 0.15 mV for the
  latch PMOS threshold, 0.15 mV for the input-pair length spread and 0.11 mV for the latch PMOS length
  spread; the input pairs' threshold mismatch does not drift. Input pairs 9u/0.18u, tails at L = 1 um
  and integration capacitors x2 each left the seed drift where it was. Latch NMOS 6u/1.5u cut its term
  to 0.06 mV, but the worst sample still read 1.236 mV at ff (`signoff sim signoff/hazeldcasar.toml
  trim --corner ff_105c_1v26 -j 2`, 2026-12-25) and the decision at ss grew to 9.34 ns; not merged.
  The pre-gain of about 4 (3.3 hot) is what leaves each term large: the next step is a latch that
  engages later, for example an NMOS second stage driven by DP and DN.

## Comparator noise over its budget (R15, open)
- Symptom: the .noise estimate at the frozen instant of integration is 0.87 / 1.11 mV at the plates at
  tt / ff_105c_1v26 (`signoff sim benches/comp.toml comp_noise --corner tt_27c_1v20,ff_105c_1v26`,
  2026-12-25) against 0.25 mV at the input.
- Cause: the integration window ends about 0.5 to 0.8 ns after the reset switches let go, when the latch
  PMOS start to conduct near DP = 0.2 V, so little noise is averaged and the gain before the latch is
  small.
- Attempts, none merged: integration capacitors and tails x4 (0.70 / 0.93 mV), integration capacitors
  x2 (0.66 / 0.85 mV at the plates), latch NMOS 6u/1.5u (0.68 / 0.85 mV). A later-engaging latch is the
  next step.

## Full-scale code at ss: memory of the previous sample in the top switch
- Symptom: at ss_0c_1v14 the input at code 2 converted to 5 (err_lsb 3, at the static_all limit) while
  tt and ff were exact (`.ci/run` on a clean clone at f85cee9, 2026-12-25). A rerun of the adc deck with
  the inputs reordered (511 2 1021 2 767 1021 2 512) and the plates saved read 2 after 511 but 1018 for
  1021 after 2 and 5 for 2 after 1021 (`signoff sim signoff/hazeldcasar.toml adc --corner ss_0c_1v14` on
  a scratch copy, 2026-12-25 08:10): the error follows the previous sample.
- Cause: at the start of track the samplers throw each S/H bottom from VCM to the new input and the top
  plate follows to about 1.09 V. The stacked NMOS top switch has its gate only VDD - VCM = 0.69 V above
  its source, so it slews such a plate down at about 7 mV/ns and left it 4.6 mV above VCM at the
  sampling instant. A plate thrown below VCM settled in a few ns.
- Fix: a 0.5u/0.13u PMOS from the plate to VCM in sar_topsw_sh (gate on the inverted SMPT), and sixteen
  in sar_topsw_m so the Main plate keeps tracking. The same reordered run then read every code exactly,
  with at most 0.014 mV left on a plate at the sampling instant and the plates within 0.022 to 0.966 V.
  The leakage bench at ff_105c_1v26, 1.26 V, moved from 0.742 / 0.421 mV to 0.745 / 0.436 mV (scratch
  copy, 2026-12-25 08:37): the PMOS sits with its gate at VDD in hold and leaks almost nothing.

## Offset seeds: the same fixed seeds draw other mismatch once the netlist changes
- Symptom: the offset row read 1.269 mV at ff sample 2 on the comparator of the reference trim
  (schematic array, first-cut drivers), and 0.464 mV worst at ff on the same comparator in the sign-off
  run with the extracted array and the new drivers and switches (`.ci/run` at 7621be4, 2026-12-25);
  the untrimmed offsets of the eight samples differ between the two runs.
- Cause: a fixed seed fixes the random sequence, not each device's draw; adding, removing or
  reordering devices in the simulated netlist hands the comparator's devices other draws.
- Consequence: eight samples are a small set, and a figure near its limit on one netlist says little
  about the next. The 30-sample record (make trim-30) is the better measure; it is not run yet.

## Sign-off run: the adc bench reached its time limit
- Symptom: a clean-clone `.ci/run` at 0f13a4b (2026-12-25) stopped the adc bench at every corner with no
  figure, once its 20 minutes had passed.
- Cause: the trim search with the 0.01 mV bracket (3 to 6 min) and nine conversions on the extracted
  array (16 to 20 min) share the command, on a machine with other runs beside it.
- Fix: adc 45 min, trim 30 min, the other benches 15 to 25 min; the next clean-clone run finished the
  adc bench at every corner.

## Model: capacitor weights counted the coupling twice
- Symptom: the model's capacitor weights read 1.5 to 4% above their unit counts on the extracted array.
- Cause: the extracted coupling of each bottom plate to its top plate was counted in the weights and
  again in the measured a_SH and a_M.
- Fix: each weight is taken relative to the one-unit capacitor on which the attenuation is measured.

## Model: parameter extraction over its time
- Symptom: the k deck took 307 s at tt, so the model bench ran over its 6 min budget a corner.
- Cause: eight bisection steps in a fixed +-0.1 V bracket, and the production trim search with its
  0.01 mV bracket.
- Fix: the bracket follows the measured a_SH and a_M (k from 0.75 to 1.5), six steps, and a trim search
  with a bracket of about 1 mV (a constant offset moves only the DC bin). Extraction takes 5 to 6 min
  a corner; the sine itself 31 s in Icarus, once the input is updated only while the plates track.

## Flow: clock tree over the fanout limit, and CLKC ahead of the registers
- Symptom: the root clock buffer drove 16 loads against the Liberty limit of 8. Then CLKC, the gated
  comparator clock, missed hold by 0.27 ns at the slow corner.
- Cause: with buffers every 100 um the tree had no middle level on the 135 um core. CLKC leaves the
  shallow branch of the tree through one gate, so it runs ahead of the registers' deeper branch, and the
  flow cannot delay a clock path to a port.
- Fix: CTS_BUF_DISTANCE 50 um. CLKC may lead the registers by up to 1 ns: an early rise takes that much
  from the plates' settling time (12.6 ns remain of the half cycle) and the SR latch holds CMP through an
  early fall. A later min output delay without -add_delay had also dropped the fall-edge output checks;
  they are now set last with -add_delay.

## Logic: the enable check selected half of what it named
- Symptom: the Yosys check that every S/H enable is a flop output passed and failed on the wrong cells.
- Cause: `o:shp_* o:shn_* %ci1` left two selections on the stack and %ci1 acted on one.
- Fix: the two are joined with %u first; the check passes on the one-hot logic and fails on the encoded one.

## Comparator noise: the window of the .noise estimate
- Symptom: the .noise estimate at the frozen instant of integration gave 0.87 / 1.11 mV at the plates at
  tt / ff_105c_1v26 with its window ending where the latch outputs leave VSS by 50 mV, and 0.37 / 0.46 mV
  with the window ending at 0.3 V. The model's SNDR with the first was 54.6 / 53.1 dB, under the row.
- Cause: the choice of window. Until the second latch pair turns on, the input pairs keep integrating
  with a rising gain, so ending the window at the first movement of the outputs counts too little gain.
- Check: benches/comp_noise_tran.py counts decisions of sar_comp with seeded transient noise sources on
  the input pairs and tails (4kT gamma gm, gamma fitted to the .noise floor, each source following its
  device's current) and fits a Gaussian: 0.384 +- 0.038 mV at tt and 0.454 +- 0.044 mV at ff, and
  0.728 +- 0.079 mV at tt with every source doubled (`signoff sim benches/comp.toml comp_noise_tran`,
  2026-12-25 08:35 to 09:06). The early window is ruled out by 12 to 15 standard errors.
- Fix: the model takes the late window (noise_plate_late_uv). Noise sources on the four latch
  transistors, tried once outside the committed bench, read 0.471 +- 0.046 mV at tt: the latch may add
  up to about 0.27 mV, which would take about 0.6 dB from the model's SNDR.

## Noise bench by decision statistics: time steps
- Symptom: "timestep too small" at the tail replica's branch, and again exactly at a clock edge.
- Cause: a source of sqrt(|Id|) has an infinite slope at zero current, and a clock edge fell on one of
  trrandom's 10 ps breakpoints.
- Fix: sqrt(sqrt(Id^2 + 1e-14)), a floor of 0.1 uA, and seeded PWL noise that is nonzero only inside the
  evaluation window, away from the clock edges, with a 25 ps step (about 3 s a decision).

## Model in Icarus: names and string cases
- Symptom: syntax errors in the model, then "parameter a_m given twice" for a file that gave it once.
- Cause: `table` is a reserved word, and a case statement on string names misbehaved in Icarus.
- Fix: the function is called lookup, and names are matched from a string table.

## Driver channel: the weight error rose at the channel's edge
- Symptom: with the driver channel in the centre gap, the worst switched-capacitor weight went from
  0.084 to 0.202 / 0.223 LSB at tt / ff; the 1-Cu capacitors read about -0.1 LSB and the 4-Cu ones +0.1
  to +0.2 (`signoff sim signoff/sar_cdac.toml cdac`, 2026-12-25).
- Cause: the units beside the channel have no S/H neighbour on that side, so their bottoms miss the
  fringe to the top plate that the other units have (0.265 against 0.30 fF a unit).
- Fix: a TopMetal1 stub on the S/H plate where a neighbour's top plate would be, 1.9 um tall through
  TopVia2 (a full 3.2 um stub overshot to -0.253 LSB on C1): 0.145 / 0.132 / 0.160 LSB.

## bottom_par bench: Main parasitics read negative
- Symptom: C6 and C7 read -53 and -94 fF of parasitic.
- Cause: stepping the Main top plate pushed charge back into VREFP through C5, whose units were still
  held on VREFP.
- Fix: each Main bottom is pulsed and returned before the next, so only one leaves VREFN at a time.

## Bootstrapped sampler: the delay chain overshot its supply
- Symptom: 1.42 VDD across XD1N; smpd1 swung from -0.44 to 1.71 V at the SMP edges (sampler bench, tt).
- Cause: the 50 ps SMP edge coupled through the Cgd of an L = 1.5 um inverter into its weakly driven
  output.
- Fix: L = 0.5 um delay devices with MOS gate loads; that device left the worst list.

## Bootstrapped sampler: boost charge lost at turn-off
- Symptom: the boost capacitor's top ct fell 533 mV below VDD.
- Cause: XMT was still on while XMO discharged bg, so a path through both drained the capacitor.
- Fix: XMGU pulls XMT's gate gp to VDD in hold.

## Bootstrapped sampler: cbot thrown below VSS at the start of track
- Symptom: gp at -0.40 V, 1.60 V across XMGU at the +10% over-range return to track: 1.336 / 1.392 /
  1.249 VDD at tt / ss / ff against 1.05 (runs B and C), the boost n-well forward-biased about 0.5 V.
- Cause: sb2 gated both XMO and XM1B, so cbot was let go at the very instant bg drew its ~18 fF from
  CB; cbot fell until a drain forward-biased and gp followed (R34). XMGU then carried VDD - VIN
  through track (1.037 VDD at -0.045 V, 1.14 V), and an NMOS on the inverse of sb2 in series with
  XMGA, as first built, carried the same (1.285 VDD).
- Fix: XM1B (1 um) on sb3, a delayed copy of sb2 that releases cbot about 0.5 ns after bg has risen;
  XMGA gated by sr = sb2 nor sd, on only from XMO's release to cbot's; XMGK, a PMOS with its gate on
  VSS, in series with XMGU; XMX and XMO an inverter on sb2 (x floated and was thrown to 1.44 V);
  XM1 0.3 um so bg keeps up with ct at hold entry; XMO and XMCS 1 um (bg 65 mV below VSS at the
  -0.945 V input step); gate loads on sn, sb2, sr, sd, sb3 and x. Attempts in order (tt): 1.285,
  1.246, 1.141, 1.085, 1.054, 1.047, then 1.0354 / 1.0399 / 1.0374 VDD at tt / ss / ff; n-well forward
  bias 172 / 152 / 190 mV, lowest node 49.9 / 53.8 / 48.8 mV below VSS; tau, spread, junction and
  power-up unchanged (`signoff sim signoff/hazeldcasar.toml sampler --corner NAME`, 2026-12-26 04:26
  to 04:31).

## Sampler bench: ngspice functions shadowed by vectors
- Symptom: a wrong terminal maximum, then runs voided by signoff.
- Cause: `define` arguments named a and b were shadowed by vectors of those names, and `$sd.bg` in a
  nested foreach was not substituted.
- Fix: the expressions are written out and the loops unrolled.

## Trim on the S/H plates: 25.5 fJ at magnitude 15
- Symptom: trim_charge read 25.5 fJ at tt against 5 fJ.
- Cause: the string reset switches closed with SMPT, before the bottoms returned with CONV, so VCM
  recharged every inner node of each string once a conversion.
- Fix: the string nodes are caught by STR = SMPT and CONVB delayed about 0.6 ns, after the bottoms are
  back and the nodes already sit at VCM: 4.40 fJ.

## Trim on the S/H plates: the search held codes that did not move the offset
- Symptom: sample 2 went from -3.55 to -3.56 mV after trim; later "held code 19 is not the best
  candidate 18" on sample 3.
- Cause: the offset was read as the S/H plate difference at the flip. With the trim charge on those
  plates that difference is the comparator's own and does not move with the code; the ngspice script
  still chose the code that way after the Python check had changed.
- Fix: a trimmed code's flip point is read at the bottoms and referred to the plates through code 0's
  plate line, in model/trim.py's script and check alike, and in benches/comparator.sp.

## Trim strings: the step fell along the string
- Symptom: six single stages gave 0.76 mV for the 1.1 mV step, and a twelve-stage TRIMH string 0.14 mV.
- Cause: the reset switches' junctions (about 0.17 fF a node) shunt each inner node, and the loss
  compounds along the string.
- Fix: five stages with the bottom stage doubled (1.19 mV) and seven for TRIMH (0.56 mV), switch widths
  scaled with the stage so the bits stay binary.

## Trim on the S/H plates: k fell with the larger plate
- Symptom: e at D6 moved from -0.71% to -1.92% although a_M / a_SH matched within 0.07%.
- Cause: k fell 1.3%: the S/H plate grew 3.5% with the strings and takes less of pair A's kickback
  while it integrates.
- Fix: the Main plates' static load was cut from 245 fF to 188.6 fF, raising a_M / a_SH by 1.2%; e then
  sits within 0.05% of its value before the move at D6 to D10 (sample 2, tt).
- The smallest MIM is 1.14 x 1.15 um (2.15 fF): a 1.14 um square misses the kit's minimum area.

## Offset after the held trim over the row at ff
- Symptom: the sign-off run's trim bench read 1.556 mV after the held trim at ff_105c_1v26 on sample 6,
  over the 1.2 mV row (run B; tt and ss at most 0.565 and 0.764 mV, the other ff samples at most
  1.028 mV). The part was trimmed at 27 C and 1.2 V to 0.189 mV with code 19 and the trim's own effect
  held (3.506 mV at 27 C, 3.497 mV at ff), but the code-0 offset moved from 3.695 to 5.053 mV between
  27 C, 1.2 V and 105 C, 1.26 V. Over the eight ff samples the code-0 offset moved 0.65 mV rms.
- Cause, from private decks of sar_comp alone (its plates driven through 2 kOhm and 254 fF, code 0
  bisected to 0.015 mV, ff process, 16 fixed seeds, 27 C 1.2 V against 105 C 1.26 V, 2026-12-25 20:25
  to 22:05): the drift was 0.54 mV rms. With mismatch on one group of devices alone (mm_ok=0 on the
  rest) it was 0.28 mV rms for the input pairs, 0.22 for the latch PMOS, 0.19 for the latch NMOS, 0.29
  for the four reset switches, 0.02 for the integration capacitors and 0.01 for all the rest. Nearly
  all of the reset switches' share is XMRP and XMRN: they let go about 1.4 ns after the tails turn on
  (the kickback fix above), so for that time they carry the pair current, and their 20 mV of Vt
  mismatch (0.3u/0.13u) leaves DP - DN unequal when they open, 0.71 mV rms of offset at 27 C. The
  kit draws its 2 nm length spread per gate whatever the width, so at L = 0.27 um and 0.2 um it is
  0.7% and 1% of beta in the input pairs and the latch PMOS, and a beta mismatch moves the offset by
  Id/gm, which grows about 25% from 27 C to 105 C, as the latch terms do through the falling pre-gain.
- Attempts (drift, rms over the 16 seeds): reset switches 0.3u/1u 0.48 mV, 0.5u/1u 0.45; with
  0.5u/1u, input pairs 9u/0.4u 0.36 (2.2 times the gate on the plates: not kept), latch PMOS 12u/0.3u
  0.42, latch NMOS 6u/1.5u 0.39 (decision 9.1 ns at ss_0c_1v14), input and latch PMOS as four gates
  each 0.36, and latch NMOS 4u/1u with them 0.33; then an equalizer DP-DN on RSTD 0.35 (it opens
  with the switches); eight gates instead of four 0.35.
- Fix: an equalizer XMEQ (1u/0.13u) from DP to DN on RSTE, RSTD delayed 0.16 to 0.21 ns by two
  inverters, so DP = DN through the switches' release; on the two worst seeds with mismatch on the
  switches alone their offset went from -0.80 / +0.61 mV to -0.02 / +0.02 mV. Input pairs and latch
  PMOS drawn as four separate gates a side (the same W and L in all, so the plates' load, k and
  the speed stay), latch NMOS 4u/1u. Drift 0.30 mV rms, 0.51 mV at most, over the 16 seeds;
  decision at 0.5 LSB (latch outputs 0.6 V apart) 7.2 / 5.6 / 5.0 ns at ss / tt / ff against 6.5 /
  5.0 / 4.4 ns before. The trim bench then read at most 0.521 mV at ff_105c_1v26 (sample 5), with
  the code-0 offset moving 0.33 mV rms and 0.70 mV at most over the eight samples
  (`signoff sim signoff/hazeldcasar.toml trim --corner ff_105c_1v26 --samples 8 -j 6`, 22:02 to
  22:21), and at most 0.794 mV at any corner in the sign-off run (run C, ss sample 7). The drawn
  comparator (architecture 9.6) must keep the four gates as separate devices.

## Model bench: the noise deck found no operating point
- Symptom: in run B the model bench stopped at every corner, "Transient op failed, timestep too small",
  trouble with node xdut.ck1, in afe_noise.log.
- Cause: benches/comp_noise.sp held SMPT low, so the trim strings' reset switches were off and the
  strings' inner nodes floated in DC. No bench of the trim work had run the model bench.
- Fix: SMPT high in comp_noise.sp and comp_noise_tran.sp; the plates there are ideal sources, so the
  strings load nothing the comparator sees. Not rerun yet.

## Held-plate drift grew at ff (open)
- Symptom: leakage_drift 1.283 mV at ff_105c_1v26, 1.26 V, against 0.745 mV in run A (run B).
- Cause: not analysed. The change added two things on or near the plates that leak when hot: the trim
  strings' inner nodes, which float through the conversion with their reset switches off, and the
  bootstrapped sampler. The first is the likely path, since it couples straight onto the S/H plates.
- Fix: open (signoff/pending).

## Trim search: a flip moved with the start of its transient
- Symptom: with SMPT falling at 0.25, 0.5 or 1 ns instead of 4 ns, the code-0 flip moved by -11, +3.8 and
  +7.5 uV; shifting the whole timeline by 0.25 ns changed nothing (to 1.25 uV) (private decks on the
  ff and ss sample-1 headers of run B, 2026-12-25 20:30 to 21:20).
- Cause: the SMPT edge's charge injection landed in the simulator's first steps after the operating
  point.
- Fix: in the shortened decision (21.75 ns, CLKC at 7.625 ns, the latch read 14 ns later) SMPT falls
  at 2 ns, which reads the same flip as 4 ns.

## Trim search: an altered bottom step lost its digits
- Symptom: with the bottoms' steps altered in place of a reset per decision, a decision read 0.45 uV
  off the reset decision at the same step.
- Cause: `$&` prints 6 significant digits, about 1 uV at 0.45 V.
- Fix: the script reads the PWL vector back, sets its last element and alters from the vector. One
  search then takes about half the CPU time (ff sample 1: 191 s against 391 s, run side by side with
  the old search, 2026-12-25 22:11), every code the same and every figure within 0.0081 mV of run B.

## Weight error about -3% on the merged design
- Symptom: the model bench's a and k runs read a_M / a_SH 0.9559 and k 1.0155 at tt, e about -2.9%,
  and -3.4 to -2.3% at ff (run C), against -0.05% at tt in run A. The comparator bench on the merged
  design agreed: sample 1 at tt read e -3.07 to -2.43% at D6 to D10 (run W, 2026-12-25 23:45).
- Cause: the Main plates' static load (188.6 fF) had been set on the trim work's own tree, before the
  driver channel; and the Main steps' move of the S/H plate (R40) was counted nowhere. With that part
  counted, the nominal part at tt read -2.42 / -0.83 / -2.23 / -2.28 / -2.09% on the array before the
  one-row Main nets, the steps 1.6% apart (C6 high).
- Fix: once the Main nets were on one row (cross parts 0.84 to 1.02%, spread under 0.2%), the static
  load went to 83.5 fF a plate (five array units and one 1.6 um unit). The model bench gave the slope:
  each 15.9 fF off raises a_M by 0.33% and moves k under 0.01% (79.5 and 111.3 fF at tt, 2026-12-26
  04:18). The comparator bench on the nominal part at tt reads e -0.52 / +0.18 / +0.34 / -0.75 /
  -0.40% at D6 to D10 (without the cross part -1.40 to -0.50%; `signoff sim benches/comp.toml
  comparator --corner tt_27c_1v20 --samples 0 -j 1`, 04:28 to 04:50); the model bench reads -0.81 to
  +0.12% at ss and +0.04 to +1.04% at ff, where its k is resolved to about 0.5% (04:28 to 04:50).
  The load is set between ss and ff rather than on tt's mean, which it leaves at -0.23%.

## Comparator bench: a decision that never came read as 0 ns
- Symptom: on ss_0c_1v14 samples 1 and 2 the comparator bench printed decision_time_ns = 0 (run W).
- Cause: the measures of the OUTN and OUTP rises found nothing within the clock phase, and the time
  kept its initial 0.
- Fix: the bench starts both rise times at -1 and prints no decision time, only a message, when either
  is missing, so the figure is absent rather than zero. Why those two decisions did not come is open
  (signoff/pending, decision_time).

## Comparator bench: every seed's run counted failed
- Symptom: on the eight seeds at tt and ss every run printed its figures, but signoff counted all 16
  failed on the ngspice warning "upper limit 5 should be 4", once a run, after the 84th reset (run W).
- Cause: `compose tcen values 0 0 0 0.018 -0.018 0` makes five elements, all 0: ngspice reads
  "0.018 -0.018" as one subtraction. Codes 15 and 31 were searched in the wide window (28 extra
  transients a run) and tcen[5] ran past the end (R38; checked in a five-line ngspice deck).
- Fix: `(-0.018)`. The nominal part at tt then ran 65 offset transients and the log holds no warning
  (`signoff sim benches/comp.toml comparator --corner tt_27c_1v20 --samples 0 -j 1`, 2026-12-26 03:50).
  The eight seeds at tt and ss then ran clean of warnings (run W2, 2026-12-26 04:52 to 05:42); four ss
  samples fail on another cause, no decision at 0.5 LSB within the clock phase (pending decision_time).

## Weight error: the Main steps move the S/H plate too (R40)
- Symptom: e held -3% on the nominal part at tt, and C6 (D7) sat about 1.4% above C7 (D8) once its
  move of the S/H plate was counted; no static load can centre steps that disagree.
- Cause: the Main bottoms ran beside the S/H block and joined their rows on Metal3 jumpers (C6's
  jumper ran the full S/H height); each Main bottom and the Main plate coupled onto TSH (BMP0 46 aF,
  BMP1 38.7 aF, TMP 1.30 fF), about +1.3 to +2.4% of a Main step at the comparator's input, which no
  bench or model counted: the comparator bench read a_M on TM alone and stepped Ca4 and C8 together,
  so C8's cross move landed in a_SH.
- Fix: each Main net on one row with no jumper, a VSS line in the unused row channels, and the jumper
  pitch back at 2.0 um (BMP0 26.4 aF, BMP1 12.3 aF, TMP 0.72 fF; cross parts 0.86 to 1.05% a step,
  spread 0.19%; Main bottom wire 30.0 to 13.4 fF a side); e = (k a_M + x_M) / (a_SH + k x_SH) - 1
  in the comparator bench, a_SH and a_M from separate steps, and the model's weights with each step's
  cross part from the extracted couplings (the C8 step's cross part 1.343% measured, 1.341% from the
  netlist, before the layout change). The cdac bench prints each Main bottom's and TM's weight on TSH.

## cdac bench: the wire run stalled at ss
- Symptom: on one drawn variant of the one-row Main nets, the cdac bench's wire run stood at 280 ns
  for over 12 minutes at ss_0c_1v14; the bench as it was stalled the same way on that netlist.
- Cause: the trapezoidal step collapsed at a source corner.
- Fix: `method=gear` in the deck; at tt on the same netlist the errors moved by at most 1.1e-4 LSB and
  the wire figures by at most 0.04 fF.

## Power-up row at ff after the Main static load (open)
- Symptom: sampler_power_up read 1 LSB at ff_105c_1v26 in run D (0 in run C): both conversions after
  power-up read 1020 for 1021 with the boost full (gate 1.952 / 1.957 V); the adc bench's normal
  conversions at ff read 1020 for 1021 and 3 for 2, and the model 1021 and 2 (model_agree 1 LSB).
- Cause, not proven: both codes move toward mid-scale, as a gain loss of about 0.2% would. The Main
  static load went from 188.6 to 83.5 fF in the same change, which raised the Main weight about 3%
  (13 Main LSB of code 1021 move about 0.4 LSB): with e near -3% the full-scale codes at ff sat on
  the right side of another error of the opposite sign, and with e centred they do not. The held
  plates' leakage at ff (0.43 mV at full scale, 0.25 LSB) is one candidate for that error; the
  narrower drivers moved the same codes at tt (above).
- Open: signoff/pending (sampler_power_up).

## 2.8 um unit study: TopMetal1 spacing at the smaller pitch
- Symptom: the 2.8 um array, drawn in a scratch copy, failed TM1.b (spacing under 1.64 um) at 212
  places in the kit's DRC (`signoff run signoff/sar_cdac.toml --only drc,lvs`, 2026-12-26).
- Cause: the kit's cmim cell keeps its TopMetal1 a centred 2.52 um square at any side, and the
  script's plate offsets (0.34 and 2.86 um) fit that square only at 3.2 um.
- Fix (scratch copy only, not in this build): offsets tied to the centred square; DRC and LVS then
  pass. layout/sar_cdac.py keeps its 3.2 um figures until the unit changes (pending unit_capacitor).
