* kondor-buffer macro bench: power-up, calibration, march, sweep and idle tail
* ============================================================================
* macro.sp    whole macro with calibration logic in d_cosim
* ============================================================================

.include ../cells/kb_macro.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* The clock starts once the supplies are up and reset is released three
* cycles later. The clock gate closes when the checker raises done, which it
* does by its 140-cycle cap at the latest, so the tail shows the standby
* current with CLK low and every precharge on.

.param tramp  = 200n
.param tfirst = 210n
.param trel   = 265n
.param tend   = 3240n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The macro has its own source, so energy and leakage are the macro's alone.

vmacro   vddm  0  pwl(0 0 {tramp} {vdd})
vbench   vddb  0  pwl(0 0 {tramp} {vdd})

* ----------------------------------------------------------------------------
* Clock and reset
* ----------------------------------------------------------------------------

vclock   clk_src  0  pulse(0 {vdd} {tfirst} 100p 100p 9.9n 20n)
xclkrun  clk_run   done vddb 0 sg13g2_inv_1
xclkgate clk_gated clk_src clk_run vddb 0 sg13g2_and2_1
xclkbuf  clk       clk_gated vddb 0 sg13g2_buf_4
vreset   rst_src   0  pwl(0 0 {trel} 0 {trel+100p} {vdd})

* ----------------------------------------------------------------------------
* Calibration logic and pattern checker
* ----------------------------------------------------------------------------

.model to_logic   adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model to_analog  dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
.model logic_top  d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/kb_bench_top.vvp"])

* The checker reads its march order from word_order.txt, which the control
* block writes. 0 is the usual order, and --at word_order=N repeats the run
* under a changed stimulus.
.param word_order = 0
.csparam march_order = {word_order}

aread  [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 rst_src clk]
+      [dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 drst dclk] to_logic
alogic [dq15 dq14 dq13 dq12 dq11 dq10 dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 drst dclk]
+      [ddone dmarch dfail dbusy dc2 dc1 dc0
+       dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+       da3 da2 da1 da0 dwen dcen] logic_top
adrive [ddone dmarch dfail dbusy dc2 dc1 dc0
+       dd15 dd14 dd13 dd12 dd11 dd10 dd9 dd8 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0
+       da3 da2 da1 da0 dwen dcen]
+      [done march fail busy c2 c1 c0
+       d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+       a3 a2 a1 a0 wen cen] to_analog

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------

xbuf_cen   cen_m   cen   vddb 0 sg13g2_buf_1
xbuf_wen   wen_m   wen   vddb 0 sg13g2_buf_1
xbuf_a0    a0_m    a0    vddb 0 sg13g2_buf_1
xbuf_a1    a1_m    a1    vddb 0 sg13g2_buf_1
xbuf_a2    a2_m    a2    vddb 0 sg13g2_buf_1
xbuf_a3    a3_m    a3    vddb 0 sg13g2_buf_1
xbuf_c0    c0_m    c0    vddb 0 sg13g2_buf_1
xbuf_c1    c1_m    c1    vddb 0 sg13g2_buf_1
xbuf_c2    c2_m    c2    vddb 0 sg13g2_buf_1
xbuf_d0    d0_m    d0    vddb 0 sg13g2_buf_1
xbuf_d1    d1_m    d1    vddb 0 sg13g2_buf_1
xbuf_d2    d2_m    d2    vddb 0 sg13g2_buf_1
xbuf_d3    d3_m    d3    vddb 0 sg13g2_buf_1
xbuf_d4    d4_m    d4    vddb 0 sg13g2_buf_1
xbuf_d5    d5_m    d5    vddb 0 sg13g2_buf_1
xbuf_d6    d6_m    d6    vddb 0 sg13g2_buf_1
xbuf_d7    d7_m    d7    vddb 0 sg13g2_buf_1
xbuf_d8    d8_m    d8    vddb 0 sg13g2_buf_1
xbuf_d9    d9_m    d9    vddb 0 sg13g2_buf_1
xbuf_d10   d10_m   d10   vddb 0 sg13g2_buf_1
xbuf_d11   d11_m   d11   vddb 0 sg13g2_buf_1
xbuf_d12   d12_m   d12   vddb 0 sg13g2_buf_1
xbuf_d13   d13_m   d13   vddb 0 sg13g2_buf_1
xbuf_d14   d14_m   d14   vddb 0 sg13g2_buf_1
xbuf_d15   d15_m   d15   vddb 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------

xmacro clk cen_m wen_m a0_m a1_m a2_m a3_m
+      d0_m d1_m d2_m d3_m d4_m d5_m d6_m d7_m d8_m d9_m d10_m d11_m d12_m d13_m d14_m d15_m
+      c0_m c1_m c2_m
+      q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+      vddm 0 kb_macro

* ----------------------------------------------------------------------------
* Output loads
* ----------------------------------------------------------------------------
* Q15 is the critical bit, farthest from the row drivers, and is captured by
* a kit flop. The others each see a kit inverter.

xcapture  q15_flop clk q15 vddb vddb 0 sg13g2_dfrbpq_1
xload0    nq0  q0  vddb 0 sg13g2_inv_1
xload1    nq1  q1  vddb 0 sg13g2_inv_1
xload2    nq2  q2  vddb 0 sg13g2_inv_1
xload3    nq3  q3  vddb 0 sg13g2_inv_1
xload4    nq4  q4  vddb 0 sg13g2_inv_1
xload5    nq5  q5  vddb 0 sg13g2_inv_1
xload6    nq6  q6  vddb 0 sg13g2_inv_1
xload7    nq7  q7  vddb 0 sg13g2_inv_1
xload8    nq8  q8  vddb 0 sg13g2_inv_1
xload9    nq9  q9  vddb 0 sg13g2_inv_1
xload10   nq10 q10 vddb 0 sg13g2_inv_1
xload11   nq11 q11 vddb 0 sg13g2_inv_1
xload12   nq12 q12 vddb 0 sg13g2_inv_1
xload13   nq13 q13 vddb 0 sg13g2_inv_1
xload14   nq14 q14 vddb 0 sg13g2_inv_1
xwire_q0  q0  0 cparasitic c=10f
xwire_q1  q1  0 cparasitic c=10f
xwire_q2  q2  0 cparasitic c=10f
xwire_q3  q3  0 cparasitic c=10f
xwire_q4  q4  0 cparasitic c=10f
xwire_q5  q5  0 cparasitic c=10f
xwire_q6  q6  0 cparasitic c=10f
xwire_q7  q7  0 cparasitic c=10f
xwire_q8  q8  0 cparasitic c=10f
xwire_q9  q9  0 cparasitic c=10f
xwire_q10 q10 0 cparasitic c=10f
xwire_q11 q11 0 cparasitic c=10f
xwire_q12 q12 0 cparasitic c=10f
xwire_q13 q13 0 cparasitic c=10f
xwire_q14 q14 0 cparasitic c=10f
xwire_q15 q15 0 cparasitic c=10f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The run starts from 0 V with no operating point, as the part powers up.
* XSPICE bridges would cut trtol to 1, which took seven times the run time
* here, so trtol stays at its usual 7. reltol is 1e-3 for the same reason.
* The maximum step is 0.25 ns. A 1 ns step could span the end of a word-line
* pulse, and the Newton iterate after it turned to NaN and stopped the run
* on a vanishing timestep at 0.9 V (see the design notes). KLU takes the same
* iterations as the default solver in 10% less time. rshunt adds about
* 0.03 nA a bit to the standby current through its 1 Tohm from every node.
* The supply ramps over 200 ns, because faster ramps stopped the cold
* corners during power-up.

.options reltol=1e-3 xtrtol=7 rshunt=1e12 klu
.tran 1n {tend} 0 0.25n uic

.control
echo $&march_order > word_order.txt
save v(clk) v(wen_m) v(cen_m) v(q15) v(march) v(done) i(vmacro) v(vddm) v(xmacro.clkg) v(xmacro.pulse) v(xmacro.rwl15) v(xmacro.rbl15) v(xmacro.le) v(xmacro.wwl0) v(xmacro.wwl1) v(xmacro.wwl2) v(xmacro.wwl3) v(xmacro.wwl4) v(xmacro.wwl5) v(xmacro.wwl6) v(xmacro.wwl7) v(xmacro.wwl8) v(xmacro.wwl9) v(xmacro.wwl10) v(xmacro.wwl11) v(xmacro.wwl12) v(xmacro.wwl13) v(xmacro.wwl14) v(xmacro.wwl15)
run
set wr_singlescale
set wr_vecnames
wrdata macro_waves.txt v(clk) v(wen_m) v(cen_m) v(q15) v(march) v(done) i(vmacro) v(vddm) v(xmacro.clkg) v(xmacro.pulse) v(xmacro.rwl15) v(xmacro.rbl15) v(xmacro.le) v(xmacro.wwl0) v(xmacro.wwl1) v(xmacro.wwl2) v(xmacro.wwl3) v(xmacro.wwl4) v(xmacro.wwl5) v(xmacro.wwl6) v(xmacro.wwl7) v(xmacro.wwl8) v(xmacro.wwl9) v(xmacro.wwl10) v(xmacro.wwl11) v(xmacro.wwl12) v(xmacro.wwl13) v(xmacro.wwl14) v(xmacro.wwl15)
rusage all
shell sh $ROOT/tools/ngspice_cpu.sh
.endc

.end
