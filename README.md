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

Every figure in sections 2.1 and 2.2 was measured on the schematic with estimated wire loads. The column is drawn, and its own figures on the extracted layout are given in section 2.3, but the macro and column benches do not simulate the extraction yet (listed in `signoff/pending`). Each figure names its run. Unless a row says otherwise, it comes from the clean-clone sign-off run of section 2.5. The block benches were also run at the crossings of the supply and temperature ranges, outside CI, and `doc/crossings.md` gives those figures. Rows that are not met, and parts that are not built yet, are listed with their reasons in `signoff/pending`.

### 2.1 Blocks

The figures of the column, pulse-generator, retention, drift and logic benches are given in the table below. A row marked own is the project's, and the others are the specification's.

| Row | Condition | Limit | Value | Source | Run |
|---|---|---|---|---|---|
| column_mismatch (read or write failures) | 0.9 V, ss and ff, -20 and 85 C | 0 | 0 | schematic | sign-off run, 100 samples a condition |
| read_margin_3sigma (own) | same | at least 100 mV | 160.5 mV (ss, -20 C) | schematic | same |
| le_slack (own), LE fall after the latch node | same, every sample | at least 100 ps | 258 ps (ff, 85 C) | schematic | same |
| column_code_slow (own) | 0.9 V, ss, -20 C | at most 6 | 2 | schematic | sign-off run, nominal |
| column_access_slow (own) | 0.9 V, ss, -20 C | at most 8 ns | 3.68 ns | schematic | same |
| retention | 0.55 V, 85 C, ss and ff | 0 bits | 0 | schematic | sign-off run, 100 samples a corner |
| retention_045 (stretch) | 0.45 V, 85 C, ss and ff | 0 bits | 0 | schematic | same |
| drift_failures (own) | every process, 85 C 1.32 V against -20 C 0.9 V | 0 | 0 at ss, ff, sf and fs | schematic | `signoff sim`, note below |
| pulse_step_min (own) | every corner, 0.9 and 1.32 V | at least 25% | 25.0% (fs, 1.32 V) | schematic | sign-off run |
| pulse_step_max (own) | same | at most 30% | 29.8% (tt, 0.9 V) | schematic | same |
| pulse_code0_slow (own) | 0.9 V, ss, -20 C | 1.0 to 1.6 ns | 1.32 ns | schematic | same |
| pulse_end7_slow (own) | 0.9 V, ss, -20 C | at most 12 ns | 9.32 ns | schematic | same |
| order_le_before_wl (own) | every corner, 0.9 and 1.32 V | at least 0 ps | 240.5 ps (ff, 1.32 V) | schematic | same |
| order_wl_before_pcb (own) | same | at least 0 ps | 202.7 ps (ff, 1.32 V) | schematic | same |
| code_change_in_access (own) | same | within 2% of code 7 | at most 0.03% | schematic | same |
| le_shut_in_write and le_shut_deselected (own) | same | at most 10% of VDD | at most 0.033% | schematic | same |
| logic_reset | Icarus, 120 cycles from reset | 0 outputs | 0 | RTL | sign-off run |
| flow_route | stock OpenROAD flow | 0 | 0 | routed netlist | sign-off run |
| flow setup and hold slack | slow and fast Liberty, 5% derate | at least 0 ns | setup 1.90 and 1.85 ns, hold 0.40 and 0.14 ns | routed netlist | sign-off run |
| logic_area (stretch) | placed cells | | 7337 um2 | routed netlist | sign-off run |

Every one of the 400 column samples was judged in the sign-off run of section 2.5. The retention figures come from the sign-off run's 400 retention runs, which lost no bit. The drift, pulse-ladder, flow and reset rows were met in the sign-off run too. The figures given for them come from `signoff sim` of the same benches on this tree: the pulse ladder at all ten conditions, drift at the four process corners of `doc/crossings.md`, and the flow once.

### 2.2 Whole macro

The macro bench ran to the end of its sequence at every corner and at both ends of the supply. Its figures are given in the table below. The CPU time is ngspice's analysis time of the run while twelve runs shared the eight cores.

| Condition | Bit errors | Calibration cycles | Code | Sweep map | Code error | Q changes in writes | Highest WWL in reads (% VDD) | Read access (ns) | Access energy (pJ) | Leakage (nA a bit) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0 | 17 | 2 | 254 | 0 | 0 | 0.99 | 1.28 | 1.95 | 0.143 | 3582 |
| tt, 0.9 V, 27 C | 0 | 17 | 2 | 254 | 0 | 0 | 0.85 | 2.66 | 1.06 | 0.085 | 3446 |
| tt, 1.32 V, 27 C | 0 | 17 | 2 | 254 | 0 | 0 | 1.06 | 1.06 | 2.38 | 0.191 | 3698 |
| ss, 0.9 V, -20 C | 0 | 17 | 2 | 254 | 0 | 0 | 0.55 | 3.89 | 1.05 | 0.018 | 3575 |
| ss, 1.32 V, -20 C | 0 | 17 | 2 | 254 | 0 | 0 | 0.83 | 1.24 | 2.36 | 0.041 | 3807 |
| ff, 0.9 V, 85 C | 0 | 17 | 2 | 254 | 0 | 0 | 1.20 | 1.90 | 1.11 | 4.782 | 3200 |
| ff, 1.32 V, 85 C | 0 | 17 | 2 | 254 | 0 | 0 | 1.54 | 0.91 | 2.51 | 6.438 | 3386 |
| sf, 0.9 V, -20 C | 0 | 17 | 2 | 254 | 0 | 0 | 0.85 | 2.88 | 1.07 | 0.037 | 3524 |
| sf, 1.32 V, -20 C | 0 | 17 | 2 | 254 | 0 | 0 | 1.04 | 1.03 | 2.38 | 0.093 | 3724 |
| fs, 0.9 V, 85 C | 0 | 17 | 2 | 254 | 0 | 0 | 0.85 | 2.52 | 1.07 | 1.244 | 3325 |
| fs, 1.32 V, 85 C | 0 | 17 | 2 | 254 | 0 | 0 | 1.19 | 1.10 | 2.42 | 1.733 | 3551 |

Against the limits, the table gives the following. At 0.9 V, ss, -20 C the read access is 3.89 ns (limit 8 ns, and 5 ns for the stretch row) and the code is 2 (limit 6), the same code that the column bench finds there. Every condition reads all 512 bits without error, takes 17 cycles to calibrate (limit 64) and chooses the code that the rule gives on its own sweep map. No Q bit moves in a write or deselected cycle, and no write word line rises above 1.6% of VDD in a read. At tt, 1.2 V the standby leakage is 0.143 nA a bit (limit 1.5 nA) and the access energy 1.95 pJ (limit 3 pJ).

The stage delays of the slowest read at 0.9 V, ss, -20 C are 0.82 ns from CLK to CLKG, 1.24 ns to PULSE, 0.70 ns to RWL at 90%, 0.25 ns to the sense trip and 0.88 ns to Q. At tt, 1.2 V they are 0.26, 0.41, 0.24, 0.09 and 0.28 ns. The column bench's own read access there is 3.68 ns, 5.5% below the macro's (goal access_match_slow_pct, at most 10%).

### 2.3 Drawn column

kb_column is drawn by `layout/kb_column.py` from the kit's MOS PCells and judged in its own configuration, `signoff/kb_column.toml`, shown below. The sixteen cells are 8.6 by 2.45 um each, with substrate and well ties in every row. The sense and the write driver are each one row of devices, about 3.5 cell pitches wide, so the drawn column measures 30.5 by 73.2 um.

![kb_column layout](doc/kb_column_layout.png)

The figures of that configuration are given in the table below.

| Check or row | Condition | Limit | Value | Source |
|---|---|---|---|---|
| drc | kit rule deck | 0 errors | 0 | layout |
| lvs | against cells/kb_column.spice | match | match, 156 devices, 42 ports | layout |
| read_far_cell (own) | 0.9 V, ss, -20 C | at most 3.2 ns | 1.80 ns | extracted |
| wiring capacitance | whole column | | 204 fF | extracted |
| missing_well_tie (planted fault) | | caught | caught by LVS | layout |

The same read takes 1.02 ns on the schematic (`signoff sim` of the same bench with `--schematic`). The long tracks of the sense and write-driver rows carry most of the difference (RBL 22.4 fF, so 11.6 fF, x 12.3 fF), which is why the macro does not take the extraction yet.

### 2.4 Mismatch on top of drift

`make drift-mc` judges mismatch samples at -20 C, 0.9 V with the code that the nominal column chooses at 85 C, 1.32 V. It is too long for CI and was run once with `signoff sim` on 2026-12-25, on this tree. Its figures are given in the table below.

| Process | Samples judged | Code found hot | Failures | Smallest read margin | Smallest LE slack |
|---|---|---|---|---|---|
| ss | 100 of 100 | 2 | 0 | 162 mV | 412 ps |
| sf | 98 of 100 | 2 | 0 | 195.5 mV | 339.5 ps |

At sf, two samples stopped because the DC trip sweep found no operating point, by gmin stepping or by source stepping, and they were not judged.

### 2.5 Sign-off run

The whole CI script was run once on a clean clone of commit 5c1e5f4 on 2026-12-25, with an empty HOME and a copy of the shared folder beside it. It took 83 minutes, which is over the 75-minute budget and within the 120-minute limit, and it ended in SIGNOFF OPEN. The drawn column's configuration ended in SIGNOFF PASS within its first minute. In the macro's configuration 33 of the 35 rows passed, and the two rows of the model and the logic bench failed as listed in `signoff/pending`. The eleven macro runs ended 54 to 64 minutes after the start, and the last column samples at 83 minutes. The CPU time of each bench over the run is given in the table below, summed from ngspice's logs by `tools/bench_cpu.py`, with twelve runs sharing the eight cores.

| Bench | Runs | CPU-minutes |
|---|---|---|
| macro | 11 | 647.0 |
| column_mc | 401 | 275.1 |
| pulse_ladder | 10 | 29.4 |
| drift | 5 | 5.7 |
| retention | 400 | 4.9 |
| flow | 1 | no ngspice run |
| logic_reset | 1 | no ngspice run |

With the cores shared this way, a run costs more CPU time than it does with fewer runs beside it. The macro run at ff, 0.9 V, 85 C took 3200 CPU s here and 1968 s with three other macro runs and a few short column runs beside it on the same day (`doc/crossings.md`). A column sample at ss, -20 C took a median of 47.5 CPU s here, against 19 to 40 s with eight to nine runs on the eight cores.

## 3 Verification

Every bench is a plain ngspice deck or a Python command that `signoff` runs at the corners of its rows. The macro bench powers the whole macro up from 0 V with no operating point, releases reset, lets the calibration state machine choose the code, runs a march on all 16 words (checkerboard written to every word, then up the addresses reading each word and writing its inverse, then down reading every inverse), requests an eight-code sweep, and stops the clock for an idle tail. The state machine and the bench's pattern checker run in Icarus inside ngspice (d_cosim), and every input reaches the macro through a kit buffer. The column bench finds the corner's code on the nominal column with the state machine's rule and then judges one mismatch sample with the Python measurement in `kondor/`. The drift bench finds the code at one end of supply and temperature and judges it at the other. The retention bench lowers the supply of a column that holds a checkerboard to the standby level for 2 us and reads its cells back.

A read fails when the read bitline is less than 100 mV past the sense trip at the fall of LE. The trip of each sample is taken from its own circuit in the same run, both as the DC trip of the sense inverter and as the bitline level at which the latch node actually switched, and the stricter of the two is used for each read. LE must also fall at least 100 ps after the latch node crosses half the supply. During a read, D carries the inverse of the stored bit, so a write word line that opened in a read would show. A write fails when the node written high ends below 80% of VDD or the node written low ends above 20%.

The macro bench's checker also counts the Q bits that move in write or deselected cycles, and the bench saves every write word line and reports the highest one in a read cycle. The pulse-ladder deck drives the pulse generator through kb_control, and changes CODE from 7 to 0 at the falling edge of a code-7 access to show that the pulse keeps its code.

## 4 Set-up

On a fresh machine, the macro bench at the typical corner and the tests run with the two commands below. The first builds the Icarus image of the calibration logic and its bench checker, then simulates the whole macro. The second runs the measurement's unit tests and the self-check of the calibration logic.

```
make macro-tt
make test
```

`make all` also draws the column (`build/layout/kb_column.gds`), which needs the klayout Python module, and `make layout-png` redraws its picture in `doc/`. `make drift-mc` runs the mismatch samples on top of drift of section 2.4, which took 31 minutes with three jobs beside other runs. `make pulse-skew` runs the pulse ladder with the ramp capacitor and the starving devices at opposite process corners (`doc/crossings.md`, section 4). `python3 tools/bench_cpu.py` sums ngspice's CPU time of each bench over a sign-off run's folder, `build/signoff/kondor_buffer` by default.

The project needs `signoff`, the sign-off command installed on this machine. `make signoff` runs it whole on `signoff/kondor_buffer.toml`, CI runs it on both configurations side by side, `signoff/kondor_buffer.toml` and `signoff/kb_column.toml`, and prints each log when its run ends. The last line of each run is the verdict. Only SIGNOFF PASS is signed off. The figures that are not met yet, and the parts that are not built yet, are listed in `signoff/pending`, which every run prints.

Python 3.11 with numpy and pytest is used by the measurements and tests. scipy, which the specification names, is not imported by any file, so it is not installed.
