pulse_ladder: kb_wl_pulse code ladder and end-of-cycle order

* ============================================================================
* pulse_ladder.sp    word-line pulse widths over the eight codes
* ============================================================================

.include ../cells/kb_wl_pulse.spice

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------
vvdd       VDD           0             pwl(0 0 0.5n {vdd})
vvss       VSS           0             0

* 50 MHz clock, 100 ps edges, through a kit buffer as CLKG
vclk       clk_source    VSS           pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
xclkbuf    CLKG          clk_source    VDD    VSS    sg13g2_buf_2

* code 0 in cycles 0 and 1, then code k in cycle k+1, changed 4 ns before the edge
vcode0     code0_source  VSS  pwl(0 0 36n 0 36.1n {vdd} 56n {vdd} 56.1n 0 76n 0 76.1n {vdd} 96n {vdd} 96.1n 0 116n 0 116.1n {vdd} 136n {vdd} 136.1n 0 156n 0 156.1n {vdd})
vcode1     code1_source  VSS  pwl(0 0 56n 0 56.1n {vdd} 96n {vdd} 96.1n 0 136n 0 136.1n {vdd})
vcode2     code2_source  VSS  pwl(0 0 96n 0 96.1n {vdd})
xcodebuf0  CODE0         code0_source  VDD    VSS    sg13g2_buf_2
xcodebuf1  CODE1         code1_source  VDD    VSS    sg13g2_buf_2
xcodebuf2  CODE2         code2_source  VDD    VSS    sg13g2_buf_2

* ----------------------------------------------------------------------------
* Block under test
* ----------------------------------------------------------------------------
xdut       CLKG CODE0 CODE1 CODE2 PULSE PCB LE VDD VSS kb_wl_pulse

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* PULSE: two NAND3 inputs in each of 16 row drivers
xpulsen    VSS    PULSE  VSS    VSS    sg13_lv_nmos w=19.2u l=0.13u ng=16 as=3.26p ad=3.26p ps=44.8u pd=44.8u
xpulsep    VDD    PULSE  VDD    VDD    sg13_lv_pmos w=9.6u  l=0.13u ng=16 as=1.63p ad=1.63p ps=30.4u pd=30.4u
xpulsewire PULSE  VSS    cparasitic c=20f

* PCB: 16 precharge PMOS gates
xpcbp      VDD    PCB    VDD    VDD    sg13_lv_pmos w=16u   l=0.13u ng=16 as=2.72p ad=2.72p ps=42.9u pd=42.9u
xpcbwire   PCB    VSS    cparasitic c=20f

* LE: four 0.3 um gates in each of 16 output latches
xlen       VSS    LE     VSS    VSS    sg13_lv_nmos w=9.6u  l=0.13u ng=16 as=1.63p ad=1.63p ps=30.4u pd=30.4u
xlep       VDD    LE     VDD    VDD    sg13_lv_pmos w=9.6u  l=0.13u ng=16 as=1.63p ad=1.63p ps=30.4u pd=30.4u
xlewire    LE     VSS    cparasitic c=20f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(VDD) v(clk_source) v(CLKG) v(PULSE) v(LE) v(PCB) v(xdut.dummy_wl)

* The supply ramps from 0 V with no operating point, so every latch in the
* block starts from a defined state. Cycle 0 is a warm-up and is not measured.
tran 20p 178n 0 40p uic

let half   = 0.5*vecmax(v(VDD))
let tenth  = 0.1*vecmax(v(VDD))
let width  = vector(8)
let le_wl  = vector(8)
let wl_pcb = vector(8)
let valid  = 1

* per-code edges
* Each result is preset to -1 because a failed meas keeps its old value, and
* every edge must fall inside its own cycle. The meas lines print nothing.
let k = 0
while k < 8
  let start      = (k + 1)*20e-9
  let stop       = start + 20e-9
  let clock_rise = -1
  let clkg_rise  = -1
  let pulse_rise = -1
  let pulse_fall = -1
  let le_fall    = -1
  let wl_fall    = -1
  let wl_low     = -1
  let pcb_fall   = -1
  meas tran clock_rise when v(clk_source)=$&half   rise=1 td=$&start > /dev/null
  meas tran clkg_rise  when v(CLKG)=$&half         rise=1 td=$&start > /dev/null
  meas tran pulse_rise when v(PULSE)=$&half        rise=1 td=$&start > /dev/null
  meas tran pulse_fall when v(PULSE)=$&half        fall=1 td=$&start > /dev/null
  meas tran le_fall    when v(LE)=$&half           fall=1 td=$&start > /dev/null
  meas tran wl_fall    when v(xdut.dummy_wl)=$&half  fall=1 td=$&start > /dev/null
  meas tran wl_low     when v(xdut.dummy_wl)=$&tenth fall=1 td=$&start > /dev/null
  meas tran pcb_fall   when v(PCB)=$&half          fall=1 td=$&start > /dev/null
  if (clock_rise < 0) | (clkg_rise < clock_rise) | (pulse_rise < clkg_rise) | (pulse_fall < pulse_rise)
    let valid = 0
  end
  if (le_fall < 0) | (wl_fall < 0) | (wl_low < 0) | (pcb_fall < 0)
    let valid = 0
  end
  if (pulse_fall > stop) | (le_fall > stop) | (wl_low > stop) | (pcb_fall > stop)
    let valid = 0
  end
  let width[k]  = pulse_fall - pulse_rise
  let le_wl[k]  = wl_fall - le_fall
  let wl_pcb[k] = pcb_fall - wl_low
  if k = 0
    let start_delay = pulse_rise - clkg_rise
  end
  if k = 7
    let end7 = pulse_fall - clock_rise
  end
  let k = k + 1
end

* figures
if valid
  let k = 0
  while k < 8
    let width_ns = width[k]*1e9
    echo "width$&k = $&width_ns"
    let k = k + 1
  end
  let steps    = (width[1,7]/width[0,6] - 1)*100
  let step_min = vecmin(steps)
  let step_max = vecmax(steps)
  let ratio    = width[7]/width[0]
  let start_ns = start_delay*1e9
  let le_min   = vecmin(le_wl)*1e12
  let pcb_min  = vecmin(wl_pcb)*1e12

  * The 0.5 ns added to end7_ns is the control block's budget from CLK to
  * CLKG, so the figure counts from the clock edge.
  let end7_ns  = end7*1e9 + 0.5

  echo "step_min_pct = $&step_min"
  if step_max > 0
    echo "step_max_pct = $&step_max"
  end
  echo "ratio_7_0 = $&ratio"
  echo "end7_ns = $&end7_ns"
  echo "start_ns = $&start_ns"
  echo "le_to_wl_ps = $&le_min"
  echo "wl_to_pcb_ps = $&pcb_min"
  echo "cycles = 9"
else
  echo "pulse_ladder: an edge is missing or out of its cycle, no figures printed"
end

rusage all
.endc

.end
