# hazeldcasar: review table

The design review of the plan raised findings R1 to R11; a second review of the plan raised two more
cases (S1, S2). Each row names the bench or test that shows the finding and its result, or the part
that will show it and is not built yet. Figures are from the schematic (estimated wire loads in
sar_cdac) unless a row says otherwise; each names its run. Items that are not met, or not built,
stand in signoff/pending.

| id | finding, in short | shown by | result |
|---|---|---|---|
| R1 | one shared tail lets a plate common-mode gap move k and the offset | sar_comp.spice: each pair has its own tail; benches/comparator.sp (k at the fine steps' plate common modes); benches/adc.py decisions at the fine steps | own tails in place; the adc bench's eight codes are exact at tt and ss (err_lsb 0) and within 1 LSB at ff (run A of the README); k = 1.023-1.030 at the fine steps' plate common modes at tt, e within 0.75% at tt and ss (comparator bench, run E of the README) |
| R2 | the S/H plate's parasitic ratio does not track the MIM; weight error e = k a_M / a_SH - 1 | sar_topsw_m.spice (Main switch = 16 S/H switches, gate dummies of pair A's kind); benches/comparator.sp (a_SH, a_M from one-unit steps on the real plates, k and e at each fine step) | met on the nominal part: worst abs(e) over the fine steps 0.60% / 0.75% at tt / ss (comparator bench, run E); ff 0.67% as reported by a run whose log was not kept, not re-read; k itself varies 1.018-1.030 over the fine steps; mismatch seeds not run: pending (weight_error) |
| R3 | the paper's equation 19 credits charge that goes to VREFN; the MSB-preset restore costs about 4 Cu Vref^2 | model/energy.py charge walk (reset included, VREFP and VCM apart), tests/test_energy.py; adc prints e_analytic_pj beside e_ref_pj | met: walk 10.24 Cu Vref^2 = 0.132 pJ for the eight codes, 10.39 for all codes; equation 18 printed as 6.10 (3127/512), equation 19 as 0.99; 64 tests pass. Simulated 0.237 pJ at tt: the bottom-plate parasitics take the rest (design notes; pending energy_budget) |
| R4 | the sampler's tau depends on the input (a TG is weakest mid-rail) | benches/sampler.sp: tau(v) through the TG and the top switch, per corner | tau 0.70 ns max (met), spread 0.45 ns at ss_0c_1v14 (missed; pending sampler_spread); tt spread below 0.04 ns (sampler bench, A2 widths) |
| R5 | the settle row timed only the MSB step; the VCM path is the weak one | benches/settle.sp prints err_hold_mv and err_down_mv beside err_mv | met: hold 0.0085 mV, Ca1 down 0.0059 mV, MSB 0.0037 mV at ss_0c_1v14 (run A); the planted fault (Ca1 driver at 1/10) gives 8.2 mV and is caught |
| R6 | one top switch for both arrays; the Main plate reset was not budgeted | sar_topsw_m.spice (16 x 6u/0.13u); benches/sampler.sp prints main_residue_lsb after the worst previous code | met: 0 LSB at tt and ss (sampler bench) |
| R7 | top-plate leakage budgeted at VCM, its best case | leakage bench at full-scale and over-range plate voltages, ff 105 C: not built | not built yet (pending: leakage_bench) |
| R8 | no reset reached the product; the d_cosim boundary could half-enable drivers | RST_N port; one state per cap decoded in rtl/sar_ctrl.sv; spice/sar_ctrl_cosim.spice bridges (0.4/0.6 VDD, 50 ps, unknown = 0); tests/logic/tb_sar_ctrl_reset.sv (Icarus: power-up reset, reset at cycle 9); adc discards its first conversion | met in Icarus: x_outputs = 0, failures = 0 for power-up reset and reset at cycle 9; on transistors the adc bench starts from power-up (uic) through reset and a discarded conversion at every corner; reset at cycle 9 on transistors: pending (reset_cycle9_bench) |
| R9 | CI time not budgeted | run times of one conversion, one trim search and each bench: README | whole signoff run 14 min; adc 10 min a corner with the cores shared (about 60 s a conversion), trim search 1-1.7 min, settle 3 min (README) |
| R10 | the switching table covered D1 = 1 only | rtl/sar_ctrl.sv (table by H/L side); tests/logic/tb_sar_ctrl.sv (every code 0..1023 at its centre, the eight inputs, over-range); adc bench on transistors (255 and 700 among the eight) | met: the logic bench checks every code and the table after each decision (failures = 0, 1236 conversions); on transistors 255 and 700 convert exactly at tt and ss |
| R11 | the SNDR sum was not referred to the input and left terms out | the real-number model (rtl/sar_afe_model.sv) and the model bench: not built | not built yet (pending: hazeldcasar:spec:sndr) |
| S1 | no bench that feeds the energy and settle rows uses the extracted array | the sar_cdac layout and its extraction, then adc (energy) and settle on the extracted array: not built | not built yet (pending: sar_cdac_layout, energy_extracted) |
| S2 | the offset row trimmed afresh at each corner, but a part is trimmed once | model/trim.py trims at 27 C and 1.2 V, holds the code, then measures at the corner's own supply and temperature; adc uses the held code; tests/test_trim.py | fixed: the held code is measured at the corner's own supply and temperature; worst |offset| after the held code 0.56 / 0.69 / 1.18 mV at tt / ss / ff over 8 samples each (row met, own 0.8 mV missed at ff: pending offset_budget); tests/test_trim.py passes (run A of the README) |
