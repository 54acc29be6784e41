kb_bench_top in d_cosim with the macro read data tied low
* ============================================================================
* dcosim_smoke.sp    d_cosim load and bit order check
* ============================================================================
* Run from the project root after building build/rtl/kb_bench_top.vvp.
* ngspice lowers the case of sim_args, so the path must be lower case.

.param vdd = 1.2

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------
* Reset is released 5 ns after a falling edge, the phase that gives the
* longest cycle count.

vvss   vss    0  0
vclock clk    0  pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vreset rst_n  0  pwl(0 0 65n 0 65.1n {vdd})

* ----------------------------------------------------------------------------
* Calibration logic and checker
* ----------------------------------------------------------------------------
* Node lists run from the most significant bit down.

.model to_logic  adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p)
.model logic_top d_cosim(simulation="ivlng" sim_args=["build/rtl/kb_bench_top.vvp"])

aread  [vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss rst_n clk]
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
* Run and checks
* ----------------------------------------------------------------------------
* The first march access writes the checkerboard 0xAAAA to word 0 and the
* sixteenth writes 0x5555 to word 15, so both words show the bit order.

.control
set num_threads=1
tran 100p 3300n 0 1n

meas tran t_busy  when v(busy)=0.6 fall=1
meas tran t_march when v(march)=0.6 rise=1
meas tran t_done  when v(done)=0.6 rise=1

let half = 0.6
foreach slot 0 15
  let t_probe = t_march + $slot * 20n + 5n
  let word = 0
  let data = 0
  foreach bit 0 1 2 3
    meas tran probe find v(a$bit) at=$&t_probe
    let word = word + (probe gt half) * 2^$bit
  end
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran probe find v(d$bit) at=$&t_probe
    let data = data + (probe gt half) * 2^$bit
  end
  meas tran probe_cen find v(cen) at=$&t_probe
  meas tran probe_wen find v(wen) at=$&t_probe
  echo march_word_$slot = $&word
  echo march_data_$slot = $&data
  echo march_cen_$slot = $&probe_cen
  echo march_wen_$slot = $&probe_wen
end

let t_code = t_busy + 5n
meas tran code_bit0 find v(c0) at=$&t_code
meas tran code_bit1 find v(c1) at=$&t_code
meas tran code_bit2 find v(c2) at=$&t_code
meas tran fail_level find v(fail) at=$&t_code
let code = (code_bit0 gt half) + 2 * (code_bit1 gt half) + 4 * (code_bit2 gt half)
echo code_pins = $&code
echo cal_fail_pin = $&fail_level
echo busy_fall_ns = $&t_busy
echo done_ns = $&t_done
rusage totalcputime
.endc

.end
