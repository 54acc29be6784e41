# kondor-buffer

kondor-buffer is a 16-word by 16-bit 8T SRAM macro on IHP SG13G2, built from sg13_lv MOS, that sets its own word-line pulse width at start-up by dynamic margin testing. It is the packet buffer of a low-power transceiver baseband and runs from one rail of 0.9 to 1.32 V over -20 to 85 C, with no fuse and no tester trim.

A current-starved delay sets the word-line pulse from a 3-bit code. After reset, the calibration state machine writes the inverse pattern to row 15 at code 7, then steps the code up from 0, writing and reading back a pattern and its inverse on all 16 bits at each code. It keeps the first passing code plus one guard step, verifies that code once more, and raises CAL_FAIL when no guard step is left. The 8T cell reads through a separate two-device stack onto a single-ended read bitline, so a read never disturbs the stored data.

## 1 Block diagram

The macro and its calibration logic are connected as shown below. The macro takes CEN, WEN, A, D and CODE on the rising edge of CLK. In a read, Q is undefined from CLK until the read access time, because the output latch is transparent while LE is high. Q then holds the word read until the next read, through writes and deselected cycles.

```
 CLK RST_N  user port (CEN WEN A[3:0] D[15:0])       Q[15:0] BUSY CAL_FAIL SWEEP_MAP
  |    |        |                                       ^
 +v----v--------v----------------------------------+    |
 | kb_cal_fsm  calibration, sweep, port ownership   |---+       rtl/kb_cal_fsm.sv
 +--+-------+---------------------------------------+
    | CLK   | CEN WEN A D CODE[2:0]
 +--v-------v-----------+ CLKG, CL[2:0], RE
 | kb_control           |----->+----------------------+
 | input flops, gating  |      | kb_wl_pulse          | PULSE, LE, PCB
 +--+----------------+--+      | replica start delay, |-------------------+
    |                |         | starved delay,       |                   |
    | AL, RE, WE     | DL      | dummy row driver     |                   |
 +--v---------------+|         +----------------------+                   |
 | kb_row_decoder   ||        RWL[15:0] WWL[15:0]     +-------------------v------+
 | 2 kb_predecoder  |+------------------------------->| 16 x kb_column           |--> Q[15:0]
 | 16 kb_row_driver |-------------------------------->| 16 kb_bitcell, precharge |
 +------------------+                                 | and sense, write driver  |
                                                      +--------------------------+
```

## 2 Results

Every figure in this section comes from the clean-clone CI run of commit 0d5ac57 (section 6), unless a row names another run. The benches of the macro's configuration simulate the schematic column with estimated wire loads. The column is drawn, and its own figures on the extracted layout are given in section 2.4, but the macro and column benches do not simulate the extraction yet (listed in `signoff/pending`). The datasheet, `doc/datasheet.md`, gives the figures by corner, and `signoff/pending` lists the rows that are not met and the parts that are not built.

### 2.1 Whole macro

The macro bench ran to the end of its sequence at every corner and at both ends of the supply. Its figures are given in the table below. The CPU time is the user and system time of each ngspice run, with eight runs on the eight cores.

| Condition | Bit errors | Calibration cycles | Code | Sweep map | Code error | Q changes in writes | Highest WWL in reads (% VDD) | Read access (ns) | Access energy (pJ) | Leakage (nA a bit) | Newton iterations | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0 | 17 | 2 | 254 | 0 | 0 | 0.99 | 1.277 | 1.95 | 0.1431 | 106206 | 2613 |
| tt, 0.9 V, 27 C | 0 | 17 | 2 | 254 | 0 | 0 | 0.85 | 2.658 | 1.06 | 0.0853 | 102236 | 2564 |
| tt, 1.32 V, 27 C | 0 | 17 | 2 | 254 | 0 | 0 | 1.06 | 1.056 | 2.38 | 0.1907 | 110332 | 2743 |
| ss, 0.9 V, -20 C | 0 | 17 | 2 | 254 | 0 | 0 | 0.55 | 3.894 | 1.05 | 0.0183 | 103780 | 2537 |
| ss, 1.32 V, -20 C | 0 | 17 | 2 | 254 | 0 | 0 | 0.83 | 1.236 | 2.36 | 0.0412 | 115165 | 2827 |
| ff, 0.9 V, 85 C | 0 | 17 | 2 | 254 | 0 | 0 | 1.20 | 1.898 | 1.11 | 4.7820 | 96231 | 2389 |
| ff, 1.32 V, 85 C | 0 | 17 | 2 | 254 | 0 | 0 | 1.54 | 0.913 | 2.51 | 6.4376 | 100961 | 2495 |
| sf, 0.9 V, -20 C | 0 | 17 | 2 | 254 | 0 | 0 | 0.85 | 2.881 | 1.07 | 0.0366 | 105794 | 2606 |
| sf, 1.32 V, -20 C | 0 | 17 | 2 | 254 | 0 | 0 | 1.04 | 1.028 | 2.38 | 0.0931 | 111509 | 2735 |
| fs, 0.9 V, 85 C | 0 | 17 | 2 | 254 | 0 | 0 | 0.85 | 2.523 | 1.07 | 1.2440 | 99293 | 2410 |
| fs, 1.32 V, 85 C | 0 | 17 | 2 | 254 | 0 | 0 | 1.19 | 1.103 | 2.42 | 1.7331 | 105318 | 2629 |

Against the limits, the table gives the following. At 0.9 V, ss, -20 C the read access is 3.89 ns (limit 8 ns, and 5 ns for the stretch row) and the code is 2 (limit 6), the same code that the column bench finds there. Every condition reads all 512 bits without error, takes 17 cycles to calibrate (limit 64) and chooses the code that the rule gives on its own sweep map. No Q bit moves in a write or deselected cycle, and no write word line rises above 1.6% of VDD in a read. At tt, 1.2 V the standby leakage is 0.143 nA a bit (limit 1.5 nA) and the access energy 1.95 pJ (limit 3 pJ). The standby current there still falls by 2.3% over the last 100 ns of the idle tail, so the leakage reads slightly high (design notes).

The stage delays of the slowest read at 0.9 V, ss, -20 C are 0.82 ns from CLK to CLKG, 1.24 ns to PULSE, 0.70 ns to RWL at 90%, 0.25 ns to RBL at 60% of VDD and 0.88 ns to Q. At tt, 1.2 V they are 0.26, 0.41, 0.24, 0.09 and 0.28 ns. The column bench's own read access there is 3.68 ns, 5.4% below the macro's (goal access_match_slow_pct, at most 10%), and it finds the same code (goal code_match_slow).

### 2.2 Blocks

The figures of the column, pulse-generator, retention, drift and logic benches are given in the table below. A row marked own is the project's, and the others are the specification's.

| Row | Condition | Limit | Value | Source |
|---|---|---|---|---|
| column_mismatch (read or write failures) | 0.9 V, ss and ff, -20 and 85 C, 100 samples each | 0 | 0 in all 400 | schematic |
| read_margin_3sigma (own) | same | at least 100 mV | 160.6 mV (ss, -20 C) | schematic |
| le_slack (own), LE fall after the latch node | same, every sample | at least 100 ps | 257.9 ps (ff, 85 C) | schematic |
| column_code_slow (own) | 0.9 V, ss, -20 C | at most 6 | 2 | schematic |
| column_access_slow (own) | 0.9 V, ss, -20 C | at most 8 ns | 3.683 ns | schematic |
| retention | 0.55 V, 85 C, ss and ff, 100 samples each | 0 bits | 0 | schematic |
| retention_045 (stretch) | 0.45 V, 85 C, ss and ff, 100 samples each | 0 bits | 0 | schematic |
| drift_failures (own) | every process, 85 C 1.32 V against -20 C 0.9 V | 0 | 0 at all five | schematic |
| pulse_step_min (own) | every corner, 0.9 and 1.32 V | at least 25% | 25.02% (fs, 1.32 V) | schematic |
| pulse_step_max (own) | same | at most 30% | 29.73% (tt, 0.9 V) | schematic |
| pulse_code0_slow_min and _max (own) | 0.9 V, ss, -20 C | 1.0 to 1.6 ns | 1.320 ns | schematic |
| pulse_end7_slow (own) | 0.9 V, ss, -20 C | at most 12 ns | 9.318 ns | schematic |
| order_le_before_wl (own) | every corner, 0.9 and 1.32 V | at least 0 ps | 240.5 ps (ff, 1.32 V) | schematic |
| order_wl_before_pcb (own) | same | at least 0 ps | 202.6 ps (ff, 1.32 V) | schematic |
| code_change_in_access (own) | same | within 2% of code 7 | at most 0.017% | schematic |
| le_shut_in_write and le_shut_deselected (own) | same | at most 10% of VDD | at most 0.033% | schematic |
| logic_bench | cocotb on Icarus, 15 cases on the model | 0 failed | 0 | RTL and model |
| logic_reset | Icarus, 120 cycles from reset | 0 outputs | 0 | RTL |
| flow_route | stock OpenROAD flow | 0 | 0 | routed netlist |
| flow setup and hold slack | slow and fast Liberty, 5% derate | at least 0 ns | setup 1.898 and 1.848 ns, hold 0.403 and 0.138 ns | routed netlist |
| logic_area (stretch) | placed cells | | 7337 um2 | routed netlist |

Every one of the 400 column samples was judged, at code 2 with first pass 1, and none of their trip sweeps fell back to ngspice's slower start. The drift bench found code 2 at both ends for every process, with the smallest read margin 178.5 mV (ss) and the smallest LE slack 92.9 ps (ff), which is below the 100 ps that le_slack asks of a mismatch sample and is listed in `signoff/pending`.

### 2.3 Model

`rtl/kb_macro_model.sv` is a real-number model of the macro with the ports of kb_macro. It holds the 16 words, takes its inputs on the rising edge after the setup and hold of the input flops, and gives each stage of the read its own delay. A read passes when LE closes after the latch node has taken the 0, and a write when the pulse outlasts the time that the cell needs to flip. A failed write leaves its word unknown and a failed read gives an unknown Q. The model bench fits it at each corner from blocks simulated alone (section 4) and compares its read access with the column bench's chained read at the model's code. Its figures are given in the table below.

| Corner | Model code | Transistor code | Model access (ns) | Transistor access (ns) | Error (%) | Setup (ns) | Hold (ns) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 2 | 2 | 1.251 | 1.243 | 0.69 | -0.026 | 0.199 | 83 |
| ss, 0.9 V, -20 C | 2 | 2 | 3.742 | 3.683 | 1.59 | -0.105 | 0.451 | 79 |
| ff, 1.32 V, 85 C | 3 | 2 | 0.908 | 0.901 | 0.83 | 0.003 | 0.167 | 77 |
| sf, 0.9 V, -20 C | 2 | 2 | 2.784 | 2.743 | 1.51 | -0.104 | 0.353 | 88 |
| fs, 0.9 V, 85 C | 2 | 2 | 2.433 | 2.394 | 1.64 | -0.054 | 0.318 | 82 |

The row model_agreement (at most 15%) is met with 1.64% at the worst corner, and the model reads slow at every corner because its stage delays, each taken from a block alone, add up to more than the chained read. At ff, 1.32 V, 85 C the model chooses code 3 where the transistors choose code 2, since its read criterion is a few picoseconds stricter there, and it calibrates in 21 cycles with sweep map 252. Everywhere else the model calibrates in 17 cycles with map 254, and it reads the march without error at every corner. A negative setup means that an input may change up to that long after the clock edge and still be taken, because the flops see the clock through the buffers of kb_control.

### 2.4 Drawn column

kb_column is drawn by `layout/kb_column.py` from the kit's MOS PCells and judged in its own configuration, `signoff/kb_column.toml`. The sixteen cells are 8.6 by 2.45 um each, with substrate and well ties in every row. The sense, the output latch and the write driver are drawn in three rows under the array, inside the cell pitch, and PCB, LE, WE and the rails run from edge to edge, so columns abut side by side. The drawn column measures 8.60 by 53.28 um and is shown below.

![kb_column layout](doc/kb_column_layout.png)

The figures of that configuration, which ended in SIGNOFF PASS, are given in the table below.

| Check or row | Condition | Limit | Value | Source |
|---|---|---|---|---|
| drc | kit rule deck, antenna rules not run | 0 errors | 0 | layout |
| lvs | against cells/kb_column.spice | match | match | layout |
| read_far_cell (own) | 0.9 V, ss, -20 C | at most 3.2 ns | 1.337 ns | extracted |
| area | | | 458.2 um2 | layout |
| missing_well_tie (planted fault) | | caught | caught by LVS | layout |

The same read takes 1.02 ns on the schematic, so the extraction is 31% slower, and most of the difference is the array's own read bitline. The benches of the macro's configuration take the extraction only once the schematic's estimated loads agree with it (listed in `signoff/pending`).

### 2.5 Planted faults

Each planted fault is a patch in `faults/` that signoff applies to a copy of the project, and each is aimed at a row with few and short runs. Their results are given in the table below.

| Fault | Slip | Caught by | Result |
|---|---|---|---|
| starve0_decimal | code-0 starving device of kb_wl_pulse drawn at 0.76 um for 7.60 um | pulse_code0_slow_max, ss, 0.9 V, -20 C | caught, code 0 at 3.811 ns against 1.6 ns |
| pullup_source_vss | source of the bit cell's q pull-up written as VSS | retention, ss and ff, 85 C, 100 samples each | caught, 8 bits lost in each of the 200 samples |
| fsm_no_guard | state machine keeps the first passing code with no guard step | logic_bench | caught, 12 of 15 cases fail |
| missing_well_tie | a well tie left out of the drawn column | LVS of kb_column | caught |

The first moves W(code), a figure of the model. The four were caught in the CI run, in 213 s for the three of the macro's configuration.

## 3 Runs outside CI

The macro bench's CPU time was cut with the trapezoidal rule in place of gear, which took 12% fewer Newton iterations at ss, 0.9 V, -20 C (91100 against 103780) and read 0.2% longer there and 2.8% longer at tt, 1.2 V (1.313 against 1.277 ns). Run with the march words in another order (`make macro-reordered`) at all eleven conditions, and at the crossings sf, 0.9 V, 85 C and fs, 0.9 V, -20 C, it ran through the sequence at nine of the thirteen and stopped on a vanishing timestep at four (sf, 1.32 V, ss, 1.32 V and tt, 1.2 V under the changed order, and the sf crossing), so the bench keeps gear. The nine gave 0 bit errors, 17 calibration cycles, code 2 and sweep map 254. The figures are in the design notes and in `doc/crossings.md`, section 5. Gear itself was not run under a changed order on this tree.

`make drift-mc` judges mismatch samples at -20 C, 0.9 V with the code that the nominal column chooses at 85 C, 1.32 V. It is too long for CI and was last run on the tree of commit 5c1e5f4, whose benches this tree keeps but for the column bench's breakpoints and trip-sweep start. At ss 100 of 100 samples gave no failure (smallest read margin 162 mV, LE slack 412 ps), and at sf 98 of 100 (195.5 mV, 339.5 ps), while 2 were not judged because their DC trip sweep found no operating point. With the trip sweep of this tree, the DC sweep alone of that sf sample found its point at all 100 seeds.

## 4 Verification

Every bench is a plain ngspice deck or a Python command that `signoff` runs at the corners of its rows. Each prints `cpu_s`, the user and system time of its own ngspice processes (decks through `tools/ngspice_cpu.sh`, commands from getrusage of their children), because ngspice's own analysis time is elapsed time.

The macro bench powers the whole macro up from 0 V with no operating point, releases reset, lets the calibration state machine choose the code, runs a march on all 16 words (checkerboard written to every word, then up the addresses reading each word and writing its inverse, then down reading every inverse), requests an eight-code sweep, and stops the clock for an idle tail of about 640 ns, from whose last 50 ns the standby current is read. The state machine and the bench's pattern checker run in Icarus inside ngspice (d_cosim), and every input reaches the macro through a kit buffer. The checker prints a progress line every ten cycles. A run with `--at word_order=N` visits the march words in the order of the address XOR N, with the same checks.

The column bench finds the corner's code on the nominal column with the state machine's rule and then judges one mismatch sample with the Python measurement in `kondor/`. The drift bench finds the code at one end of supply and temperature and judges it at the other. The retention bench lowers the supply of a column that holds a checkerboard to the standby level for 2 us and reads its cells back. The pulse-ladder deck drives kb_wl_pulse through a typed-out slice of kb_control (`python3 -m kondor.model_fit` writes it, and a test fails when it differs from the cell), and changes CODE from 7 to 0 at the falling edge of a code-7 access to show that the pulse keeps its code.

A read fails when the read bitline is less than 100 mV past the sense trip at the fall of LE. The trip of each sample is taken from its own circuit in the same run, both as the DC trip of the sense inverter and as the bitline level at which the latch node actually switched, and the stricter of the two is used for each read. LE must also fall at least 100 ps after the latch node crosses half the supply. During a read, D carries the inverse of the stored bit, so a write word line that opened in a read would show. A write fails when the node written high ends below 80% of VDD or the node written low ends above 20%.

The model bench fits `rtl/kb_macro_model.sv` at each corner from blocks run alone: the pulse-ladder deck gives the clock, start and pulse delays and every code's width, kb_row_driver driven from a PULSE edge gives the word-line delay, and kb_column alone, driven by replayed word-line, PCB and LE edges, gives the bitline and latch delays. The state machine then calibrates the model in Icarus and runs the macro bench's march and sweep on it. The transistor figure is the column bench's chained read at the model's code, from CLK to Q, so model_agreement compares the model's sum of stage delays with a circuit that none of its parameters were read from. The cocotb bench (`tb/cocotb/`, 15 cases) runs the state machine around the model and checks calibration with the inverse pattern first, the maps 0x00, 0x80, 0xE0 and 0xE8, a sweep between user accesses, reset in calibration and in a sweep, late user inputs, and a decoder that aliases two words.

## 5 Set-up

On a fresh machine, the macro bench at the typical corner and the tests run with the two commands below. Each installs what it needs first (numpy, pytest and cocotb from PyPI, and the klayout module for `$PYTHON_EXE`). The first builds the Icarus image of the calibration logic and its bench checker, then simulates the whole macro at the typical corner at 1.2, 0.9 and 1.32 V side by side, and shows the checker's last progress line every 30 s. On a fresh clone with HOME unset it took 43 minutes (2264 to 2453 CPU s a run, 2026-12-26). The second runs the measurement's unit tests and the self-check of the calibration logic.

```
make macro-tt
make test
```

`make all` also draws the column (`build/layout/kb_column.gds`), and `make layout-png` redraws its picture in `doc/`. `make speed` times one device evaluation on the machine (`tools/psp_speed.py`). `make macro-reordered` runs every macro condition with the march words in another order. `make drift-mc` runs the mismatch samples on top of drift, and `make pulse-skew` runs the pulse ladder with the ramp capacitor and the starving devices at opposite process corners (`doc/crossings.md`, section 4). `python3 tools/bench_cpu.py` sums the CPU time of each bench over a sign-off run's folder, `build/signoff/kondor_buffer` by default, and `--scale US` adds a column scaled to 5.4 us an evaluation. `python3 tools/plots.py` redraws the datasheet's plots from a run's folder.

The project needs `signoff`, the sign-off command installed on this machine. `make signoff` runs it whole on `signoff/kondor_buffer.toml`. CI runs it on both configurations side by side, `signoff/kondor_buffer.toml` and `signoff/kb_column.toml`, with one job a core, and prints each log when its run ends, then the CPU time of each bench. The last line of each run is the verdict. Only SIGNOFF PASS is signed off. The figures that are not met yet, and the parts that are not built yet, are listed in `signoff/pending`, which every run prints.

Python 3.11 with numpy, pytest and cocotb is used by the measurements and tests, and matplotlib by the plot script alone. scipy, which the specification names, is not imported by any file, so it is not installed.

## 6 Sign-off run and its cost

The whole CI script was run once on a clean clone of commit 0d5ac57 on 2026-12-26, with an empty HOME and a copy of the shared folder beside it, on an eight-core machine with nothing else running. It took 95 minutes (5701 s) against the 60 minutes asked and CI's limit of 120. One fault was found in the model bench before its runs began, a `$ROOT` in the ladder deck that ngspice would have read as its own variable, and its fix (commit 5ce4618) was copied into the clone before the model bench started, so the model figures are those of the fixed bench. The drawn column's configuration ended in SIGNOFF PASS in its first minute. In the macro's configuration every row of the specification and every own row was met at every condition, both goals were met, and all three planted faults were caught. The run still ended in SIGNOFF FAIL, because two rows of `signoff/pending` that named the model and the logic bench as not built were left in, and nothing failed under them. Those rows are removed in this tree, which changes no figure. The eleven macro runs ended 41 to 88 minutes after the start, eight of them in the first 48 minutes, and the last column sample at about 90 minutes.

The machine's speed is taken at the start of each CI run by `tools/psp_speed.py`, which times a fixed ring oscillator of 402 sg13_lv MOS. It read 4.86 us a device evaluation here. With all eight cores busy, each evaluation takes about 1.4 times as long (the macro runs of this CI run report 6.7 to 6.9 us an evaluation), and with more runs than cores longer still, so CI starts one job a core. On a slower machine the figures below scale with this one.

The true CPU time of each bench over the run is given in the table below, summed by `tools/bench_cpu.py` from the `cpu_s` that every run prints. The last column scales it to 5.4 us an evaluation, the speed at which the budgets were set, from the 6.8 us an evaluation that the macro runs measured under the same load. CI itself prints the table scaled from the idle speed, 794.5 CPU-minutes in all, which overstates the work because every run shared the cores.

| Bench | Runs | CPU-minutes | At 5.4 us an evaluation |
|---|---|---|---|
| macro | 11 | 475.8 | 377.8 |
| column_mc | 401 | 202.6 | 160.9 |
| retention | 400 | 8.2 | 6.5 |
| model | 5 | 6.8 | 5.4 |
| pulse_ladder | 10 | 6.1 | 4.8 |
| drift | 5 | 5.9 | 4.7 |
| flow | 1 | 2.1 (OpenROAD) | 1.7 |
| fault pullup_source_vss | 200 | 6.9 | 5.5 |
| fault starve0_decimal | 1 | 0.7 | 0.5 |
| logic_reset, logic_tests, fault fsm_no_guard | 1 each | no ngspice run | |
| all | | 715.1 | 567.8 |

Against the budgets, the pulse ladder takes 33 to 41 CPU s a condition (at most 60), the model bench 77 to 88 CPU s a corner (at most 120), and the planted faults 7.6 CPU-minutes together (at most 15). A macro run takes 96231 to 115165 Newton iterations, 31 to 38 CPU-minutes at 5.4 us an evaluation, against its budget of 25, and a column sample about 24.1 CPU s against 20. The whole run is 568 CPU-minutes at 5.4 us an evaluation against 450, and its wall time is 95 minutes against 60. These three misses are listed in `signoff/pending`, and the attempts on them are in the design notes.
