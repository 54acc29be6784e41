# kondor-buffer at the crossings of the operating range

The macro is specified from 0.9 to 1.32 V over -20 to 85 C and is signed off at five corners (tt, ss_cold, ff_hot, sf_cold and fs_hot). A crossing keeps a corner's process and moves its supply or temperature to the other end of the range. The shortest bench of each block was run at four crossings with `signoff sim` on 2026-12-24, outside CI and on the schematic.

## 1 Conditions

Each crossing was run at the sign-off corner of the same process (ss_cold, ff_hot, sf_cold or fs_hot, with that corner's resistor, capacitor and HBT models), and its supply and temperature were set with `--at vdd=V --at temp=T`. `signoff sim` accepts a temperature in `--at`, so every crossing was reached and the limits file was left as it is. The settings given with `--at` replace those of each row, so the retention rows, which are written at 85 C, were run at the crossing's temperature with their standby supplies of 0.55 and 0.45 V. The crossings are given in the table below.

| Crossing | Process | Supply | Temperature | Corner named |
|---|---|---|---|---|
| ss, 1.32 V, -20 C | ss | 1.32 V | -20 C | ss_cold |
| ff, 0.9 V, 85 C | ff | 0.9 V | 85 C | ff_hot |
| sf, 0.9 V, 85 C | sf | 0.9 V | 85 C | sf_cold |
| fs, 0.9 V, -20 C | fs | 0.9 V | -20 C | fs_hot |

The retention bench was run with two mismatch samples a row, the smallest count that `signoff sim` accepts apart from 0, which leaves the mismatch rows out. The column bench was run with `--samples 0`, so only the nominal column was simulated and only its row without samples (column_code_slow) was judged. The rows column_mismatch and read_margin_3sigma were not judged. The macro bench was not run.

## 2 Results

The crossings were run twice. The first runs were made on the tree before the code capture, the latch and the rebuilt starved delay. The runs below were made again on this tree, after those changes, for the pulse generator, the nominal column and the drift bench. The retention bench was not run again, because the bitcell and the keeper have not changed since. Every run completed without an ngspice error, and the figures and verdicts printed by `signoff sim` are given in the table below.

| Bench | Crossing | Main figures | Rows met or missed |
|---|---|---|---|
| pulse_ladder | ss, 1.32 V, -20 C | code 0 width 0.463 ns, code 7 end 2.98 ns, steps 25.7 to 27.4%, LE to WL 297 ps, WL to PCB 296 ps, code change 0.004% | pulse_code0_slow_min missed (0.463 ns, at least 1.0 ns), all others met |
| pulse_ladder | ff, 0.9 V, 85 C | code 0 width 0.724 ns, code 7 end 4.70 ns, steps 25.2 to 29.5%, LE to WL 456 ps, WL to PCB 448 ps, code change 0.003% | pulse_code0_slow_min missed (0.724 ns), all others met |
| pulse_ladder | sf, 0.9 V, 85 C | code 0 width 0.936 ns, code 7 end 6.26 ns, steps 25.9 to 29.9%, LE to WL 574 ps, WL to PCB 603 ps, code change 0.002% | pulse_code0_slow_min missed (0.936 ns), all others met |
| pulse_ladder | fs, 0.9 V, -20 C | code 0 width 1.039 ns, code 7 end 7.31 ns, steps 27.7 to 29.0%, LE to WL 632 ps, WL to PCB 731 ps, code change 0.005% | all met |
| column_mc | ss, 1.32 V, -20 C | code 2 (first pass 1), 0 failures, read margin 349.9 mV, LE slack 191 ps, access 1.20 ns | column_code_slow and column_access_slow met |
| column_mc | ff, 0.9 V, 85 C | code 2 (first pass 1), 0 failures, read margin 233.8 mV, LE slack 320 ps, access 1.82 ns | same |
| column_mc | sf, 0.9 V, 85 C | code 2 (first pass 1), 0 failures, read margin 236.7 mV, LE slack 395 ps, access 2.51 ns | same |
| column_mc | fs, 0.9 V, -20 C | code 2 (first pass 1), 0 failures, read margin 181.6 mV, LE slack 568 ps, access 2.55 ns | same |
| drift | ss (process only) | codes 2 and 2, 0 failures, worst read margin 178.6 mV, LE slack 151 ps | drift_failures met |
| drift | ff (process only) | codes 2 and 2, 0 failures, worst read margin 215.1 mV, LE slack 94 ps | drift_failures met |
| drift | sf (process only) | codes 2 and 2, 0 failures, worst read margin 223.5 mV, LE slack 139 ps | drift_failures met |
| drift | fs (process only) | codes 2 and 2, 0 failures, worst read margin 181.6 mV, LE slack 108 ps | drift_failures met |
| retention | each of the four, first runs | 0 bits lost at 0.55 and 0.45 V standby (2 samples each), hold margin 550 and 450 mV | retention and retention_045 (stretch) met |

The drift bench keeps only the process of its corner and replaces the supply and temperature by the two ends of the range (85 C at 1.32 V and -20 C at 0.9 V). Its four runs therefore show each process between those two ends, and the supply and temperature of the crossing have no effect on them. Its first run at ff stopped, because the judged read of 1 ran to 101 ns and took in the next access's LE, which at 85 C and 1.32 V falls before then. Each read is now judged within its own clock period. The LE slack of the drift bench, 94 ps at ff, is below the 100 ps that the column bench's le_slack row asks in every sample, and the drift bench has no row on it.

## 3 Rows missed

No block stopped working at any crossing. The only row missed was pulse_code0_slow_min, which, like pulse_code0_slow_max, pulse_end7_slow, column_code_slow and column_access_slow, is written for 0.9 V, ss, -20 C alone, where the ladder is anchored. `--corner` and `--at` moved it to each crossing, so these verdicts are given as printed and do not bear on the row at its own condition. The macro bench, the 100-sample mismatch rows of the column and the ramp capacitor against the starving devices at opposite process corners were not run.

## 4 Commands

The runs were made from the project root with the commands below. The second runs on this tree used the same commands for pulse_ladder, column_mc and drift, with `--samples 0`, and the drift run at ff was repeated after the fix with `--corner ff_hot` alone.

```
signoff sim signoff/kondor_buffer.toml pulse_ladder --corner ss_cold --at vdd=1.32 --at temp=-20 -j 1 --out build/cross/pulse_ladder_ss_1v32_m20
signoff sim signoff/kondor_buffer.toml pulse_ladder --corner ff_hot --at vdd=0.9 --at temp=85 -j 1 --out build/cross/pulse_ladder_ff_0v9_85
signoff sim signoff/kondor_buffer.toml pulse_ladder --corner sf_cold --at vdd=0.9 --at temp=85 -j 1 --out build/cross/pulse_ladder_sf_0v9_85
signoff sim signoff/kondor_buffer.toml pulse_ladder --corner fs_hot --at vdd=0.9 --at temp=-20 -j 1 --out build/cross/pulse_ladder_fs_0v9_m20
signoff sim signoff/kondor_buffer.toml retention --corner ss_cold --at vdd=1.32 --at temp=-20 --samples 2 -j 1 --out build/cross/retention_ss_1v32_m20
signoff sim signoff/kondor_buffer.toml retention --corner ff_hot --at vdd=0.9 --at temp=85 --samples 2 -j 1 --out build/cross/retention_ff_0v9_85
signoff sim signoff/kondor_buffer.toml retention --corner sf_cold --at vdd=0.9 --at temp=85 --samples 2 -j 1 --out build/cross/retention_sf_0v9_85
signoff sim signoff/kondor_buffer.toml retention --corner fs_hot --at vdd=0.9 --at temp=-20 --samples 2 -j 1 --out build/cross/retention_fs_0v9_m20
signoff sim signoff/kondor_buffer.toml column_mc --corner ss_cold --at vdd=1.32 --at temp=-20 --samples 0 -j 1 --out build/cross/column_mc_ss_1v32_m20
signoff sim signoff/kondor_buffer.toml column_mc --corner ff_hot --at vdd=0.9 --at temp=85 --samples 0 -j 1 --out build/cross/column_mc_ff_0v9_85
signoff sim signoff/kondor_buffer.toml column_mc --corner sf_cold --at vdd=0.9 --at temp=85 --samples 0 -j 1 --out build/cross/column_mc_sf_0v9_85
signoff sim signoff/kondor_buffer.toml column_mc --corner fs_hot --at vdd=0.9 --at temp=-20 --samples 0 -j 1 --out build/cross/column_mc_fs_0v9_m20
signoff sim signoff/kondor_buffer.toml drift --corner ss_cold --at vdd=1.32 --at temp=-20 -j 1 --out build/cross/drift_ss_1v32_m20
signoff sim signoff/kondor_buffer.toml drift --corner ff_hot --at vdd=0.9 --at temp=85 -j 1 --out build/cross/drift_ff_0v9_85
signoff sim signoff/kondor_buffer.toml drift --corner sf_cold --at vdd=0.9 --at temp=85 -j 1 --out build/cross/drift_sf_0v9_85
signoff sim signoff/kondor_buffer.toml drift --corner fs_hot --at vdd=0.9 --at temp=-20 -j 1 --out build/cross/drift_fs_0v9_m20
```
