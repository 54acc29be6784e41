pulse_ladder: kb_wl_pulse code ladder and end-of-cycle order

* ============================================================================
* pulse_ladder.sp    word-line pulse widths over the eight codes
* ============================================================================

.include ../cells/kb_control.spice
.include ../cells/kb_wl_pulse.spice

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------
vvdd       VDD           0             pwl(0 0 0.5n {vdd})
vvss       VSS           0             0

* 50 MHz clock, 100 ps edges, through a kit buffer as in the macro bench
vclk       clk_source    VSS           pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
xclkbuf    CLK           clk_source    VDD    VSS    sg13g2_buf_4

* Inputs change at the falling edge, as the calibration logic drives them.
* Cycles 0 and 1 read at code 0 and cycle k+1 at code k. Cycle 9 reads at
* code 7, and CODE goes to 0 at its falling edge. Cycle 10 writes, cycle 11
* reads and cycle 12 is deselected.
vcode0     code0_source  VSS  pwl(0 0 31n 0 31.1n {vdd} 51n {vdd} 51.1n 0 71n 0 71.1n {vdd} 91n {vdd} 91.1n 0 111n 0 111.1n {vdd} 131n {vdd} 131.1n 0 151n 0 151.1n {vdd} 191n {vdd} 191.1n 0)
vcode1     code1_source  VSS  pwl(0 0 51n 0 51.1n {vdd} 91n {vdd} 91.1n 0 131n 0 131.1n {vdd} 191n {vdd} 191.1n 0)
vcode2     code2_source  VSS  pwl(0 0 91n 0 91.1n {vdd} 191n {vdd} 191.1n 0)
vwen       wen_source    VSS  pwl(0 {vdd} 191n {vdd} 191.1n 0 211n 0 211.1n {vdd})
vcen       cen_source    VSS  pwl(0 0 231n 0 231.1n {vdd})
vlow       low_source    VSS  0
xcodebuf0  CODE0         code0_source  VDD    VSS    sg13g2_buf_2
xcodebuf1  CODE1         code1_source  VDD    VSS    sg13g2_buf_2
xcodebuf2  CODE2         code2_source  VDD    VSS    sg13g2_buf_2
xwenbuf    WEN           wen_source    VDD    VSS    sg13g2_buf_2
xcenbuf    CEN           cen_source    VDD    VSS    sg13g2_buf_2
xaddrbuf   ADDR          low_source    VDD    VSS    sg13g2_buf_2
xdatabuf   DATA          low_source    VDD    VSS    sg13g2_buf_2

* ----------------------------------------------------------------------------
* Blocks under test
* ----------------------------------------------------------------------------
xcontrol   CLK CEN WEN ADDR ADDR ADDR ADDR
+          DATA DATA DATA DATA DATA DATA DATA DATA DATA DATA DATA DATA DATA DATA DATA DATA
+          CODE0 CODE1 CODE2
+          CLKG AL0 AL1 AL2 AL3 RE WE
+          DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+          CL0 CL1 CL2 VDD VSS kb_control
xdut       CLKG CL0 CL1 CL2 RE PULSE PCB LE VDD VSS kb_wl_pulse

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

* RE: one NAND3 input in each of 16 row drivers
xren       VSS    RE     VSS    VSS    sg13_lv_nmos w=9.6u l=0.13u ng=16 as=1.632p ad=1.632p ps=15.38u pd=15.38u
xrep       VDD    RE     VDD    VDD    sg13_lv_pmos w=4.8u l=0.13u ng=16 as=0.816p ad=0.816p ps=10.58u pd=10.58u
xrewire    RE     VSS    cparasitic c=40f

* WE: 16 row drivers and 16 write drivers
xwen       VSS    WE     VSS    VSS    sg13_lv_nmos w=41.6u l=0.13u ng=16 as=7.072p ad=7.072p ps=47.38u pd=47.38u
xwep       VDD    WE     VDD    VDD    sg13_lv_pmos w=14.4u l=0.13u ng=16 as=2.448p ad=2.448p ps=20.18u pd=20.18u
xwewire    WE     VSS    cparasitic c=80f

* CLKG and code wires
xclkgwire  CLKG   VSS    cparasitic c=10f
xclwire0   CL0    VSS    cparasitic c=5f
xclwire1   CL1    VSS    cparasitic c=5f
xclwire2   CL2    VSS    cparasitic c=5f

* latched address: a predecoder inverter and two NAND2 inputs each
xal0n      VSS    AL0    VSS    VSS    sg13_lv_nmos w=1.9u l=0.13u as=0.646p ad=0.646p ps=4.48u pd=4.48u
xal0p      VDD    AL0    VDD    VDD    sg13_lv_pmos w=2.2u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u
xal0wire   AL0    VSS    cparasitic c=5f
xal1n      VSS    AL1    VSS    VSS    sg13_lv_nmos w=1.9u l=0.13u as=0.646p ad=0.646p ps=4.48u pd=4.48u
xal1p      VDD    AL1    VDD    VDD    sg13_lv_pmos w=2.2u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u
xal1wire   AL1    VSS    cparasitic c=5f
xal2n      VSS    AL2    VSS    VSS    sg13_lv_nmos w=1.9u l=0.13u as=0.646p ad=0.646p ps=4.48u pd=4.48u
xal2p      VDD    AL2    VDD    VDD    sg13_lv_pmos w=2.2u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u
xal2wire   AL2    VSS    cparasitic c=5f
xal3n      VSS    AL3    VSS    VSS    sg13_lv_nmos w=1.9u l=0.13u as=0.646p ad=0.646p ps=4.48u pd=4.48u
xal3p      VDD    AL3    VDD    VDD    sg13_lv_pmos w=2.2u l=0.13u as=0.748p ad=0.748p ps=5.08u pd=5.08u
xal3wire   AL3    VSS    cparasitic c=5f

* latched data: one write driver each
xdl0n      VSS    DL0    VSS    VSS    sg13_lv_nmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
xdl0p      VDD    DL0    VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl0wire   DL0    VSS    cparasitic c=5f
xdl1n      VSS    DL1    VSS    VSS    sg13_lv_nmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
xdl1p      VDD    DL1    VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl1wire   DL1    VSS    cparasitic c=5f
xdl2n      VSS    DL2    VSS    VSS    sg13_lv_nmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
xdl2p      VDD    DL2    VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl2wire   DL2    VSS    cparasitic c=5f
xdl3n      VSS    DL3    VSS    VSS    sg13_lv_nmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
xdl3p      VDD    DL3    VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl3wire   DL3    VSS    cparasitic c=5f
xdl4n      VSS    DL4    VSS    VSS    sg13_lv_nmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
xdl4p      VDD    DL4    VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl4wire   DL4    VSS    cparasitic c=5f
xdl5n      VSS    DL5    VSS    VSS    sg13_lv_nmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
xdl5p      VDD    DL5    VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl5wire   DL5    VSS    cparasitic c=5f
xdl6n      VSS    DL6    VSS    VSS    sg13_lv_nmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
xdl6p      VDD    DL6    VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl6wire   DL6    VSS    cparasitic c=5f
xdl7n      VSS    DL7    VSS    VSS    sg13_lv_nmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
xdl7p      VDD    DL7    VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl7wire   DL7    VSS    cparasitic c=5f
xdl8n      VSS    DL8    VSS    VSS    sg13_lv_nmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
xdl8p      VDD    DL8    VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl8wire   DL8    VSS    cparasitic c=5f
xdl9n      VSS    DL9    VSS    VSS    sg13_lv_nmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
xdl9p      VDD    DL9    VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl9wire   DL9    VSS    cparasitic c=5f
xdl10n     VSS    DL10   VSS    VSS    sg13_lv_nmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
xdl10p     VDD    DL10   VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl10wire  DL10   VSS    cparasitic c=5f
xdl11n     VSS    DL11   VSS    VSS    sg13_lv_nmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
xdl11p     VDD    DL11   VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl11wire  DL11   VSS    cparasitic c=5f
xdl12n     VSS    DL12   VSS    VSS    sg13_lv_nmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
xdl12p     VDD    DL12   VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl12wire  DL12   VSS    cparasitic c=5f
xdl13n     VSS    DL13   VSS    VSS    sg13_lv_nmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
xdl13p     VDD    DL13   VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl13wire  DL13   VSS    cparasitic c=5f
xdl14n     VSS    DL14   VSS    VSS    sg13_lv_nmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
xdl14p     VDD    DL14   VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl14wire  DL14   VSS    cparasitic c=5f
xdl15n     VSS    DL15   VSS    VSS    sg13_lv_nmos w=1.15u l=0.13u as=0.391p ad=0.391p ps=2.98u pd=2.98u
xdl15p     VDD    DL15   VDD    VDD    sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdl15wire  DL15   VSS    cparasitic c=5f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(VDD) v(CLK) v(CLKG) v(RE) v(PULSE) v(LE) v(PCB) v(xdut.dummy_wl)

* The supply ramps from 0 V with no operating point, so every latch in the
* blocks starts from a defined state. Cycle 0 is a warm-up and is not measured.
tran 20p 262n 0 40p uic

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
  let le_rise    = -1
  let le_fall    = -1
  let wl_fall    = -1
  let wl_low     = -1
  let pcb_fall   = -1
  meas tran clock_rise when v(CLK)=$&half          rise=1 td=$&start > /dev/null
  meas tran clkg_rise  when v(CLKG)=$&half         rise=1 td=$&start > /dev/null
  meas tran pulse_rise when v(PULSE)=$&half        rise=1 td=$&start > /dev/null
  meas tran pulse_fall when v(PULSE)=$&half        fall=1 td=$&start > /dev/null
  meas tran le_rise    when v(LE)=$&half           rise=1 td=$&start > /dev/null
  meas tran le_fall    when v(LE)=$&half           fall=1 td=$&start > /dev/null
  meas tran wl_fall    when v(xdut.dummy_wl)=$&half  fall=1 td=$&start > /dev/null
  meas tran wl_low     when v(xdut.dummy_wl)=$&tenth fall=1 td=$&start > /dev/null
  meas tran pcb_fall   when v(PCB)=$&half          fall=1 td=$&start > /dev/null
  if (clock_rise < 0) | (clkg_rise < clock_rise) | (pulse_rise < clkg_rise) | (pulse_fall < pulse_rise)
    let valid = 0
  end
  if (le_rise < pulse_rise) | (le_fall < le_rise) | (wl_fall < 0) | (wl_low < 0) | (pcb_fall < 0)
    let valid = 0
  end
  if (pulse_fall > stop) | (le_fall > stop) | (wl_low > stop) | (pcb_fall > stop)
    let valid = 0
  end
  let width[k]  = pulse_fall - pulse_rise
  let le_wl[k]  = wl_fall - le_fall
  let wl_pcb[k] = pcb_fall - wl_low
  if k = 0
    let clkg_delay  = clkg_rise - clock_rise
    let start_delay = pulse_rise - clkg_rise
  end
  if k = 7
    let end7 = pulse_fall - clock_rise
  end
  let k = k + 1
end

* code change at the falling edge of a code 7 read
let pulse_rise = -1
let pulse_fall = -1
meas tran pulse_rise when v(PULSE)=$&half rise=1 td=180n > /dev/null
meas tran pulse_fall when v(PULSE)=$&half fall=1 td=180n > /dev/null
if (pulse_rise < 180e-9) | (pulse_fall < pulse_rise) | (pulse_fall > 200e-9)
  let valid = 0
end
let width_change = pulse_fall - pulse_rise

* write after a read
* RE of the read is still high when cycle rises in the write, so LE stays shut
* only if RE has fallen before PULSE rises.
let re_fall    = -1
let pulse_rise = -1
meas tran re_fall    when v(RE)=$&half    fall=1 td=200n > /dev/null
meas tran pulse_rise when v(PULSE)=$&half rise=1 td=200n > /dev/null
meas tran le_write   max v(LE) from=200n to=220n > /dev/null
if (re_fall < 200e-9) | (pulse_rise < 200e-9) | (pulse_rise > 220e-9)
  let valid = 0
end
let re_margin = pulse_rise - re_fall

* read after the write, then a deselected cycle
let le_rise = -1
meas tran le_rise    when v(LE)=$&half    rise=1 td=220n > /dev/null
meas tran le_deselect max v(LE) from=240n to=260n > /dev/null
if (le_rise < 220e-9) | (le_rise > 240e-9)
  let valid = 0
end

* figures
if valid
  let k = 0
  while k < 8
    let width_ns = width[k]*1e9
    echo "width$&k = $&width_ns"
    let k = k + 1
  end
  let steps       = (width[1,7]/width[0,6] - 1)*100
  let step_min    = vecmin(steps)
  let step_max    = vecmax(steps)
  let ratio       = width[7]/width[0]
  let end7_ns     = end7*1e9
  let clkg_ns     = clkg_delay*1e9
  let start_ns    = start_delay*1e9
  let le_min      = vecmin(le_wl)*1e12
  let pcb_min     = vecmin(wl_pcb)*1e12
  let change_ns   = width_change*1e9
  let change_pct  = (width_change/width[7] - 1)*100
  let re_ps       = re_margin*1e12
  let write_pct   = le_write/vecmax(v(VDD))*100
  let deselect_pct = le_deselect/vecmax(v(VDD))*100

  echo "step_min_pct = $&step_min"
  if step_max > 0
    echo "step_max_pct = $&step_max"
  end
  echo "ratio_7_0 = $&ratio"
  echo "end7_ns = $&end7_ns"
  echo "clkg_ns = $&clkg_ns"
  echo "start_ns = $&start_ns"
  echo "le_to_wl_ps = $&le_min"
  echo "wl_to_pcb_ps = $&pcb_min"
  echo "width_code_change = $&change_ns"
  echo "code_change_pct = $&change_pct"
  echo "re_to_pulse_ps = $&re_ps"
  echo "le_write_pct = $&write_pct"
  echo "le_deselect_pct = $&deselect_pct"
  echo "cycles = 13"
else
  echo "pulse_ladder: an edge is missing or out of its cycle, no figures printed"
end

rusage all
.endc

.end
