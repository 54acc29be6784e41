# kondor-buffer design notes

Each note records a failure met while designing the macro, with its cause and the fix that was taken.

## 1 Circuits

**Slow sense at 0.9 V, ss, -20 C.** The sense PMOS barely conducted until RBL was about 0.35 V below VDD, so the sense output lagged RBL and the first cut misread at a 1.3 ns pulse with RBL already past the static trip. The read stack was widened to 0.5 um at L = 0.2 um and the sense PMOS drawn at L = 0.2 um, where this process gives more current near threshold.

**Latch closed before the data arrived.** With a clocked inverter at the latch input, a read was lost when LE fell within about 0.2 ns of the sense output crossing. A pass gate now puts the sense output straight onto the storage node.

**Floating write bitline.** Without the two PMOS gated by WE, the bitline that was written low stayed low after WE fell. Both bitlines are now pulled back to VDD between writes.

**Static trip far from the dynamic one.** At ss, -20 C the sense output crosses VDD/2 only when RBL is near 0.2 V, while the DC trip of the same inverter is 0.50 V. A judge based on the DC trip alone would pass reads that the latch gets wrong. The read of a 0 is therefore judged against the lower of the DC trip and the RBL level at which the sample's own sense output switched, and the read of a 1 against the higher.

**Glitch on Q.** The latch is transparent while LE is high, so Q goes high when LE rises and falls again once RBL has discharged. The access time is taken at the last crossing of Q in the cycle. LE also opens in write cycles, where the bitline stays precharged, so Q reads 1 after every write until the next read.

**Ladder spanned only 1.6x.** About 1 ns of fixed gate delay on the path that ends the pulse swamped the starved part at ss, -20 C. A NAND done latch, a NAND3 PULSE gate fed straight from the ramp detector, a one-stage driver and a ramp starved on its rising edge gave the 5.6x ladder.

**Start delay of 2.5 ns.** Too many loaded stages stood in for the decoder path. The set gate and cycle latch now stand in for the flop, followed only by the NAND2 and NOR2 with their loads, which gives 1.18 ns at ss, -20 C.

**LE fell after PULSE.** Both shared one ramp detector through paths of equal depth. LE now has its own detector with a lower trip.

**Step spread over the corners.** Starving devices of 0.19 to 0.26 um spread steps 6 and 7 by 5% across corners, and mixing L = 1 um and 2 um broke tracking of the 4 to 5 step. All eight devices are now at L = 1 um and at least 0.35 um wide, with the ramp capacitor doubled and the ramp switch widened to 4 um.

**Code held only until the falling edge.** CODE must stay stable from CLKG rising until PULSE falls. Code 7 ends 9.4 to 9.6 ns after CLK at 0.9 V, ss, -20 C, and the state machine changes CODE on the falling edge at 10 ns, so about 0.4 ns was left there. CODE is now captured in kb_control with the address on the rising edge.

**Code decoder too slow for a code taken at the edge.** Once CODE came from the flops, the old static decoder, with 0.3 um devices driving starving-device gates of up to 3.5 by 1 um, settled its selects about 2.4 ns after CLK at 0.9 V, ss, -20 C, while the ramp starts 1.7 ns after CLK. Steps of 2 to 51% came out. The old ladder deck changed CODE 4 ns before the edge and never showed it. The starving devices now have their gates tied low and each reaches the starve node through a 0.13 um PMOS switch of the same width, which cuts the decoder's load 7.7 times, so two gates drive the selects. The ramp switch opens two inverters after pulse_n, which leaves 94 ps between the selects settling and the ramp starting at ff, 85 C, 1.32 V.

**First pulse at a new code off by 1.2%.** A select edge coupled into the starve node about 100 ps before the ramp started, and only the chosen starving device restored it, so the first pulse at a new code differed from the next by about 1.2% at ff, 85 C, 1.32 V, and the steps alternated with the direction of CODE0's edge. A 3 um PMOS now holds the starve node at VDD while the ramp is idle, and the first and later pulses agree. The starving widths were retuned for the new topology to 7.6, 4.38, 2.83, 1.91, 1.32, 0.93, 0.662 and 0.475 um.

**LE opened in writes.** LE followed the cycle latch, so Q showed the precharged bitline after every write. LE's gate is now a NAND3 of PULSE, RE and the early ramp detector. RE must settle before PULSE anyway, because it gates every read word line, so LE adds no timing condition of its own. In a write after a read, RE falls 73 ps or more before PULSE rises (sf, -20 C, 1.32 V), and LE peaks below 0.04% of VDD.

**Read judged on the sense output while the latch node lagged.** The pass gate from the sense output so to the latch node x has both devices near threshold while so crosses mid-rail at 0.9 V, ss, -20 C, so x trailed so by about 0.1 ns and the latch kept some reads only by regenerating after LE fell. Judged where x crosses, the old latch gave a read margin of 94 mV on the nominal column. A wider pass PMOS made it worse, because it loaded so further (x then switched at RBL 73 mV instead of 97 mV). The pass gate was replaced by a clocked inverter from RBL straight onto x, in parallel with so, and the read is now judged where x crosses. With it the margin is 178.6 mV and LE falls 510 ps after x at that condition.

**Latch node too heavy at ff, 85 C.** At ff, 85 C RBL is still falling when LE closes, so the time that x trails so costs margin directly, and 10 samples gave a read_margin_3sigma of 97.1 mV. The Q driver was halved to 0.40/0.20 um and the clocked PMOS of the x inverter folded onto one drain, which gave 195.5 mV over the same 10 samples. Q falls about 0.1 ns later at ss, -20 C.

**A failed read that looked like a pass.** The column bench let the output latch start from its operating point, so in some samples x already held the value that the read of 0 should bring, and a read that never moved x was judged on a switching level of 0 V. The latch now starts at Q = 1, against the first read. The new control flops of the column bench are bistable at t = 0, and one ss, -20 C sample found no operating point until the flops were also given a start state.

**Sweep map with gaps.** At tt, 1.32 V the macro's sweep map read 230 (codes 1, 2, 5, 6 and 7 passing, 0, 3 and 4 failing), while the single column passed every code from 0 to 5 at the same condition. The cause was not found in this work. WE, which reaches the write drivers about as late as PULSE reaches the row drivers, is the first suspect, because the column bench drives WE half a cycle early. The chosen code's own bit was set, so the rule did not flag it.

**Drawn column slower than its schematic.** The first drawing of kb_column, with the old pass-gate sense and tracks at 0.48 um pitch, read in 2.93 ns at ss, -20 C, 0.9 V on the capacitance-only extraction against 0.88 ns on the schematic. The latch node x carried 21 fF, mostly coupling to its neighbouring tracks. Track pitch was raised to 0.96 um, gate-track pitch to 0.70 um, and a VDD track now runs between RBL and so, which gave 1.67 ns against 0.95 ns on the schematic with the first cut of the new sense. With the sense as it stands the read is 1.80 ns extracted against 1.02 ns on the schematic (`signoff sim` of the drawn column's bench, 2026-12-24). The sense and write driver are each drawn as one row of devices, about 3.5 times the cell pitch wide, and their long tracks are the rest of the gap. The first drawing also failed DRC on pSD.k (tap implant, now 0.52 um), M1.d (via landings, now 0.21 by 0.445 um), M2.c1 (straps now run 0.2 um past the last cell), M2.b (supply straps now 0.25 um apart) and M1.b (the WWL track moved 20 nm away from the qb track).

**Ladder step above 30% at ff, -20 C.** With every device at ff, at 0.9 V and -20 C, the step from code 0 to code 1 is 30.36%, against the 30% that the ladder rows allow at the sign-off corners. Its cause was not analysed. This point lies inside the operating range but is not a sign-off corner. The circuit was not changed, and the case is listed in `signoff/pending` (`make pulse-skew`, 2026-12-25).

## 2 Benches

**Seven times the run time under XSPICE.** ngspice cuts trtol from 7 to 1 when a circuit holds XSPICE devices, which the d_cosim bridges are. A 300 ns run of the macro took 226 s with reltol = 1e-4 and 112 s with trtol back at 7 (`.options xtrtol=7`) and reltol = 1e-3, against 827 s for 400 ns at first. The macro and column benches use the faster settings.

**Column bench over its CPU budget.** The first column_mc took 41 s a sample. reltol = 1e-3, a 0.2 ns maximum step, one wide gate for each kind of access load of the other 15 columns, and a DC sweep over the switching region alone brought it to about 22 s, with the read margin within 0.5 mV of the slower run.

**Timestep too small in the retention deck.** A few ss, 85 C samples at 0.2 V and below stopped with a vanishing timestep on the ramp back up. Ramps of 500 ns instead of 100 ns cured it, with a 10 ns step throughout.

**Vanishing timestep at power-up.** With a 60 ns supply ramp, or a 2 ns maximum step, the macro bench stopped with a vanishing timestep during power-up at the cold corners. The same runs were repeatable to the picosecond, so the failure is numerical and not a race. A 200 ns ramp with a 1 ns maximum step passed at all eleven conditions. A run at 0.9 V, typical, without rshunt also stopped mid-run, and rshunt = 1e12 is kept.

**Extra clock edges from the bridges.** The macro run at tt 1.2 V printed bit_errors = 4294967280, a wrapped count, because the checker saw 120 clock edges after reset where the clock made 113. The analog-to-digital bridges had an undefined band from 45 to 55% of VDD, and a timepoint that landed inside it turned the bit unknown for a while. Verilog counts 0 to X and X to 1 as separate edges, so the checker and the state machine stepped more often than the clock. Both thresholds are now at 50% of VDD. With them the run at tt, 1.2 V counts 113 cycles and ends with 0 bit errors, 13 calibration cycles, code 1 and sweep map 255 (`signoff sim` of the macro bench at tt, 1.2 V, 2026-12-24).

**Vanishing timestep in mid-run.** The macro bench stops with a vanishing timestep ("cause unrecorded") at 0.9 V. The bridge threshold above did not cure it: with one threshold the run at tt, 0.9 V still stops at 692.95 ns, inside a write cycle. A run of the same deck that saved every node shows that the stop follows an accepted step of 267 ps across the end of the word-line pulse. In that one step the ramp of kb_wl_pulse rose from 0.42 to 0.52 V and the output of the LE detector fell from 0.86 to 0.59 V, while no node of the bridges or the bench moved. kb_wl_pulse alone, driven as in the macro with reltol = 1e-3 and a 1 ns maximum step, stops in the same way after 3 to 183 cycles at ss, -20 C, 0.9 V with codes 2 to 5 and at sf, -20 C, 0.9 V with code 4, but ran 500 cycles at tt, ff and fs. With `set ngdebug`, ngspice reports that the first iterate after the long step is NaN at every node, in the isolated block and in the macro alike. Every retry at a shorter step starts again from that iterate, so the step is cut down to 1.25e-21 s. The trouble is therefore the long step across a fast, high-gain transition, which lets a Newton iterate run out to a bias where a device evaluation overflows. It is not the MOS ramp capacitor, because a MIM capacitor of about the same value stops too. A larger gmin and a higher iteration limit leave the macro stop where it is, and so does KLU, which takes the same number of iterations for 10% less CPU time. A different abstol or vntol, or no rshunt, changes the step sequence and passes 692.95 ns, but those runs were not carried to the end. A run paused at the last good point passes it when reltol is then set to 1e-4 or 2e-3, or trtol to 1, so each stop depends on the step sequence, and a fix must hold at every pulse end of every condition. In the five isolated cases, trapezoidal integration (15% less CPU time in the macro) still stops in four, KLU in four, and reltol = 5e-4 in one. reltol = 1e-4 passes all five, at about 2.5 times the CPU time of the block. The fix is a maximum step of 0.25 ns in the macro bench, so that no step spans the end of a pulse. In kb_wl_pulse alone it passed all fourteen cases that were run (codes 0 to 7 at ss and codes 2 to 7 at sf, -20 C, 0.9 V, 300 cycles each) for about 7% more CPU time, while 0.5 ns still stopped in four of five. With it and KLU the macro bench runs to the end at every corner and supply end (section 2.2 of the README), for about 25% more CPU time than a 1 ns step with the default solver at tt, 1.2 V.

**Read window that took in the next access.** The column bench judged the read of 1 from 80 ns to the end of the run at 101 ns. With the shorter pulses of the rebuilt generator, the drift bench's judgement at 85 C, 1.32 V on the ff process saw the next access's LE open and fall before 101 ns, and stopped on two LE falls in one window. Each read is now judged within its own clock period, from 80 to 100 ns (`signoff sim` of the drift bench at ff_hot, 2026-12-24, before and after).

**Idle tail longer than needed.** The macro bench ran 1.1 us of idle tail after the checker finished at 113 to 117 cycles, at the 0.25 ns step. The checker's cap is now 140 cycles, above the 137 that calibration at code 7 needs in the Icarus self-check, and the run ends 3.24 us after power-up, which leaves at least 230 ns of tail for the standby current.

**Start state lost with the operating point.** In 4 of 100 mismatch samples at ss, -20 C, 0.9 V, ngspice found no operating point by Newton, gmin stepping or source stepping, and fell back to a transient operating point, which ignores .ic. The output latch then started at the value that the read of 0 should bring, so the read never moved it, and the bench stopped on a read with no move of Q. With `noopiter` the operating point goes straight to gmin stepping, which converged with the start state held in the sample that was rerun. The column bench now also stops with an error when the latch node does not start where .ic puts it, so no sample is judged from a start state that does not hold. A first version stopped whenever the log held a transient operating point, but the DC trip sweep that follows the transient falls back to one in some samples with no harm to the transient, and the clean-clone sign-off run lost four samples to that check.

**Macro run over its CPU budget.** A macro run at ss, -20 C, 0.9 V costs about 50 CPU-minutes against a budget of 25. Three cuts were tried. A 0.25 ns maximum step with KLU is what lets the run finish at every condition (previous note), at 2993 s. Backward Euler (maxord = 1) with a 1 ns step did not stop in the isolated pulse-generator case, but was still running after 300 s where the 0.25 ns step needs 181 s, so it was dropped. A shorter idle tail (above) brought the run with this tree's larger control and pulse blocks to 2989 s. The budget is not met.

**Sign-off run over its time limit.** The clean-clone sign-off run of commit 16ccecb took 127 minutes against a limit of 120. Each of the 401 column runs repeated the code search on the nominal column, two transients with the fine-step window that the judged read needs, and the search took more than half of a run's Newton iterations. The search looks only at Q at the clock edges, so it now runs at the 0.2 ns step alone, and a code whose read of 0 has failed is stopped at 61 ns. At ss, -20 C, 0.9 V the search takes 5879 iterations instead of 9580 and finds the same first pass (ngspice on the search deck of one sample, 2026-12-25). `signoff sim` of column_mc with 8 samples at each of the four conditions of the mismatch rows found code 2 and no failure in every run. The drawn column's configuration now runs beside the macro's in CI instead of after it. The clean-clone sign-off run of commit 5c1e5f4 then took 83 minutes, with the column samples at 275 CPU-minutes in all, so the limit is kept and the 75-minute budget is not. A DC trip sweep that starts with source stepping (`gminsteps=0`) saved up to 3700 iterations in the samples where gmin stepping failed, and gave the same trip in 20 samples, but it was not adopted, because a sample whose sweep found no operating point would stop the sign-off run.

**Vanishing timestep at a clock edge, fs, 0.9 V, -20 C.** The macro bench at this crossing stopped at 2.231 us, about 1 ns after a rising clock edge in the sweep, with CLKG at half the supply. ngspice cut the step to 3e-22 s after 1313 Newton iterations at the last timepoint and named the first node of the bench's clock buffer. The last accepted steps before the stop were about 50 to 100 ps, so this is not the long step across a pulse end of the note above. The cause was not found and nothing was changed. The sign-off conditions are not affected, and the case is listed in `signoff/pending` (`signoff sim` of the macro bench at fs_hot, 0.9 V, -20 C, 2026-12-25).

**Node named `le`.** A top-level node named `le` breaks expressions in the control language, where it is the less-or-equal operator. The column bench names it `latch_en`.

**CPU time read from the wall clock.** ngspice 45 prints "Total analysis time" as elapsed time, so two copies of one deck sharing a core each printed 142 s with 53 s of user time, and every CPU figure taken with more runs than cores read about 1.5 times too high. Every bench now prints `cpu_s` as the user plus system time of its own ngspice processes. The decks call `tools/ngspice_cpu.sh`, which reads the ngspice process's record in /proc, and the command benches take getrusage of their finished children. An awk line typed into a deck's control block printed nothing, because ngspice expands `$` and strips quotes in control lines, so the script holds the awk program.

**Eight runs on eight cores do the work of about five.** The fixed ring oscillator of `tools/psp_speed.py` took 4.60 us a device evaluation with the machine otherwise idle, and 7.40 us with about ten runs on the eight cores (2026-12-26). In the CI run of commit 0d5ac57 it read 4.86 us before the runs began, and the macro runs, eight at a time, took 6.7 to 6.9 us an evaluation. The cores of this machine slow each other down when all are busy, so a sign-off run's wall time follows its CPU time at about five runs' speed, whatever the number of jobs.

**Pulse ladder over its CPU budget.** The ladder deck took 123 to 228 CPU s a condition with the whole of kb_control and a 40 ps maximum step. The 20 address and data flops, which hold D at 0 through the run, are now one copy of the flop with each kit device at m = 20, typed out with the rest of the control slice by `kondor/model_fit.py` from `cells/kb_control.spice` (a test fails when the two differ), and the maximum step is 200 ps. The deck then takes 34 to 55 CPU s, and every ladder row is still met. The figures moved by at most 0.13% for the widths, 0.125 percentage points for the steps and 1.0% for `wl_to_pcb_ps`, which has 440 ps of margin. The steps move by similar amounts between 38 and 40 ps on the old deck, so they carry that much numerical noise at any step. Tried and dropped: the idle flops as clock-gated devices tied to the rails, which lost their clock feedthrough and moved `re_to_pulse_ps` by 0.8%, a 100 ps and a 500 ps step, and trtol = 1. At 40 ps the slice alone took 49 to 79 CPU s.

**A model that agreed with itself.** The first model bench took its stage delays and its transistor reference from the same column-bench waveforms, so its error of 0.01 to 0.07% tested nothing. The model's parameters now come from each block run alone: the pulse ladder deck for the clock, start and pulse delays and every code's width, kb_row_driver from a PULSE edge for the word line, and kb_column alone from replayed word-line, PCB and LE edges for the bitline and latch. The reference is the column bench's chained read at the model's code. The error is now 0.69 to 1.64% at the five corners (`signoff sim` of the model bench, 2026-12-26), with the model slow at every corner. A separate row-driver parameter broke 10 of the 15 cocotb cases, whose read-pass rule is written as T_BITLINE + T_SENSE, so the row delay is folded into T_BITLINE and both parts are printed.

**A flipped cell stopped the retention deck.** With a cell that lost its data, a few retention samples stopped on a vanishing timestep at node rwl, which signoff takes as a run with no value. A 1 Tohm shunt on every node and a 10 ps first step let every such run finish. The shunt draws at most 1.3 pA from a high node, so it makes holding harder, and the figures of the unchanged cell did not move.

**Trip sweep that fell back.** The first point of a DC sweep always tries a plain Newton solve, even under `noopiter`. After that failed, gmin stepping on the default solver often failed too, so the sweep fell back to ngspice's slower sequence in 5 of 12 samples at ss, 0.9 V, -20 C, and for one drift sample at sf it found no point at all at 2 of 100 seeds. Seeding the sweep with .nodeset from the start state, and holding the latch nodes low in the DC, both still fell back. The sample now sets `option klu gminfactor=3` after its transient and before the sweep. The sweep then fell back in none of 100 samples at ss, -20 C, none of 36 at the four mismatch conditions and none of the 100 sf seeds, at about 450 Newton iterations, and the transient before it is unchanged. The bench prints `trip_fallback`, so a sample that still needs the slow sequence shows in CI.

**Column sample over its CPU budget.** With breakpoints every 72 ps instead of 36 ps around the read of 0, a sample's transient takes 16% fewer Newton iterations (4812 to 4857 against 3976 to 4113 at ss, -20 C). The read access moves 2 to 5 ps later and the read margin by up to 0.9 mV at ff, 85 C, and at 54 ps every figure stays within 0.4 mV and 3 ps at about 0.5 s more. The nominal code search, 5879 iterations at ss, -20 C, is more than half of a sample, and it stays in every sample, since benches share no results. Reading the models once for the search and the sample in one process would save about 1 s, because the two use different model sections, and was not done. A sample took 30.3 CPU s on average in the CI run of commit 0d5ac57 with eight runs on the eight cores, about 24.1 s at 5.4 us an evaluation, against its budget of 20 s. A 0.4 ns maximum step in the search cut its iterations by 8 to 12% with the same first pass at the four mismatch conditions, but was not checked at the other corners or the drift ends and was not taken.

**Macro run over its CPU budget, trapezoidal integration.** With gear integration the macro run at ss, 0.9 V, -20 C took 103780 Newton iterations and 3233 CPU s, and with the trapezoidal rule 91100 iterations and 2806 CPU s, both with ten to twenty runs on the eight cores (hand runs of the signoff-written deck, side by side, 2026-12-26). Both gave 0 bit errors, 17 calibration cycles, code 2 and sweep map 254. The trapezoidal run reads 0.2% longer in access (3.902 against 3.894 ns), 0.8% higher in energy (1.061 against 1.053 pJ) and 4% lower in leakage (0.0175 against 0.0183 nA a bit), and its stage delays differ by up to 3% (CLK to CLKG 0.798 against 0.823 ns). At tt, 1.2 V it reads 1.313 ns against 1.277 ns with gear in the clean-clone CI run of commit 0d5ac57, 2.8% longer, with 1.97 against 1.95 pJ and 0.142 against 0.143 nA a bit. At 5.4 us an evaluation the trapezoidal run's 91100 iterations of 3635 MOS come to about 30 CPU-minutes, and the gear run's 103780 to about 34, against the budget of 25.

The trapezoidal deck was then run with the march words in another order (`make macro-reordered`, word order 10) at all eleven conditions, and with the usual order at the crossings sf, 0.9 V, 85 C and fs, 0.9 V, -20 C (`signoff sim`, 2026-12-26, thirteen runs side by side). Nine ran through calibration, the march and the sweep with 0 bit errors, 17 calibration cycles, code 2 and sweep map 254. Four stopped on a vanishing timestep: sf, 1.32 V at 1.712 us and the sf, 0.9 V, 85 C crossing at 2.151 us, both at the internal node of the bench's clock buffer, ss, 1.32 V at 1.913 us at q15, and tt, 1.2 V at 2.372 us with no node named. The nine were ended in their idle tails to free the cores, so they give no leakage. The trapezoidal rule is therefore not taken, and the bench keeps gear, which ran to the end at all eleven conditions in the CI of the landed tree. Gear was not run under the changed order in this tree. At the review of the second landing it stopped at ff, 1.32 V, 85 C under a changed stimulus and at the fs, 0.9 V, -20 C crossing, so both rules leave the run's completion resting on its step sequence. This is listed in `signoff/pending`.

**Two more cuts of the macro run that did not pay.** On the first 700 ns of the trapezoidal deck at tt, 1.2 V (power-up, reset and the first calibration cycles), the deck took 16850 Newton iterations and 442 CPU s. With vntol = 1e-4 it took 16225 iterations (3.7% fewer) and 445 CPU s. With the 25 kit buffers at the macro's inputs replaced by 2 kohm resistors from the bridges, 100 MOS fewer, it took 16951 iterations and 438 CPU s. Neither is taken. The first saves too little to be worth a change of settings that would have to be run again at every condition, and the second saves nothing beyond the noise of these runs (three runs side by side with about twelve others on the eight cores, 2026-12-26).

**Idle tail kept at its length.** After the checker's done, the standby current at tt, 1.2 V still falls by about 2% every 100 ns at the end of the 640 ns tail, and it reads 0.176, 0.161, 0.152 and 0.147 nA a bit over the 50 ns windows that end 200, 300, 400 and 500 ns after done, against 0.142 nA at the end. A run that stops soon after done would read the leakage up to a quarter high, so the tail keeps its length. It holds about 15% of the run's timepoints, at one or two iterations each. The bench now prints `leak_drift_pct`, the change over the last 100 ns. In the CI run of commit 0d5ac57 it was 2.3% at tt, 1.2 V and up to 6.6% at the cold conditions (ss, 0.9 V, -20 C), where the current is a hundredth of the hot corners', and below 0.2% at 85 C, so the cold and typical leakage figures read a few percent high.

**A deck read by a command bench kept `$ROOT`.** The model bench runs the pulse-ladder deck itself, and the deck's CPU line names `$ROOT/tools/ngspice_cpu.sh`. signoff puts the project's root there for a deck bench, but the model bench read the file as it is, and ngspice takes `$ROOT` for a variable of its own and stops with an error. It was found before the model bench ran in the CI run of commit 0d5ac57, and the bench now makes the same substitution, with a test.

**Pending rows left in after their part was built.** The CI run of commit 0d5ac57 met every row and caught every planted fault, yet ended in SIGNOFF FAIL, because `signoff/pending` still named model_agreement and logic_bench, under which nothing failed any more. The pending list is now written from that run.

## 3 Calibration logic and checker

**A wasted cycle.** The first checker took a state step on the edge that saw BUSY low and only wrote on the next edge. It now writes on that same edge.

**A figure glued to the progress line.** ngspice ends its progress line with a bare carriage return, which joined it to the first printed figure. The checker prints an empty line first.

**False unknowns in Icarus 13.** `$isunknown` returned 1 for some fully known concatenations. The checks use an XOR reduction compared with `1'bx` instead.

**Hold of the read data on the macro's fastest Q.** The state machine took Q on the rising edge after the read, the same edge on which the macro starts its next access. Its hold then rested on the macro's fastest movement of Q, which d_cosim cannot show because it has no clock tree, and the flow's constraint claimed a 1.0 ns hold that no run measured. Q is now taken on the falling edge, 10 ns into the access and 2 ns after the 8 ns read access limit, and the constraint gives Q a minimum delay of zero. With the latch opening only in reads, Q holds until the next read, so the hold no longer depends on the macro's speed. The flow's setup slack at the Q inputs fell to 1.90 ns at the slow Liberty and 1.85 ns at the fast one (`signoff sim` of the flow bench, 2026-12-24).

**A write word line that opens in a read went unseen.** Every bench drove D with the word being read, so a write word line opening in a read would rewrite the same data and pass. The state machine, the macro bench's checker and the column bench now drive D with the inverse of the expected word in every read. In the Icarus self-check, a behavioural macro whose write wins over a read in the same cycle makes calibration fail at code 7 and gives bit errors in the march.

**A missing saturation that passed.** A state machine without saturation at code 7 passed every functional check, because the wrapped verification re-tests code 0, which fails. The self-check now compares each map's exact calibration length.

## 4 Planted faults

**Pulse-width slips that no short row caught.** The first code-0 slips tried in kb_wl_pulse moved the code 0 pulse at 0.9 V, ss, -20 C to 1.015 ns (its starving device at L = 0.13 um), 1.583 ns (at code 1's width) and 1.427 ns (its switch at L = 1 um), all within the 1.0 to 1.6 ns of the two code-0 rows. Only the step rows caught them, and those run at all ten ladder conditions, too costly for a fault. A slipped decimal point on the same device (0.76 um for 7.60 um) gives 3.81 ns and is the planted fault.

**Bitcell slips that kept their data.** In the retention bench a pull-up or pull-down gate on its own node, both pull-ups at L = 1.8 um, and a write access gate on WBL all kept every bit. A swapped gate and drain, or one pull-up of the thick-oxide kind, lost data at full supply as well. Both pull-ups of the thick-oxide kind lost data at 0.55 V alone, but 21 of 200 runs stopped on a vanishing timestep, which signoff would take as no value. The planted fault writes the source of the q pull-up as VSS, which loses every stored one on q at both corners of the retention row.
