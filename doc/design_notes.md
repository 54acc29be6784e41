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

**Code held only until the falling edge.** CODE must stay stable from CLKG rising until PULSE falls. Code 7 ends 9.4 to 9.6 ns after CLK at 0.9 V, ss, -20 C, and the state machine changes CODE on the falling edge at 10 ns, so about 0.4 ns is left there.

**Sweep map with gaps.** At tt, 1.32 V the macro's sweep map read 230 (codes 1, 2, 5, 6 and 7 passing, 0, 3 and 4 failing), while the single column passed every code from 0 to 5 at the same condition. The cause was not found in this work. WE, which reaches the write drivers about as late as PULSE reaches the row drivers, is the first suspect, because the column bench drives WE half a cycle early. The chosen code's own bit was set, so the rule did not flag it.

## 2 Benches

**Seven times the run time under XSPICE.** ngspice cuts trtol from 7 to 1 when a circuit holds XSPICE devices, which the d_cosim bridges are. A 300 ns run of the macro took 226 s with reltol = 1e-4 and 112 s with trtol back at 7 (`.options xtrtol=7`) and reltol = 1e-3, against 827 s for 400 ns at first. The macro and column benches use the faster settings.

**Column bench over its CPU budget.** The first column_mc took 41 s a sample. reltol = 1e-3, a 0.2 ns maximum step, one wide gate for each kind of access load of the other 15 columns, and a DC sweep over the switching region alone brought it to about 22 s, with the read margin within 0.5 mV of the slower run.

**Timestep too small in the retention deck.** A few ss, 85 C samples at 0.2 V and below stopped with a vanishing timestep on the ramp back up. Ramps of 500 ns instead of 100 ns cured it, with a 10 ns step throughout.

**Vanishing timestep at power-up.** With a 60 ns supply ramp, or a 2 ns maximum step, the macro bench stopped with a vanishing timestep during power-up at the cold corners. The same runs were repeatable to the picosecond, so the failure is numerical and not a race. A 200 ns ramp with a 1 ns maximum step passed at all eleven conditions. A run at 0.9 V, typical, without rshunt also stopped mid-run, and rshunt = 1e12 is kept.

**Extra clock edges from the bridges.** The macro run at tt 1.2 V printed bit_errors = 4294967280, a wrapped count, because the checker saw 120 clock edges after reset where the clock made 113. The analog-to-digital bridges had an undefined band from 45 to 55% of VDD, and a timepoint that landed inside it turned the bit unknown for a while. Verilog counts 0 to X and X to 1 as separate edges, so the checker and the state machine stepped more often than the clock. Both thresholds are now at 50% of VDD. With them the run at tt, 1.2 V counts 113 cycles and ends with 0 bit errors, 13 calibration cycles, code 1 and sweep map 255 (`signoff sim` of the macro bench at tt, 1.2 V, 2026-12-24).

**Vanishing timestep in mid-run.** The macro bench stops with a vanishing timestep ("cause unrecorded") at 0.9 V. The bridge threshold above did not cure it: with one threshold the run at tt, 0.9 V still stops at 692.95 ns, inside a write cycle. A run of the same deck that saved every node shows that the stop follows an accepted step of 267 ps across the end of the word-line pulse. In that one step the ramp of kb_wl_pulse rose from 0.42 to 0.52 V and the output of the LE detector fell from 0.86 to 0.59 V, while no node of the bridges or the bench moved. kb_wl_pulse alone, driven as in the macro with reltol = 1e-3 and a 1 ns maximum step, stops in the same way after 3 to 183 cycles at ss, -20 C, 0.9 V with codes 2 to 5 and at sf, -20 C, 0.9 V with code 4, but ran 500 cycles at tt, ff and fs. With `set ngdebug`, ngspice reports that the first iterate after the long step is NaN at every node, in the isolated block and in the macro alike. Every retry at a shorter step starts again from that iterate, so the step is cut down to 1.25e-21 s. The trouble is therefore the long step across a fast, high-gain transition, which lets a Newton iterate run out to a bias where a device evaluation overflows. It is not the MOS ramp capacitor, because a MIM capacitor of about the same value stops too. A larger gmin and a higher iteration limit leave the macro stop where it is, and so does KLU, which takes the same number of iterations for 10% less CPU time. A different abstol or vntol, or no rshunt, changes the step sequence and passes 692.95 ns, but those runs were not carried to the end. A run paused at the last good point passes it when reltol is then set to 1e-4 or 2e-3, or trtol to 1, so each stop depends on the step sequence, and a fix must hold at every pulse end of every condition. In the five isolated cases, trapezoidal integration (15% less CPU time in the macro) still stops in four, KLU in four, and reltol = 5e-4 in one. reltol = 1e-4 passes all five, at about 2.5 times the CPU time of the block. The fix is a maximum step of 0.25 ns in the macro bench, so that no step spans the end of a pulse. In kb_wl_pulse alone it passed all fourteen cases that were run (codes 0 to 7 at ss and codes 2 to 7 at sf, -20 C, 0.9 V, 300 cycles each) for about 7% more CPU time, while 0.5 ns still stopped in four of five. With it and KLU the macro bench runs to the end at every corner and supply end (section 2.2 of the README), for about 25% more CPU time than a 1 ns step with the default solver at tt, 1.2 V.

**Node named `le`.** A top-level node named `le` breaks expressions in the control language, where it is the less-or-equal operator. The column bench names it `latch_en`.

## 3 Calibration logic and checker

**A wasted cycle.** The first checker took a state step on the edge that saw BUSY low and only wrote on the next edge. It now writes on that same edge.

**A figure glued to the progress line.** ngspice ends its progress line with a bare carriage return, which joined it to the first printed figure. The checker prints an empty line first.

**False unknowns in Icarus 13.** `$isunknown` returned 1 for some fully known concatenations. The checks use an XOR reduction compared with `1'bx` instead.

**A missing saturation that passed.** A state machine without saturation at code 7 passed every functional check, because the wrapped verification re-tests code 0, which fails. The self-check now compares each map's exact calibration length.
