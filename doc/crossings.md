# kondor-buffer at the crossings of the operating range

The macro is specified from 0.9 to 1.32 V over -20 to 85 C and is signed off at five corners (tt, ss_cold, ff_hot, sf_cold and fs_hot). A crossing keeps a corner's process and moves its supply or temperature to the other end of the range. The shortest bench of each block was run once at four crossings with `signoff sim` on 2026-12-24, outside CI and on the schematic.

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

Every run completed without an ngspice error. The figures and the verdicts printed by `signoff sim` are given in the table below.

| Bench | Crossing | Main figures | Rows met or missed |
|---|---|---|---|
| pulse_ladder | ss, 1.32 V, -20 C | code 0 width 0.537 ns, code 7 end 3.80 ns, steps 26.5 to 27.9%, LE to WL 279 ps, WL to PCB 315 ps | Six met, pulse_code0_slow_min missed (0.537 ns, at least 1.0 ns) |
| pulse_ladder | ff, 0.9 V, 85 C | code 0 width 0.883 ns, code 7 end 5.94 ns, steps 26.2 to 28.0%, LE to WL 427 ps, WL to PCB 483 ps | Six met, pulse_code0_slow_min missed (0.883 ns, at least 1.0 ns) |
| pulse_ladder | sf, 0.9 V, 85 C | code 0 width 1.087 ns, code 7 end 7.38 ns, steps 26.7 to 28.6%, LE to WL 521 ps, WL to PCB 648 ps | All seven met |
| pulse_ladder | fs, 0.9 V, -20 C | code 0 width 1.125 ns, code 7 end 7.84 ns, steps 27.6 to 29.0%, LE to WL 593 ps, WL to PCB 767 ps | All seven met |
| retention | ss, 1.32 V, -20 C | 0 bits lost at 0.55 and 0.45 V standby (2 samples each), hold margin 550 and 450 mV | retention and retention_045 (stretch) met |
| retention | ff, 0.9 V, 85 C | 0 bits lost at 0.55 and 0.45 V standby (2 samples each), hold margin 550 and 450 mV | retention and retention_045 (stretch) met |
| retention | sf, 0.9 V, 85 C | 0 bits lost at 0.55 and 0.45 V standby (2 samples each), hold margin 550 and 450 mV | retention and retention_045 (stretch) met |
| retention | fs, 0.9 V, -20 C | 0 bits lost at 0.55 and 0.45 V standby (2 samples each), hold margin 550 and 450 mV | retention and retention_045 (stretch) met |
| column_mc | ss, 1.32 V, -20 C | code 1 (first pass 0), 0 failures, read margin 334.9 mV, write level 100% | column_code_slow met |
| column_mc | ff, 0.9 V, 85 C | code 1 (first pass 0), 0 failures, read margin 241.1 mV, write level 100% | column_code_slow met |
| column_mc | sf, 0.9 V, 85 C | code 1 (first pass 0), 0 failures, read margin 234.3 mV, write level 100% | column_code_slow met |
| column_mc | fs, 0.9 V, -20 C | code 1 (first pass 0), 0 failures, read margin 188.5 mV, write level 100% | column_code_slow met |
| drift | ss, 1.32 V, -20 C (process only) | codes 1 (85 C, 1.32 V) and 2 (-20 C, 0.9 V), 0 failures, worst read margin 155.7 mV | drift_failures met |
| drift | ff, 0.9 V, 85 C (process only) | codes 1 and 1, 0 failures, worst read margin 231.1 mV | drift_failures met |
| drift | sf, 0.9 V, 85 C (process only) | codes 1 and 2, 0 failures, worst read margin 207.8 mV | drift_failures met |
| drift | fs, 0.9 V, -20 C (process only) | codes 1 and 1, 0 failures, worst read margin 188.5 mV | drift_failures met |

The drift bench keeps only the process of its corner and replaces the supply and temperature by the two ends of the range (85 C at 1.32 V and -20 C at 0.9 V). Its four runs therefore show each process between those two ends, and the supply and temperature of the crossing have no effect on them.

## 3 Rows missed

No block stopped working at any crossing. The only row missed was pulse_code0_slow_min, with a code 0 pulse of 0.537 ns at ss, 1.32 V, -20 C and 0.883 ns at ff, 0.9 V, 85 C against a lower bound of 1.0 ns. This row, like pulse_code0_slow_max, pulse_end7_slow and column_code_slow, is written for 0.9 V, ss, -20 C alone, where the ladder is anchored. `--corner` and `--at` moved it to each crossing, so these verdicts are given as printed and do not bear on the row at its own condition. All four crossings were run. The macro bench and the 100-sample mismatch rows of the column were not run.

## 4 Commands

The runs were made from the project root with the commands below.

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
