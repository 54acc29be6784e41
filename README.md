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
 +--+-------+------------------------+--------------+
    | CLK   | CEN WEN A D            | CODE[2:0]
 +--v-------v-----------+      +-----v----------------+
 | kb_control           |CLKG  | kb_wl_pulse          | PULSE, LE, PCB
 | input flops, gating  |----->| replica start delay, |-------------------+
 +--+----------------+--+      | starved delay,       |                   |
    | AL, RE, WE     | DL      | dummy row driver     |                   |
 +--v---------------+|         +----------------------+                   |
 | kb_row_decoder   ||        RWL[15:0] WWL[15:0]     +-------------------v------+
 | 2 kb_predecoder  |+------------------------------->| 16 x kb_column           |--> Q[15:0]
 | 16 kb_row_driver |-------------------------------->| 16 kb_bitcell, precharge |
 +------------------+                                 | and sense, write driver  |
                                                      +--------------------------+
```

## 2 Results

Every figure below was measured on the schematic, with estimated wire loads, since no block is drawn yet. Each names its run: `signoff sim` of one bench on 2026-12-24, at the conditions of its rows, except the pulse-ladder rows, which come from `signoff run --only spec` of a configuration that held those rows alone. Rows of the whole macro are listed in section 2.2. The block benches were also run once at the crossings of the supply and temperature ranges, outside CI, and `doc/crossings.md` gives those figures. Rows that are not met, and parts that are not built yet, are listed with their reasons in `signoff/pending`.

### 2.1 Blocks

The figures of the column, pulse-generator, retention and drift benches are given in the table below.

| Row | Condition | Limit | Value | Source | Run |
|---|---|---|---|---|---|
| column_mismatch (read or write failures) | 0.9 V, ss and ff, -20 and 85 C | 0 | 0 | schematic | sign-off run, 100 samples a condition |
| read_margin_3sigma (own) | same | at least 100 mV | 158 mV (ss, -20 C) | schematic | same |
| column_code_slow (own) | 0.9 V, ss, -20 C | at most 6 | 2 | schematic | sign-off run, nominal |
| retention | 0.55 V, 85 C, ss and ff | 0 bits | 0 | schematic | sign-off run, 100 samples a corner |
| retention_045 (stretch) | 0.45 V, 85 C, ss and ff | 0 bits | 0 | schematic | same |
| drift_failures (own) | every process, 85 C 1.32 V against -20 C 0.9 V | 0 | 0 | schematic | drift sim, five process corners |
| pulse_step_min (own) | every corner, 0.9 and 1.32 V | at least 25% | 25.8% | schematic | pulse-ladder rows, signoff run --only spec |
| pulse_step_max (own) | same | at most 30% | 29.1% | schematic | same |
| pulse_code0_slow (own) | 0.9 V, ss, -20 C | 1.0 to 1.6 ns | 1.35 ns | schematic | same |
| pulse_end7_slow (own) | 0.9 V, ss, -20 C | at most 12 ns | 9.36 ns | schematic | same |
| order_le_before_wl (own) | every corner, 0.9 and 1.32 V | at least 0 ps | 223 ps | schematic | same |
| order_wl_before_pcb (own) | same | at least 0 ps | 223 ps | schematic | same |
| logic_reset | Icarus, 120 cycles from reset | 0 outputs | 0 | RTL | sign-off run |
| flow_route | stock OpenROAD flow | 0 | 0 | routed netlist | sign-off run |
| flow setup and hold slack | slow and fast Liberty, 5% derate | at least 0 ns | setup 3.65 and 4.89 ns, hold 0.38 and 0.13 ns | routed netlist | sign-off run |
| logic_area (stretch) | placed cells | | 7100 um2 | routed netlist | sign-off run |

### 2.2 Whole macro

The macro bench ran to the end of its sequence at every corner and at both ends of the supply. Its figures are given in the table below, from the sign-off run of section 2.3. `signoff sim` of the macro bench on the same deck gave the same figures at the seven conditions where it was run to the end beforehand. The CPU time is ngspice's analysis time of the run while twelve runs shared the eight cores. Every figure is from the schematic.

| Condition | Bit errors | Calibration cycles | Code | Sweep map | Code error | Read access (ns) | Access energy (pJ) | Leakage (nA a bit) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0 | 13 | 1 | 255 | 0 | 1.21 | 1.79 | 0.125 | 4488 |
| tt, 0.9 V, 27 C | 0 | 17 | 2 | 254 | 0 | 2.54 | 0.98 | 0.073 | 4488 |
| tt, 1.32 V, 27 C | 0 | 13 | 1 | 255 | 0 | 1.00 | 2.18 | 0.169 | 4432 |
| ss, 0.9 V, -20 C | 0 | 17 | 2 | 254 | 0 | 3.71 | 0.98 | 0.013 | 4483 |
| ss, 1.32 V, -20 C | 0 | 17 | 2 | 254 | 0 | 1.17 | 2.16 | 0.034 | 4855 |
| ff, 0.9 V, 85 C | 0 | 13 | 1 | 255 | 0 | 1.87 | 1.02 | 4.785 | 4049 |
| ff, 1.32 V, 85 C | 0 | 13 | 1 | 255 | 0 | 0.87 | 2.30 | 6.414 | 4254 |
| sf, 0.9 V, -20 C | 0 | 17 | 2 | 254 | 0 | 2.75 | 0.99 | 0.027 | 4566 |
| sf, 1.32 V, -20 C | 0 | 13 | 1 | 255 | 0 | 0.97 | 2.18 | 0.073 | 4511 |
| fs, 0.9 V, 85 C | 0 | 13 | 1 | 255 | 0 | 2.42 | 0.99 | 1.228 | 4119 |
| fs, 1.32 V, 85 C | 0 | 17 | 2 | 254 | 0 | 1.06 | 2.21 | 1.703 | 4592 |

Against the limits, the table gives the following. At 0.9 V, ss, -20 C the read access is 3.71 ns (limit 8 ns, and 5 ns for the stretch row) and the code is 2 (limit 6), the same code that the column bench finds there. Every condition reads all 512 bits without error, takes at most 17 cycles to calibrate (limit 64) and chooses the code that the rule gives on its own sweep map. At tt, 1.2 V the standby leakage is 0.125 nA a bit (limit 1.5 nA) and the access energy 1.79 pJ (limit 3 pJ).

The stage delays of the slowest read at 0.9 V, ss, -20 C are 0.72 ns from CLK to CLKG, 1.27 ns to PULSE, 0.71 ns to RWL at 90%, 0.21 ns to the sense trip and 0.80 ns to Q. At tt, 1.2 V they are 0.23, 0.41, 0.24, 0.07 and 0.26 ns.

### 2.3 Sign-off run

The whole CI script was run once on a clean clone of commit 224f60a on 2026-12-24, with an empty HOME and a copy of the shared folder beside it. Its verdict was SIGNOFF OPEN, with the two open items being the model and the logic bench, which are on the pending list. It took 92 min 7 s of wall time on 8 cores, with twelve runs at a time. That is within the 120 minutes that CI allows but over the 75 minutes that the plan budgets, because every macro run now goes to its end. The run time of each bench is given in the table below as the sum of ngspice's analysis time over its runs. With twelve runs on eight cores this is about 1.5 times the CPU time of an idle machine, which is about 50 minutes a macro run.

| Bench | Runs | Core-minutes |
|---|---|---|
| macro | 11 | 814 |
| column_mc | 401 | 231 |
| retention | 400 | 6 |
| pulse_ladder | 10 | 5 |
| drift | 5 | 3 |

The figures of section 2.1 from the previous sign-off run held in this one (column_mismatch 0 failures, read_margin_3sigma 158 mV, column_code_slow 2, retention 0 bits, flow area 7100 um2). The commits after it change only README.md.

## 3 Verification

Every bench is a plain ngspice deck or a Python command that `signoff` runs at the corners of its rows. The macro bench powers the whole macro up from 0 V with no operating point, releases reset, lets the calibration state machine choose the code, runs a march on all 16 words (checkerboard written to every word, then up the addresses reading each word and writing its inverse, then down reading every inverse), requests an eight-code sweep, and stops the clock for an idle tail. The state machine and the bench's pattern checker run in Icarus inside ngspice (d_cosim), and every input reaches the macro through a kit buffer. The column bench finds the corner's code on the nominal column with the state machine's rule and then judges one mismatch sample with the Python measurement in `kondor/`. The drift bench finds the code at one end of supply and temperature and judges it at the other. The retention bench lowers the supply of a column that holds a checkerboard to the standby level for 2 us and reads its cells back.

A read fails when the read bitline is less than 100 mV past the sense trip at the fall of LE. The trip of each sample is taken from its own inverter in the same run, both as its DC trip and as the bitline level at which its output actually switched, and the stricter of the two is used for each read. A write fails when the node written high ends below 80% of VDD or the node written low ends above 20%.

## 4 Set-up

On a fresh machine, the macro bench at the typical corner and the tests run with the two commands below. The first builds the Icarus image of the calibration logic and its bench checker, then simulates the whole macro. The second runs the measurement's unit tests and the self-check of the calibration logic.

```
make macro-tt
make test
```

The project needs `signoff`, the sign-off command installed on this machine. `make signoff` runs it whole on `signoff/kondor_buffer.toml`, and its last line is the verdict. Only SIGNOFF PASS is signed off. The figures that are not met yet, and the parts that are not built yet, are listed in `signoff/pending`, which every run prints.

Python 3.11 with numpy and pytest is used by the measurements and tests. scipy, which the specification names, is not imported by any file, so it is not installed.
