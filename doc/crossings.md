# hazeldcasar: crossings of the operating range

Beside the three sign-off corners, each block's shortest bench was run once at the crossings that the
operating range allows. Slow and cold is taken at the high supply (the sign-off corner ss_0c_1v14 has
the low one); fast and hot at the low supply; and the passives (cap_cmim, resistors) against the
transistors: typical transistors with the passives at both ends, slow transistors with fast passives,
fast transistors with slow passives. The corners are in tests/crossings/crossings.toml, which includes
the sign-off configuration and adds them; CI does not run it.

| crossing | process | VDD | temp | passives |
|---|---|---|---|---|
| ss_0c_1v26 | ss | 1.26 V | 0 C | wcs |
| ff_105c_1v14 | ff | 1.14 V | 105 C | bcs |
| tt_27c_1v20_pwcs | tt | 1.2 V | 27 C | wcs |
| tt_27c_1v20_pbcs | tt | 1.2 V | 27 C | bcs |
| ss_0c_1v14_pbcs | ss | 1.14 V | 0 C | bcs |
| ff_105c_1v26_pwcs | ff | 1.26 V | 105 C | wcs |

## Results

All runs are `signoff sim tests/crossings/crossings.toml BENCH --corner LIST` at commit 67e21c3
(extracted sar_cdac, every other block as transistors), 2026-12-25 between 04:52 and 05:25.

| crossing | settle err_mv | err_hold_mv | err_down_mv | reset_err_lsb | two_refs | track_miss | trim offset, nominal part |
|---|---|---|---|---|---|---|---|
| ss_0c_1v26 | 0.024 | 0.085 | 0.016 | 0 | 0 | 0 | 0.0037 mV, code 0 |
| ff_105c_1v14 | 0.038 | 0.163 | 0.097 | 0 | 0 | 0 | 0.0037 mV, code 0 |
| tt_27c_1v20_pwcs | 0.027 | 0.115 | 0.018 | 0 | 0 | 0 | 0.0046 mV, code 0 |
| tt_27c_1v20_pbcs | 0.032 | 0.137 | 0.021 | 0 | 0 | 0 | 0.0046 mV, code 0 |
| ss_0c_1v14_pbcs | 0.027 | 0.083 | 0.019 | 0 | 0 | 0 | 0.0037 mV, code 0 |
| ff_105c_1v26_pwcs | 0.070 | 0.160 | 0.133 | 0 | 0 | 0 | 0.0046 mV, code 0 |
| limit | 0.88 mV | own 0.44 mV | own 0.44 mV | 1 LSB | 0 | 0 | 1.2 mV |

No block stopped working and no row was missed at a crossing, so no crossing was added as a row of the
project's configuration. The reset bench converts the whole converter (every block, the d_cosim logic,
the extracted array) through a reset at cycle 9, so it stands for the sampler, the drivers, the top
switches and the comparator at each crossing.

Not run at the crossings: the trim bench was run on the nominal part only (`--samples 0`), so the
drift of a mismatched part's held offset to these corners is not shown (at the sign-off corner
ff_105c_1v26 it is what misses the offset row, see signoff/pending); the leakage bench (run at
ff_105c_1v26 at 1.26 V and 1.14 V by its own row), the sampler bench (it cannot read the 10 ns top-switch
time constant, signoff/pending sampler_tau) and the cdac weight bench (a passive array: its cap corners
are the sign-off corners' wcs and bcs).
