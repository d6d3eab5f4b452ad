hazeldcasar design review
=========================

The plan was reviewed before any circuit existed (R1 to R11, then S1 and S2), and the first cut was
reviewed once it had landed (R12 to R20). S3 and S4 are faults found here in the sign-off runs. R21 to R27 come
from a reading of the whole specification built, R28 to R32 from a reading of the plan beyond it
(energy, background trim, the drawn core), R33 from the comparator bench on the mismatch seeds, and R34 to
R45 from a reading of the energy work as built (the bootstrapped sampler, the trim strings, the drawn array). Each finding below keeps its failing case, our severity, the
fix or the reason there is none, and the bench, test or run that covers it now with its result.
Severity is high where a row of the specification or a code moves, medium where an own budget or a
check's coverage moves, and low where no figure moves. Figures name the run that made them (the runs
are listed in the README). Anything not met stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 20 20 6 20 15 20

   * - id
     - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
     - result
   * - R1
     - One shared tail for both input pairs lets a plate common-mode gap move k and the offset
     - D6 to D10: LSB-down drops the S/H common mode about 14 mV, set-and-down the Main one about 7 mV; k moves 5 to 15%
     - high
     - Each pair has its own tail (sar_comp.spice); k is measured at each fine step's real plate common modes
     - benches/comparator.sp; the adc bench's eight codes
     - met: own tails in place; the eight adc codes exact at every corner on the extracted array; k 1.016 to 1.029 over D6 to D10 at every corner from the model bench (run A)
   * - R2
     - The S/H plate's parasitic ratio does not track the MIM, so a fixed k cannot hold the coarse/fine weight
     - cap corners +-10% move a_SH +-1.7% while a_M and k stay
     - high
     - Main top switch of the S/H switch's device kind scaled 16:1, gate dummies of pair A's kind on the Main plate, pair A kept small
     - benches/comparator.sp (e = k a_M / a_SH - 1 at D6 to D10); make weight-seeds over the eight seeds
     - partly: after the one-row Main nets and the static load set again (83.5 fF), with each Main step's move of the S/H plate counted (R40), the nominal part reads e -0.75 to +0.34% at tt (comparator bench, 2026-12-26 04:28), and the model bench -0.81 to +0.12% at ss and +0.04 to +1.04% at ff (k resolved to about 0.5%); over the eight seeds see pending weight_seeds; about -3% in run C
   * - R3
     - The analytic energy credited the paper's equation 19, which counts charge that goes to VREFN
     - any input at tt: VREFP delivers about 10.1 Cu Vref^2, not 6.1
     - medium
     - Charge walk of the real sequence, reset included, VREFP and VCM apart; the paper's 6.10 and 0.99 printed as cited
     - model/energy.py, tests/test_energy.py; adc prints e_analytic_pj
     - met: 10.24 Cu Vref^2 = 0.132 pJ on the eight codes
   * - R4
     - A TG's tracking time constant depends on the input
     - ss 0 C 1.14 V: a 3 ns spread gives HD3 near -50 dB
     - high
     - TGs sized by each cap's whole load; the top switch is now input-independent by design (about 10 ns)
     - benches/sampler.sp
     - the model bench takes tau(v) from the blocks at each corner: 3.22 to 3.29 / 9.34 to 9.68 / 1.58 to 1.60 ns at tt / ss / ff, the top switch setting most of it; the plan's 1 ns and 0.2 ns spread are missed (pending sampler_tau), and the model meets the SNDR row with these delays (run A)
   * - R5
     - The settle row timed only the MSB step; the VCM path is the weak one
     - ss 0 C 1.14 V: the hold step and the Ca1 down step through the VCM switches
     - medium
     - settle prints err_hold_mv and err_down_mv beside err_mv
     - benches/settle.sp
     - met: err_hold_mv 0.066, err_down_mv 0.015, err_mv 0.022 mV at ss_0c_1v14 (run A); at the crossings at most 0.163 / 0.133 / 0.070 mV (run X, doc/crossings.md)
   * - R6
     - One top switch served both plates; the Main plate's reset was not budgeted
     - code 700 then the next sample: 1.2 LSB of residue on pair B
     - high
     - sar_topsw_m, sixteen of the S/H switch
     - benches/sampler.sp (main_residue_lsb)
     - met: the model bench's residue estimate is below 1e-6 of the last excursion at every corner, and model_agree reads 0 LSB at every corner with the eight inputs in their fixed order (run A)
   * - R7
     - Top-plate leakage budgeted with the plate at VCM, its best case
     - ff 105 C, codes 2 and 1021 and 10% over range: the low plate near 0 V with the off switch at Vgs 0
     - high
     - see R12
     - benches/leakage.sp, benches/overrange.sp
     - see R12
   * - R8
     - No reset reached the product, and the d_cosim boundary could half-enable drivers
     - power-up and reset mid-conversion: an unknown bridge output at 0.5 V turns UP and DN half on
     - high
     - RST_N port; one state per cap; bridges at 0.4/0.6 VDD with unknown driven 0; a discarded first conversion
     - tests/logic/tb_sar_ctrl_reset.sv (Icarus); benches/reset.sp (transistors, reset at cycle 9)
     - met: Icarus x_outputs = 0, failures = 0; on transistors reset_err_lsb 0, two_refs 0, track_miss 0 at every corner (run A) and at the six crossings (doc/crossings.md)
   * - R9
     - CI time was not budgeted
     - 30 offset searches and three adc corners at 15 to 40 min each
     - medium
     - Time each bench; adc at most 20 min a corner; offset from one transient per code
     - README run times
     - the whole CI run is timed in the README (run A), over the 30 min aimed at
   * - R10
     - The switching table covered D1 = 1 only
     - c = 255 and c = 700 took impossible moves
     - high
     - Full table by H and L side in rtl/sar_ctrl.sv
     - tests/logic/tb_sar_ctrl.sv (every code); the adc bench (255 and 700 among the eight)
     - met: the logic bench checks every code, both values of D1 and over-range, and the table after every decision, around the model (failures 0, run A); 255 and 700 exact on transistors at every corner (run A); the planted LSB-down fault is caught
   * - R11
     - The SNDR sum was not referred to the input and left terms out
     - ff 105 C: the sum is about 58 dB, not 59
     - medium
     - Every term listed at the input in the plan
     - the model bench (sndr, sndr_stretch); make model-records
     - met: 57.69 / 57.90 / 56.94 dB at tt / ss / ff (run A); the stretch 58 dB is missed; the planted pair B fault is caught
   * - S1
     - No bench feeding the energy and settle rows used the extracted array
     - energy and settle judged on estimated wire loads
     - medium
     - sar_cdac drawn and extracted; its layout key in signoff/hazeldcasar.toml, so every bench simulates the extraction
     - signoff/sar_cdac.toml (drc, lvs, pex); every bench of signoff/hazeldcasar.toml
     - met: drc, lvs and pex pass; every bench of the models configuration simulates the extracted array (run A); the weight row reads 0.084 / 0.077 / 0.093 LSB at tt / ss / ff (run F) but is pending for a tool reason (sar_cdac:spec:weight)
   * - S2
     - The offset row trimmed afresh at each corner, but a part is trimmed once
     - a code found at 27 C, 1.2 V and held moved by -19/+20% at ss/ff
     - high
     - model/trim.py trims at 27 C and 1.2 V, holds the code and measures at the corner
     - tests/test_trim.py; the trim bench
     - met: the held code is measured at the corner's own supply and temperature; tests/test_trim.py passes
   * - R12
     - Top-plate leakage is about 1 LSB at hot
     - ff_105c_1v26: err_hold_mv 1.69 mV, codes 1021 -> 1020 and 2 -> 3; the top switch leaks about 5 nA
     - high
     - Two stacked 0.5u/0.13u NMOS (Main: sixteen), 0.10 nA at 45 mV
     - benches/leakage.sp (own row leakage_drift, ff at 1.26 and 1.14 V); settle at ff; adc at ff
     - improved, not met: leakage 0.10 nA at 45 mV against 5.3 nA; the eight codes exact at ff (run A); settle's err_hold_mv at ff 0.165 mV on the schematic array (own 0.44 met, run C); held-plate drift 0.745 mV over range at 1.26 V and 0.639 mV at 1.14 V against 0.18 mV (run A; pending leakage_drift, four attempts)
   * - R13
     - Reference energy had no margin for extraction and leaked at hot
     - tt 0.237 pJ on the schematic; drawn wiring adds to every step
     - high
     - Break-before-make (R18), the leakage fix, the bottom wiring cut in the drawing
     - the adc bench on the extracted array at every corner
     - e_ref_pj 0.2381 pJ at tt on the extracted array (run A): the 0.25 row is met, the own 0.20 pJ is not (pending energy_budget, four attempts); 0.2400 pJ at ss and 0.2773 pJ at ff (run A)
   * - R14
     - The trim step was a charge of VDD, trimmed at 1.2 V and held
     - m = 15 at 1.14 or 1.26 V: 0.82 mV of held error plus half a step, 1.37 mV
     - medium
     - Trim capacitors switched once a conversion between VCM and VREFN
     - trim bench with an imposed offset (--at vmo, --at vdd), make trim-held
     - met: with -+11.96 mV imposed, the held codes leave 0.089 / 0.096 / 0.082 mV at 1.2 / 1.14 / 1.26 V (run G, the trim on the Main plates); with the trim on the S/H plates and -+16.6 mV imposed, codes 14 and 30 leave 0.361 mV at 1.2 V and 0.355 / 0.372 mV at 1.14 / 1.26 V (run H2)
   * - R15
     - Comparator noise was sized for reset kT/C only
     - ff 105 C: 0.43 to 0.51 mV against 0.25 mV
     - medium
     - Estimate from .noise at the frozen instant of integration, method written in the bench; a resize (caps and tails x4) was tried
     - benches/comp_noise.sp through benches/comp.toml and the model bench (an estimate from .noise); benches/comp_noise_tran.py
     - not met: 0.371 / 0.461 mV at the plates at tt / ff (.noise estimate with the window ending where the second latch pair turns on, run A), 0.384 +- 0.038 / 0.454 +- 0.044 mV by decision statistics (run N), against 0.25 mV at the input (pending comparator_noise); the SNDR row is met with it
   * - R16
     - The offset figure was closer to its limit than its resolution
     - ff sample 2: 1.18 mV with a 0.056 mV bracket
     - medium
     - Every offset is bisected to 0.01 mV or finer and the bracket is printed (offset_bracket_mv); a 30-sample record is a make target
     - tests/test_trim.py; the trim bench
     - met for the row: every bracket 0.0088 to 0.0089 mV; worst offset after the held trim 0.5283 / 0.7944 / 0.5214 mV at tt / ss / ff (run C), within 1.2 mV and, at ss, within the own 0.8 mV by less than the bracket (pending offset_budget); 1.556 mV at ff in run B before S4; the 30-sample record (make trim-30) is not run
   * - R17
     - A one-sided trim step moved pair B's common mode, and so k
     - m = 14: e about 2%
     - medium
     - The step is differential, down on one Main plate and up on the other
     - one-transient check at code 15; benches/comparator.sp with kcode
     - met: the Main plates' common mode moves 1 uV at code 15 (run G); e at a large trim code is not measured (the bench's range does not reach it, pending weight_error)
   * - R18
     - Switches handed over make-before-break
     - tt, full scale: VCM delivered 177 fC net at the hold step, about a third of that conversion's energy
     - high
     - Samplers open 2 ns after the top switches; VCM drivers half a cycle later; every driver switch turns off fast and on slowly
     - charges.txt of the adc bench, per half cycle, before and after (tests/test_adc_charges.py)
     - met: mean VCM charge a conversion at tt from 75.9 to -0.75 fC and the hold-step VCM charge from 76.9 to 9.9 fC (code 1021: 183.7 to 5.1 fC); e_ref_pj 0.2369 to 0.2034 pJ on the schematic (run C)
   * - R19
     - The S/H bottoms floated at the end of a conversion and the samplers reconnected them before the top switches closed
     - ss_0c_1v14, full scale: a top plate at 1.193 V, 53 mV above VDD
     - low
     - SMPT rises at the rise of cycle 15 with the bottoms driven; drivers let go at its fall; SMP rises at cycle 0
     - benches/overrange.sp (own rows overrange_clip, overrange_next, overrange_junction, track_return)
     - improved, not met: the plates stay within 1.009 V at the top; the worst plate goes 22.3 mV below VSS at ss after a 10% over-range input, which is itself 45 mV below VSS (four attempts, pending track_return); junctions within 136 mV at every corner (the 300 mV row met, run A)
   * - R20
     - Driver enables were decoded from a two-bit state, so a hand-over could pass through a third state
     - UP to MID and MID to UP change both bits; the synthesized decode can pass through DN (VREFN on) for a gate delay
     - medium
     - Every S/H driver enable is a flop of its own, one-hot per capacitor, with the same timing at the ports; each Main control has two states and changes at one edge only
     - make synth-enables (Yosys: each of the 48 enables driven by a flop alone); the logic bench checks one-hot enables at both clock edges and at every output change
     - met: 48 enable flops, failures 0 (run A); the ports' waveforms are unchanged (400 random conversions with a reset, compared in Icarus)
   * - S3
     - The stacked NMOS top switch slews a plate that the new input throws above VCM
     - ss_0c_1v14: code 2 after 1021 read 5 and 1021 after 2 read 1018; the plate sat 4.6 mV above VCM at the sampling instant
     - high
     - A 0.5u PMOS beside the stack in sar_topsw_sh (sixteen in sar_topsw_m), gate on the inverted SMPT
     - the adc bench at ss (static_all, model_agree); the reordered adc deck (run P); leakage_drift
     - met: every code exact at every corner (run A); at most 0.014 mV left on a plate at the sampling instant (run P); held-plate drift moved by 0.003 mV
   * - S4
     - The offset held from the 27 C trim moved past the row at 105 C
     - ff_105c_1v26 sample 6: trimmed to 0.189 mV, read 1.556 mV at 105 C and 1.26 V (run B); the code-0 offset moved 0.65 mV rms over the eight ff samples
     - high
     - A DP-DN equalizer in sar_comp opened 0.16 to 0.21 ns after the reset switches, which carry the pair current until they let go; input pairs and latch PMOS as four separate gates a side (the kit draws its length spread per gate); latch NMOS 4u/1u (doc/design_notes.md)
     - the trim bench at every corner on the fixed seeds (offset); private decks of sar_comp alone on 16 seeds for the drift by device group
     - met: 0.5283 / 0.7944 / 0.5214 mV worst at tt / ss / ff (run C; run V alike); drift of the code-0 offset to 105 C 0.33 mV rms over the eight ff samples; on the 16 private seeds 0.54 to 0.30 mV rms
   * - R21
     - The energy row was measured on a part that needs no trim, and the trim drew VCM charge every conversion
     - tt: each trim step cost 2.2 fJ a conversion on the Main plates; the adc bench forced to magnitude 15 read 0.2755 pJ, over the 0.25 pJ row
     - high
     - The trim charge moved to the S/H plates through series strings of the smallest cap_cmim (1.14 x 1.15 um, five stages with the bottom one doubled), still differential and tied to VCM - VREFN; the Main plates keep a static MIM load for e; adc prints e_ref_worst_trim_pj from its code-0 run plus a one-conversion trim-charge deck
     - adc (energy_worst_trim, energy_worst_trim_stretch); trim_charge at every corner; make energy-trim-check
     - met: e_ref_worst_trim_pj 0.19455 pJ at tt against 0.25 (code 0 0.19026 pJ); trim_charge 4.29 / 4.60 / 4.44 fJ at tt / ss / ff against 5 fJ (run C); the stretch 0.15 pJ missed (pending); the forced full run at code 15 gave the same eight codes and 0.19474 pJ, 0.19 fJ from the held run's figure (run T2)
   * - R22
     - The model leakage is the isolated off top switch, where the plate drift is mostly pair A gate current
     - ff_105c_1v26: pair A gate current 0.77 nA against 0.10 nA for the switch
     - medium
     - None yet: the model leak(v) from a held-plate run with the clocked comparator belongs to the model work of the background trim
     - leakage bench (leakage_drift, pending)
     - open: taken by later work; leakage_drift stays pending
   * - R23
     - reset_one_hot counted flop outputs and could not fail
     - swapped slow-on and fast-off buffers in a driver left it at 0
     - medium
     - Replaced by hand_over_overlap: the instants at which two switches of one bottom plate conduct at once, from the gate overdrive at each switch against a reference device threshold, over an over-range, a reset and a normal conversion (benches/reset.sp)
     - reset bench (hand_over_overlap) at every corner; fault driver_buffers_swapped
     - met: hand_over_overlap 0 at tt, ss and ff (run B); the swapped-buffer patch reads 33 instants, 9.7 ns overlapped, at tt (run H); the fault is caught by signoff in run B
   * - R24
     - The logic draws 97% of the converter power
     - flow at typical: 363 uW against 10 uW analog and 0.48 uW of reference
     - medium
     - None yet: clock gating by cycle group and the event table belong to later work (architecture 9.5)
     - flow bench (logic_power)
     - open: taken by later work
   * - R25
     - The S/H bottom nets of the drawn array were long
     - tt extracted: 9 to 10 fF on each 1-Cu bottom, 21 fF on Ca1, about 120 fF a side
     - high
     - A 40 um driver channel in the centre gap; every S/H and C5 to C8 bottom ends there, each net within its 4-column block, 1-Cu units beside the channel
     - cdac bench (cbot_*_ff of every bottom net); bottom_par bench (bottom_parasitic)
     - partly: wire 46.9 fF a side (18.5% of the S/H units, 2 to 3 fF on a 1-Cu net) from 120 fF (run L); bottom_parasitic with samplers and drivers 0.305 / 0.277 / 0.349 against 0.25 (run B, pending); VREFP 0.1913 pJ a conversion at tt from 0.2307
   * - R26
     - The comparator noise estimate leaves out the latch devices
     - .noise window ends where the second latch pair turns on: 0.371 mV at tt against about 0.47 mV by decision statistics
     - medium
     - None yet: taken with the comparator redesign of the drawn core
     - comp_noise benches
     - open: comparator_noise stays pending
   * - R27
     - CI took twice the time aimed at
     - .ci/run 60 to 66 min on 8 cores
     - low
     - New benches kept short (trim charge one run of three conversions, sampler stairs of 5 ns, hand-overs inside the reset bench), the row R23 added to an existing bench; fewer trim decisions and the pair B fault at a short bench remain for later work
     - README run times
     - met for this change, open for the aim: `make test` 56.6 min in run C (spec group 41.6 min, faults 14.3 min) against 72 min in run B, with the trim search at about half its CPU; over the 30 min aimed at (pending ci_time)
   * - R28
     - The 25% parasitic budget cannot hold while the S/H bottoms leave by the outer edge, and 0.15 pJ closes only for a unit at or under about 12.7 fF
     - tt extracted: 9 to 10 fF of wire on a 1-Cu net; with the bootstrap about 0.17 pJ at 12 fF
     - high
     - The driver channel (R25); the unit kept at 15.9 fF in this build, with the choice argued in the datasheet (kT/C, mismatch, leakage droop, settle)
     - cdac and bottom_par benches; the adc bench
     - partly: the channel is drawn (run L) and energy at code 0 fell from 0.2381 to 0.1904 pJ (run B); the 12.2 fF unit would give about 0.146 pJ with the measured parasitic ratio but is not built (pending unit_capacitor, energy_worst_trim_stretch)
   * - R29
     - Clock gating alone cannot reach 60 uW of logic power
     - a flop clock costs about 66 fJ and a gate is itself a sink
     - medium
     - None yet: later work (architecture 9.5)
     - flow bench
     - open: taken by later work
   * - R30
     - A bootstrapped gate stresses Vgd at every full-scale return to track
     - 1.26 V, +10% over range: a step gate puts VIN + VDD - VCM across gate and drain
     - high
     - One boosted node a side rising over about 2 to 2.5 ns through a long-L current limit (XMI), a cascode on the discharge path (XMCS); the sampler bench prints the worst Vgs, Vgd and Vds of every device over the corner VDD and where
     - sampler bench (sampler_terminal) at every corner
     - met since R34's fix: sampler_terminal 1.0354 / 1.0399 / 1.0374 VDD at tt / ss / ff (2026-12-26 04:26 to 04:31; 1.336 / 1.392 / 1.249 in run C); tau 0.107 / 0.147 / 0.093 ns, spread up to 0.053 ns, junction 0.23 fF per Cu, power-up 0 LSB at every corner
   * - R31
     - A sign-only background loop with a 1.1 mV step never rests
     - offset 0.1 mV from a code: the loop toggles between codes about 18% of the time
     - medium
     - A half-step unit pair (0.56 mV at tt) on its own input TRIMH in sar_comp, tied low until the background loop drives it
     - benches/comparator.sp (trim_half_step_mv)
     - built: TRIMH pair 0.563 mV at tt (comparator bench on sample 2, 2026-12-25 16:54); the loop is later work
   * - R32
     - CI cannot reach 30 min by fewer bisection decisions alone
     - the spec group about 42 min, the faults 18 min more
     - low
     - None yet beyond R27: CPU-minute budgets per bench, the ramped offset and the pair B fault at the k bench remain for later work
     - README run times
     - open: fewer decisions and a reset only per phase halved the trim search's CPU (`make test` 56.6 min in run C), but the adc bench alone takes 27 to 30 min a corner; taken by later work
   * - R33
     - The Main array weight misses its 1% budget on most mismatch samples, and no CI run sees it
     - comparator bench at tt on eight seeds: e up to 2.53%; seven of eight runs failed because the 0.5 LSB decision input did not beat the sample offset
     - medium
     - The comparator bench measures each sample offset first and takes every decision-time, k and trim input about that flip point; the background trim of the Main array is later work
     - benches/comparator.sp through benches/comp.toml; make weight-seeds
     - partly: the bench measures every sample's decisions about its own flip point; on the eight seeds it printed e_max 2.15 to 4.58% at tt and 2.62 to 4.96% at ss, every e negative (run W), over the 1% budget with the Main static load set before the driver channel (pending weight_error), and signoff counts each run failed on an ngspice warning in the deck (pending weight_seeds); on ss samples 1 and 2 no decision-time figure (pending decision_time); the background trim is later work
   * - R34
     - The sampler's track start ran in the wrong order, so a larger boost capacitor could not help
     - SMP rises: sb2 released XMO and XM1B together, so cbot was let go as bg drew its ~18 fF; cbot and gp fell to about -0.4 V, 1.6 V across XMGU (1.336 / 1.392 VDD at tt / ss)
     - high
     - XM1B on sb3, a copy of sb2 that releases cbot about 0.5 ns after bg has risen; XMGA gated by sb2 nor sd (an NMOS on the inverse of sb2 in series, as first built, carried VDD - VIN in track, 1.285 VDD); XMGK in series with XMGU, gate on VSS; XMX and XMO an inverter on sb2; XM1 0.3 um; XMO and XMCS 1 um; gate loads on six nodes
     - sampler bench (sampler_terminal) at every corner
     - met: 1.0354 / 1.0399 / 1.0374 VDD at tt / ss / ff, the bench at 20 ps steps; tau, spread, junction and power-up unchanged (2026-12-26 04:26 to 04:31)
   * - R35
     - Well and junction voltages of the sampler are printed but judged by no row
     - the boost n-well forward 520 / 474 mV and cbot 405 / 318 mV below the substrate at tt / ff
     - medium
     - Own rows at 300 mV on the sampler and power-up benches: later work; the power-up bench first needs a time window (ct starts at 0 V with VDD on)
     - sampler bench (sampler_well_fwd_mv, sampler_sub_low_mv)
     - open: with R34's fix the sampler bench reads 172 / 152 / 190 mV forward and 49.9 / 53.8 / 48.8 mV below VSS at tt / ss / ff, printed, not judged
   * - R36
     - The power-up row cannot see a weak boost, and the header's figures were estimates
     - XS0 with 0.1 V of overdrive still settles, so a half-charged boost capacitor passes
     - medium
     - Header corrected (about 18 fF on bg, CB/load about 5.5); bg - VIN printed at 0, 0.9, -0.045 and 0.945 V; the judged boost top after power-up is later work
     - sampler bench (boost_vgs_*), power-up bench
     - partly: bg - VIN 0.869 to 0.900 / 0.886 to 0.913 / 0.839 to 0.923 VDD at tt / ss / ff; boost top at the second track 1.2 / 1.14 / 1.26 V at tt / ss / ff (printed)
   * - R37
     - On a trimmed part the trim strings' reset switches leak onto the S/H plates, and the leakage bench runs only at code 0
     - ff_105c_1v26, magnitude 15: 0.44 to 1.03 mV at full scale from the strings' reset switches
     - high
     - None yet: stacked reset switches and the leakage bench at magnitude 15 are later work
     - leakage bench
     - open (pending leakage_drift)
   * - R38
     - The comparator bench's warning was its own bug and voided all sixteen weight-seed runs
     - `compose tcen values 0 0 0 0.018 -0.018 0` makes five elements, all 0
     - medium
     - `(-0.018)`; make weight-seeds rerun
     - comparator bench; weight-seeds record
     - fixed: no warning on the nominal part at tt (2026-12-26 03:50); the seeds: see pending weight_seeds
   * - R39
     - The trim's step, range, half step and energy leave out the strings' MIM plate parasitics
     - one Metal5 plate a stage: step 1.19 -> 0.81 mV, range +-15.1 mV, trim_charge 6.5 fJ
     - high
     - None yet: the strings' plate load in the schematic and own rows for range and step are later work
     - comparator and trim_charge benches
     - open: taken by later work
   * - R40
     - The Main bottoms and the Main plate couple onto the S/H plate, and no bench or model counted it
     - BMP0-TSHP 46 aF, BMP1 38.7 aF, TMP-TSHP 1.30 fF: +1.3 to +2.4% a Main step, the steps 1.1% apart
     - high
     - Each Main net on one row with no jumper, VSS lines in the unused row channels; the cdac bench prints each Main bottom's and TM's weight on TSH; e in the comparator bench and the model's weights count each step's move of the other plate; a_SH and a_M from separate steps; the Main static load set again (83.5 fF)
     - cdac bench (wsh_*), comparator bench (e_dN_cross_pct), model bench
     - met at tt: BMP0 26.4 aF, BMP1 12.3 aF, TMP 0.72 fF; cross parts 0.84 to 1.02%; e -0.75 to +0.34% on the nominal part (2026-12-26 04:28); ss and ff from the model only (pending weight_error)
   * - R41
     - The unit re-choice was argued with a parasitic ratio that does not scale with the unit
     - p = 0.305 at 15.9 fF applied at 12.2 fF; the drift baseline of the design before
     - medium
     - The parasitic carried in fF a part, bottom_par run on a 2.8 um array, the drift from 1.267 mV; the datasheet's unit table corrected
     - bottom_par bench on the 2.8 um array (scratch copy)
     - done: p 0.322 at 2.8 um with the old drivers, 0.244 with the 0.15u drivers; the unit not changed (pending unit_capacitor)
   * - R42
     - bottom_parasitic's stated cause left out the Main wire
     - Main bottoms 30.0 fF a side, C6 35% of its units, C5-C6 jumper coupling 3.74 fF
     - medium
     - One-row Main nets (R40), jumper pitch back at 2.0 um; the channel charge of the Main drivers argued apart in the datasheet's table
     - bottom_par bench at every corner
     - partly: 0.259 / 0.235 / 0.299 at tt / ss / ff with the one-row Main nets (run D; Main bottoms 13.4 fF a side, C5-C6 0.77 fF); drivers at 0.15u per Cu gave 0.199 / 0.181 / 0.226 but moved three adc codes at tt toward mid-scale, not kept (pending bottom_parasitic)
   * - R43
     - The dummy ring is open on the channel side
     - the four 1-Cu S/H capacitors and ten CC units a side sit on the open edge
     - medium
     - None yet: a dummy column a side at the channel lengthens every exit; later work
     - DRC, LVS, weight row
     - open: taken by later work
   * - R44
     - The array's weight bench scales S/H errors 2 to 4 times high, and MSB-split partners get different metals
     - Ca1 tracks on Metal4, C1 on Metal2; Ca1 +0.148 LSB is the worst entry
     - low
     - None yet: the locked figure stays as it is (it errs high); equal metal for Ca_k and C_k is later work
     - cdac bench
     - open: taken by later work
   * - R45
     - Near the coarse/fine boundaries the slow corner converted 1 LSB off
     - held-out static inputs at ss_0c_1v14: two codes 1 LSB off next to S/H steps, with e about -3%
     - high
     - The weight error centred with the cross term in the model (R40); the boundary record at ss and ff is later work
     - adc bench record (not built)
     - open: taken by later work
