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

The retention bench was run with two mismatch samples a row, the smallest count that `signoff sim` accepts apart from 0, which leaves the mismatch rows out. The column bench was run with `--samples 0`, so only the nominal column was simulated and only its row without samples (column_code_slow) was judged. The rows column_mismatch and read_margin_3sigma were not judged. The macro bench was run once at each of the four crossings on 2026-12-25. Its rows are written for both supply ends, so at ss, 1.32 V, -20 C and at ff, 0.9 V, 85 C it runs in CI as well, and only the sf and fs runs are outside the signed-off conditions.

## 2 Results

The crossings were run twice. The first runs were made on the tree before the code capture, the latch and the rebuilt starved delay. The runs below were made again on this tree, after those changes, for the pulse generator, the nominal column and the drift bench. The retention bench was not run again, because the bitcell and the keeper have not changed since. Every run but the macro run at fs, 0.9 V, -20 C completed without an ngspice error, and the figures and verdicts printed by `signoff sim` are given in the table below.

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
| macro | ss, 1.32 V, -20 C | 0 bit errors, 17 calibration cycles, code 2, sweep map 254, code error 0, read access 1.236 ns, access energy 2.36 pJ, Q changes in writes 0, highest WWL in reads 0.83%, 2342 s of ngspice analysis time (elapsed, not CPU time) | every row met |
| macro | ff, 0.9 V, 85 C | 0 bit errors, 17 cycles, code 2, map 254, code error 0, read access 1.898 ns, access energy 1.11 pJ, Q changes 0, highest WWL 1.2%, leakage 4.78 nA a bit, 1968 s of ngspice analysis time (elapsed, not CPU time) | standby_leakage missed (written for tt, 1.2 V), all others met |
| macro | sf, 0.9 V, 85 C | 0 bit errors, 17 cycles, code 2, map 254, code error 0, read access 2.613 ns, access energy 1.09 pJ, Q changes 0, highest WWL 0.92%, leakage 0.95 nA a bit, 2059 s of ngspice analysis time (elapsed, not CPU time) | every row met |
| macro | fs, 0.9 V, -20 C | stopped on a vanishing timestep at 2.231 us, 1773 s of ngspice analysis time (elapsed, not CPU time), no figure | no row measured |
| retention | each of the four, first runs | 0 bits lost at 0.55 and 0.45 V standby (2 samples each), hold margin 550 and 450 mV | retention and retention_045 (stretch) met |

The drift bench keeps only the process of its corner and replaces the supply and temperature by the two ends of the range (85 C at 1.32 V and -20 C at 0.9 V). Its four runs therefore show each process between those two ends, and the supply and temperature of the crossing have no effect on them. Its first run at ff stopped, because the judged read of 1 ran to 101 ns and took in the next access's LE, which at 85 C and 1.32 V falls before then. Each read is now judged within its own clock period. The LE slack of the drift bench, 94 ps at ff, is below the 100 ps that the column bench's le_slack row asks in every sample, and the drift bench has no row on it.

## 3 Rows missed

The macro bench stopped at fs, 0.9 V, -20 C. ngspice cut its step to 3e-22 s at 2.231 us, about 1 ns after a rising clock edge in the sweep, with CLKG at half the supply and the last timepoint taking 1313 Newton iterations, and it named the first node of the bench's clock buffer. This is the symptom of the stops at the pulse end described in the design notes, but here at the start of an access, and its cause was not found in this work. The case is listed in `signoff/pending`. No other block stopped working at any crossing. The only other row missed was pulse_code0_slow_min, which, like pulse_code0_slow_max, pulse_end7_slow, column_code_slow and column_access_slow, is written for 0.9 V, ss, -20 C alone, where the ladder is anchored. `--corner` and `--at` moved it to each crossing, so these verdicts are given as printed and do not bear on the row at its own condition. The 100-sample mismatch rows of the column were not run at the crossings. The standby_leakage row, written for tt, 1.2 V, was moved to ff, 0.9 V, 85 C in the same way. The ramp capacitor against the starving devices at opposite process corners is given in section 4.

## 4 Ramp capacitor against the starving devices

The pulse width is set by the current of the starving device over the capacitance of xprampcap, and both are PMOS at L = 1 um, so they are expected to track. To bound a gradient across the block, the pulse ladder bench was run with xprampcap at one process corner and every other device at another, with `make pulse-skew` on 2026-12-25, outside CI and on the schematic. xprampcap was given a renamed copy of the kit's sg13_lv_pmos with the parameters of its own corner from the kit's corner library, so both corners load in one deck. The other devices took the models of their process's sign-off corner, including its resistor, capacitor and HBT corners. The four skews (ss against ff and sf against fs, each way round) and the four unskewed references were run at 0.9 V, -20 C and at 1.32 V, 85 C. The unskewed ss run at 0.9 V, -20 C gives the same figures as `signoff sim` at ss_cold.

The figures of every run are given in the table below. Widths and the code 7 end are in ns, LE to WL and WL to PCB are the smallest over the eight codes, in ps.

| Ramp capacitor | Other devices | Supply, temperature | Code 0 width | Code 7 width | Steps | Code 7 end | LE to WL | WL to PCB | Rows missed |
|---|---|---|---|---|---|---|---|---|---|
| ss | ff | 0.9 V, -20 C | 0.718 | 3.821 | 26.1 to 28.4% | 4.86 | 459 | 500 | code 0 width |
| ff | ss | 0.9 V, -20 C | 1.433 | 8.488 | 28.0 to 29.8% | 10.44 | 828 | 996 | none |
| sf | fs | 0.9 V, -20 C | 1.085 | 6.226 | 27.9 to 29.9% | 7.64 | 632 | 730 | none |
| fs | sf | 0.9 V, -20 C | 0.956 | 5.115 | 26.4 to 27.8% | 6.55 | 607 | 685 | code 0 width |
| ss | ss | 0.9 V, -20 C | 1.320 | 7.366 | 26.5 to 29.5% | 9.32 | 833 | 996 | none |
| ff | ff | 0.9 V, -20 C | 0.783 | 4.240 | 25.6 to 30.4% | 5.28 | 458 | 499 | steps, code 0 width |
| sf | sf | 0.9 V, -20 C | 0.995 | 5.471 | 27.2 to 28.8% | 6.90 | 603 | 684 | code 0 width |
| fs | fs | 0.9 V, -20 C | 1.039 | 5.889 | 27.7 to 29.0% | 7.31 | 632 | 731 | none |
| ss | ff | 1.32 V, 85 C | 0.321 | 1.642 | 25.8 to 27.5% | 2.10 | 241 | 203 | none |
| ff | ss | 1.32 V, 85 C | 0.501 | 2.573 | 25.7 to 27.1% | 3.24 | 336 | 313 | none |
| sf | fs | 1.32 V, 85 C | 0.407 | 2.030 | 25.4 to 27.0% | 2.59 | 290 | 259 | none |
| fs | sf | 1.32 V, 85 C | 0.397 | 2.073 | 26.0 to 27.6% | 2.62 | 278 | 246 | none |
| ss | ss | 1.32 V, 85 C | 0.484 | 2.431 | 25.4 to 26.7% | 3.10 | 335 | 313 | none |
| ff | ff | 1.32 V, 85 C | 0.331 | 1.742 | 26.2 to 28.1% | 2.20 | 241 | 203 | none |
| sf | sf | 1.32 V, 85 C | 0.404 | 2.133 | 26.2 to 27.8% | 2.68 | 279 | 246 | none |
| fs | fs | 1.32 V, 85 C | 0.400 | 1.971 | 25.0 to 26.7% | 2.53 | 290 | 259 | none |

The steps (25 to 30%) and the order of LE before WL before PCB were judged in every run. The code 0 width (1.0 to 1.6 ns) and the code 7 end (at most 12 ns) were judged at 0.9 V, -20 C only, where they are written. Note that the code 0 width row is written for ss alone, so its misses with the other devices at ff, sf or fs follow from that process and not from the skew, as the unskewed runs at ff and sf show. The only step missed is in the unskewed ff run at 0.9 V, -20 C (30.36% from code 0 to 1), which is not a skew and not a sign-off corner. It is a point of the operating range all the same, so it is listed in `signoff/pending`.

No skew broke a row that its unskewed reference met. The capacitor's corner scales every width by about the same factor, so the steps move by 2 points at most. With the other devices at ss, an ff capacitor lengthens code 0 by 8.6% and code 7 by 15% at 0.9 V, -20 C, and the code 7 end moves from 9.32 to 10.44 ns, which leaves 1.56 ns to the 12 ns limit. The code 0 width of that skew, 1.433 ns, stays below 1.6 ns. An ss capacitor with the other devices at ff shortens the pulses by 8 to 10% at 0.9 V, -20 C. The likely cause is that the kit moves the oxide thickness of the lv PMOS by 4% each way (0.96 at ff, 1.04 at ss) together with its threshold, and the capacitor's charge per volt follows both while the starving current follows only its own devices. The change is larger at code 7 than at code 0, because the fixed delay of the detector and the logic is a larger share of the short code 0 pulse.

## 5 Commands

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
signoff sim signoff/kondor_buffer.toml macro --corner ss_cold --at vdd=1.32 --at temp=-20 -j 1 --out DIR
signoff sim signoff/kondor_buffer.toml macro --corner ff_hot --at vdd=0.9 --at temp=85 -j 1 --out DIR
signoff sim signoff/kondor_buffer.toml macro --corner sf_cold --at vdd=0.9 --at temp=85 -j 1 --out DIR
signoff sim signoff/kondor_buffer.toml macro --corner fs_hot --at vdd=0.9 --at temp=-20 -j 1 --out DIR
```

The four macro runs were made with the last four commands, each with its own run folder outside the project as DIR, and ran side by side at `nice -n 5`.

The ramp capacitor runs of section 4 were made with the command below, which runs benches/pulse_skew.py and writes its decks and logs to build/pulse_skew.

```
make pulse-skew
```

## 5 Macro bench with the trapezoidal rule

The macro bench was also run at the two crossings that are not sign-off conditions with the trapezoidal rule in place of gear, as a cut of its CPU time (design notes). These runs used the tree's circuits and the bench's usual march order, and they ran side by side with eleven other macro runs on 2026-12-26. Their figures are given in the table below.

| Crossing | Result | Calibration cycles | Code | Sweep map | Bit errors |
|---|---|---|---|---|---|
| fs, 0.9 V, -20 C | ran through calibration, the march and the sweep, then ended in its idle tail to free the cores | 17 | 2 | 254 | 0 |
| sf, 0.9 V, 85 C | stopped on a vanishing timestep at 2.151 us, at the internal node of the bench's clock buffer | | | | |

The fs crossing, where the gear deck had stopped at 2.231 us, ran through. The sf crossing, where the gear deck had run to its end, stopped. The trapezoidal rule was not taken, and the crossings were not run again with gear on this tree.
