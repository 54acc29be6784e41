========================================
kondor-buffer design review of the plan
========================================

1 Scope
=======

The plan of the macro was reviewed twice before design work, by reading and
arithmetic with no simulation. Each finding below held for the plan as it
stood. The fix is the one carried by the design, and the last column names the
test or run that covers it and its status in this tree. A status of "open"
means the finding is listed in ``signoff/pending``.

2 First review
==============

The findings of the first review are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR1
     - At 0.9 V, ss, -20 C, LE and PCB both followed PULSE while RWL stayed
       high for a row-driver delay. The precharge then fought a conducting read
       stack, RBL recrossed the trip within about 20 ps and the latch could
       close on the wrong value, so every stored 0 read as 1.
     - serious
     - The cycle ends in a fixed order: LE falls, then the word line, and PCB
       turns the precharge on only after a dummy row driver shows a word line
       low. Reads are judged on RBL at the fall of LE.
     - pulse_ladder rows ``order_le_before_wl`` and ``order_wl_before_pcb`` at
       every corner and supply end, met (at least 223 ps); column_mc prints
       ``latch_hold_ps`` (930 to 2040 ps); a unit test judges an RBL that
       recovers after LE falls. Built.
   * - DR2
     - Three code bits that each switch one starving device give equal current
       steps, so the bottom step of a 4x range falls to 12 to 14%. A 15% guard
       then leaves 2.3 to 2.9 standard deviations of read window, and 100
       samples fail with odds of 1 in 6 to 2 in 3.
     - serious
     - The code is decoded into eight one-hot settings, each with its own
       starving device sized for steps of 25 to 30%. Code 0 lies between 1.0
       and 1.6 ns at the slow corner.
     - pulse_ladder rows ``pulse_step_min``, ``pulse_step_max``,
       ``pulse_code0_slow_min``, ``pulse_code0_slow_max`` and
       ``pulse_end7_slow``, all met (steps 25.8 to 29.1%, code 0 1.35 ns,
       code 7 ends 9.36 ns after CLK); row ``read_margin_3sigma`` on
       column_mc, met (159 mV over 47 samples at ss, -20 C). Built.
   * - DR3
     - A pattern bit equal to its power-up value passes its write without the
       cell flipping, so a code can pass while that write still fails.
     - minor
     - The inverse pattern is written to row 15 at code 7 before code 0, and
       before a sweep's code 0.
     - Icarus self-check of the state machine (``tests/test_fsm.py``). Built.
   * - DR4
     - A first pass at code 7 wrapped to code 0. With no pass the end of
       calibration was undefined, and a map such as 0xE8 chose a failing code.
     - serious
     - The guard code is verified with both patterns. A first pass at 7, no
       pass, or a failed verification sets code 7 and CAL_FAIL. BUSY falls in
       every outcome. The bench's rule saturates and flags a chosen code whose
       own bit is 0, and the checker counts all 512 expected bits.
     - Icarus self-check on maps 0x00, 0x80, 0xE0, 0xE8 and every other map;
       unit tests of the rule on the same maps and garbled ones. Built.
   * - DR5
     - The state machine owned the port only until calibration ended, so a
       later sweep never reached the macro and the map read 0x00.
     - serious
     - BUSY covers calibration and every sweep, and the user port reaches the
       macro only while BUSY is low. A sweep overwrites word 15.
     - Icarus self-check with a sweep between user accesses; the macro bench
       runs a sweep after the march (map 255 at tt, 1.2 V). Built.
   * - DR6
     - Every mismatch sample repeated the nominal code search on a bench of 520
       to 620 devices, about 43 s a sample.
     - serious
     - The column bench is cut down, the search runs in one ngspice process
       that stops at the first pass, and the budget is 25 s a sample.
     - column_mc prints ``cpu_s``, the CPU time of its ngspice processes
       (30.3 s a sample on average with eight runs on the eight cores in the
       clean-clone CI run of commit 0d5ac57), and ``code``; goal
       ``code_match_slow`` holds its code equal to the macro's at 0.9 V, ss,
       -20 C, met (code 2 in both). At 5.4 us an evaluation a sample takes
       about 24.1 s, within the 25 s here and over the 20 s now asked
       (listed).
   * - DR7
     - The runs came to 700 to 870 core-minutes, and the macro sequence needed
       more cycles than its cap.
     - serious
     - Budgets as recomputed, faults aimed at short benches, every bench
       printing its cycles and CPU seconds, and one timed whole run.
     - Wall time and true CPU time of each bench recorded in the README
       (95 minutes and 715 CPU-minutes on 8 cores for commit 0d5ac57, the
       macro runs 476 of them). Built, but over the budgets (open, listed).
   * - DR8
     - The binding stage budgets add to 6.0 ns, so the 5 ns stretch row had no
       budget of its own.
     - minor
     - A stretch split adding to 4.8 ns, and the macro bench prints every
       stage delay beside ``t_access_ns``.
     - Stretch row ``read_access_5ns``, met at 0.9 V, ss, -20 C (3.71 ns,
       stages 0.72, 1.27, 0.71, 0.21 and 0.80 ns, sign-off run).

3 Second review
===============

The cases of the second review are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R2.1
     - A checkerboard depends only on the word's parity and the column, so a
       predecoder that ignores A1 (words 0 and 2 selected together) still
       reads back all 512 bits correctly.
     - serious
     - The macro bench writes the checkerboard, then goes up the addresses
       reading each word and writing its inverse, then down reading each
       inverse and writing the checkerboard back. Any two words that share a
       row then disagree on a read.
     - Icarus self-check with a memory whose decoder aliases two words. Built.
   * - R2.2
     - The code is chosen once. A slow die calibrated at 1.32 V and 85 C that
       later runs at 0.9 V and -20 C may need a longer code, while BUSY and
       CAL_FAIL stay low.
     - serious
     - Runs that hold the code chosen at one end of supply and temperature
       while the pattern runs at the other, both ways. No failure was found,
       so no recalibration request was added.
     - Bench ``drift`` and row ``drift_failures`` at every process corner.
       Built, see section 4.
   * - R2.3
     - At a corner where only code 7 passes, the state machine raises CAL_FAIL
       and the map is 0x80, yet the bench's rule saw nothing wrong and every
       row passed.
     - serious
     - ``code_error`` is at least 1 whenever CAL_FAIL is high, no code passes,
       the first pass is code 7, or the chosen code's own bit is 0.
     - Unit tests of ``code_error``; row ``code_matches_sweep``. Built.
   * - R2.4
     - The user port was both passed straight to the macro and registered on
       the falling edge, two readings that put a read one cycle apart.
     - minor
     - The user port reaches the macro through a combinational multiplexer, so
       its setup and hold are to the rising clock edge. Only the state
       machine's own outputs change on the falling edge.
     - Icarus self-check of the multiplexer. A test with late-arriving user
       inputs belongs to the cocotb bench, which is not built yet (listed).

4 Drift after calibration
=========================

The drift bench keeps a corner's process, finds the code on the nominal
column at 85 C and 1.32 V and at -20 C and 0.9 V, and judges each code at the
other end. Every process corner chose the same code at both ends, and no read
or write failed in either direction. The delay line slows down with the cell,
so the feared direction (calibrated hot at the high rail, run cold at the low
rail) has the larger margin. The tighter direction is the reverse, where the
guard step leaves 130 to 170 ps between the sense output switching and LE
falling at tt, ff and fs. The figures and their run are given in the README.

Mismatch on top of drift, and the two other ends of the range (1.32 V at
-20 C, 0.9 V at 85 C other than the fs corner), were not run.

5 Review of the first landing
=============================

The first landed tree was read and run once more, and its findings are given
in the table below with the fix that this tree carries.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R3
     - With the bridges mended the macro passes at tt, 1.2 V, but at 0.9 V it
       stops on a vanishing timestep inside a write cycle at every corner,
       and reltol = 1e-4 completes tt, 0.9 V at 1.8 times the CPU time, too
       much for eleven runs in CI.
     - serious
     - A long step across the end of the word-line pulse gave a Newton
       iterate that was NaN at every node, and ngspice retried every shorter
       step from it (design notes, section 2). The macro bench now takes a
       maximum step of 0.25 ns, with KLU as its solver.
     - kb_wl_pulse alone, at ss and sf, -20 C, 0.9 V, passes fourteen cases,
       five of which stopped with a 1 ns step. The macro bench runs to the
       end at all eleven conditions (README, section 2.1). Mended. Its CPU
       time, 31 to 38 minutes a run at 5.4 us an evaluation, is over its
       budget of 25 minutes (open, listed).
   * - R1
     - kb_wl_pulse took CODE straight from the state machine, which changes
       it on the falling edge, so a code-7 pulse at the slow corner finished
       at the next access's code.
     - serious
     - CODE is captured in kb_control with the address on the rising edge.
       The code decoder and starved delay were rebuilt so that the selects
       settle before the ramp starts (design notes, section 1).
     - pulse_ladder row ``code_change_in_access``: a code-7 access whose CODE
       goes to 0 at the falling edge keeps the code-7 width within 2%, met
       at every corner and supply end (at most 0.03%). The ladder deck now
       drives the real kb_control. Fixed.
   * - R2
     - LE opened in every access, so Q showed 1 after each write.
     - serious
     - LE's gate takes PULSE, RE and the early ramp detector, so the latch
       opens only in reads.
     - pulse_ladder rows ``le_shut_in_write`` and ``le_shut_deselected``
       (LE below 0.04% of VDD, every corner and supply end); macro row
       ``q_held_in_writes`` counts Q bits that change in write or deselected
       cycles in the checker, at every macro condition. Fixed.
   * - R4
     - The read was judged on the sense output so, while the latch node x
       lagged it by about 0.1 ns through a weak pass gate at 0.9 V, ss,
       -20 C.
     - serious
     - x is driven by its own clocked inverter from RBL. The read is judged
       where x crosses, and the column bench keeps its step at 19 ps or less
       around the read of 0.
     - column_mc row ``le_slack``: LE falls at least 100 ps after x crosses,
       in every sample at ss, -20 and 85 C and ff, -20 and 85 C, 0.9 V
       (510 ps on the nominal column at ss, -20 C). Fixed.
   * - R5
     - A part calibrated hot on the high rail and run cold on the low rail
       reads at its first passing code, and the drift row judged only the
       nominal column.
     - serious
     - Mismatch samples are judged cold at the code found hot
       (``make drift-mc``, outside CI).
     - 0 failures in the 100 ss and 98 sf samples judged. Open, because
       two sf samples found no operating point for the DC trip sweep and
       were not judged.
   * - R6
     - The flow's constraint claimed that Q holds for 1.0 ns after the
       clock edge, which no run measured.
     - serious
     - The state machine takes Q on the falling edge, and the constraint
       gives Q a minimum delay of zero.
     - Flow rows at the slow and fast Liberty with 5% derate, met (setup
       slack 1.90 and 1.85 ns). Fixed.
   * - R7
     - Every bench drove D with the word being read, so a write word line
       that opened in a read was invisible.
     - serious
     - D is the inverse of the expected word in every read, in the state
       machine, the macro checker and the column bench.
     - Macro row ``wwl_low_in_reads`` (every write word line below 10% of
       VDD in every read cycle, every macro condition); Icarus self-check
       with a macro whose write wins over a read. Fixed.
   * - R8
     - The column bench drove PULSE and LE with a fraction of the macro's
       load and CLKG, RE and WE with ideal timing.
     - serious
     - The column bench hangs the gates of the blocks that it leaves out,
       read from the cells, and kb_macro's wires on every shared line, and
       takes CLKG, RE and WE from a slice of kb_control.
     - Every column_mc row. Own goal ``access_match_slow_pct`` compares the
       column bench's read access with the macro's at 0.9 V, ss, -20 C.
       Fixed.
   * - R9
     - Q follows the open latch in a read, so in a read of 0 it can rise
       with LE and fall once RBL has discharged.
     - minor
     - Q is undefined from CLK until the read access time in a read. The
       access is measured at the last crossing of Q.
     - Stated in the README, section 1. Answered.
   * - R10
     - A column_mc sample took up to 43 CPU s at ss, -20 C.
     - minor
     - The code search runs without the fine-step window and stops a code
       whose read of 0 failed at 61 ns, which cut its Newton iterations from
       9580 to 5879 at ss, -20 C. The DC trip sweep's operating point is
       most of the rest.
     - Open, listed with its figure (about 24.1 CPU s at 5.4 us an
       evaluation in the clean-clone CI run of commit 0d5ac57, after the
       breakpoints moved to 72 ps and the trip sweep's start to KLU).
   * - R11
     - The ladder assumed 0.5 ns from CLK to CLKG, its dummy word line had
       half the load of a real one, kb_macro had no wire on CLKG or the
       code, and a comment on the row driver was wrong.
     - minor
     - The ladder drives the real kb_control, the dummy line carries 16
       read-access gates of the bitcell, CLKG and the captured code have
       wire loads, and the comment was corrected. The two order figures are
       separate (240.5 and 202.7 ps at ff, 85 C, 1.32 V).
     - pulse_ladder rows at every corner and supply end. Fixed.


6 Review of the second landing
==============================

The second landed tree was read and run once more, with the whole macro at
tt, 1.2 V, the drawn column's extraction, and the column, drift and ladder
benches at the corners. Its findings are given in the table below. Only R16
is taken in this tree, and the others are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R12
     - The far-cell read at 0.9 V, ss, -20 C takes 1.795 ns on the
       extraction of the first drawing against 1.020 ns on the schematic,
       because RBL and the latch node climb to a routing channel below the
       array. With the drawn loads the column bench finds code 4 and 4.58 ns.
     - serious
     - Redraw the sense at the cell pitch with RBL on short Metal2, and put
       the extraction into every bench.
     - Open. The column is redrawn with its periphery inside the cell pitch
       (read_far_cell 1.337 ns extracted), but the benches of the macro's
       configuration still simulate the schematic.
   * - R13
     - Every word line carries 6 fF where the drawn pitch gives about 30 fF
       of RWL and 34 fF of WWL wire a row, with 14 fF of coupling between
       them.
     - serious
     - The drawn word-line loads and coupling in kb_macro, the column bench
       and the dummy word line.
     - Open.
   * - R14
     - With the drawn loads, a code found cold on the low rail loses its
       guard step hot on the high rail at fs and ff.
     - serious
     - A pulse that tracks the read path over supply and temperature, and
       drift and mismatch on drift in both directions at every process.
     - Open.
   * - R15
     - At ff, 1.32 V, 85 C the latch closes about 94 ps after its node
       settles, and no row looks there.
     - serious
     - le_slack and read_margin_3sigma also at ff_hot, 1.32 V, with the
       slack taken at x's 90% point.
     - Open.
   * - R16
     - CI did not fit its time on an eight-core machine, and the CPU figures
       of the project were elapsed time.
     - serious
     - Every bench prints the CPU time of its own ngspice processes. The
       macro bench integrates with the trapezoidal rule. The column bench
       places its breakpoints 72 ps apart and starts its trip sweep on KLU
       with gmin stepping. The pulse ladder runs on a typed-out control
       slice at a 200 ps step, the model bench fits its parameters from
       short block runs, and the faults are aimed at rows with few runs.
     - README, section 6, from the clean-clone CI run of commit 0d5ac57:
       95 minutes and 568 CPU-minutes at 5.4 us an evaluation. The pulse
       ladder, model and fault budgets are met. The macro run, the column
       sample, the whole run and its wall time are not, and are listed.
   * - R17
     - read_margin_3sigma measures x's switching level, not the read's slack.
     - minor
     - Judge the read margin against x's own switching level as well.
     - Open.
   * - R18
     - The pulse ladder loads LE with 9.6 um of PMOS gate and PCB with 16 um,
       where the macro has 14.4 and 9.6 um.
     - minor
     - The macro's loads in the ladder deck.
     - Open.
   * - R19
     - The first code-0 pulse after code 7 is 0.504 and 0.508 ns against
       0.488 ns, and no ladder case measures it.
     - minor
     - A ladder case for it.
     - Open.
   * - R20
     - The column bench has no data flop and flips D at the falling edge.
     - minor
     - A data flop, with D changed only at the clock edge.
     - Open.
   * - R21
     - No row checks unselected word lines in write cycles, a design note on
       sweep maps with gaps reads as current, and the configurations state
       reltol 1e-4 where the decks set 1e-3.
     - minor
     - An own row, the note and the stated reltol mended.
     - Open.
   * - R22
     - At ss, 0.9 V, -20 C code 1 passes within the simulator's accuracy, so
       a change of settings can flip the sweep map between 254 and 252.
     - minor
     - Keep the bench settings fixed between calibration and sweep, and
       check any change of settings against the maps at every condition.
     - The macro bench keeps gear and its settings. The trapezoidal rule,
       tried under a changed march order, stopped at four of thirteen runs
       and was not taken (design notes). Open.
