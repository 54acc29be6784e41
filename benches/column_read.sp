* kondor-buffer drawn column, write and read of the far cell
* ============================================================================
* column_read.sp    far-cell write and read of the drawn column
* ============================================================================

.include ../cells/kb_column.spice

vsupply vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Control sequence
* ----------------------------------------------------------------------------
* Row 15 is written with 1 and read, then written with 0 and read. D is the
* inverse of the stored bit during each read, so a write word line that
* opened in a read would show as a wrong Q.
.param tw = 4n

vrwl_src  rwl_src  0 pwl(0 0 6n 0 6.1n {vdd} {6n+tw+0.3n} {vdd} {6.1n+tw+0.3n} 0
+                        16n 0 16.1n {vdd} {16n+tw+0.3n} {vdd} {16.1n+tw+0.3n} 0)
vle_src   le_src   0 pwl(0 0 6n 0 6.1n {vdd} {6n+tw} {vdd} {6.1n+tw} 0
+                        16n 0 16.1n {vdd} {16n+tw} {vdd} {16.1n+tw} 0)
vpcb_src  pcb_src  0 pwl(0 0 5.5n 0 5.6n {vdd} {6n+tw+0.6n} {vdd} {6.1n+tw+0.6n} 0
+                        15.5n 0 15.6n {vdd} {16n+tw+0.6n} {vdd} {16.1n+tw+0.6n} 0)
vwwl_src  wwl_src  0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 12n 0 12.1n {vdd} 14n {vdd} 14.1n 0)
vwe_src   we_src   0 pwl(0 0 1.5n 0 1.6n {vdd} 4.5n {vdd} 4.6n 0 11.5n 0 11.6n {vdd} 14.5n {vdd} 14.6n 0)
vd_src    d_src    0 pwl(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0 15n 0 15.1n {vdd})

* ----------------------------------------------------------------------------
* Drivers
* ----------------------------------------------------------------------------
xdrv_rwl  rwl15  rwl_src  vdd 0 sg13g2_buf_4
xdrv_wwl  wwl15  wwl_src  vdd 0 sg13g2_buf_4
xdrv_le   le     le_src   vdd 0 sg13g2_buf_2
xdrv_pcb  pcb    pcb_src  vdd 0 sg13g2_buf_2
xdrv_we   we     we_src   vdd 0 sg13g2_buf_2
xdrv_d    d      d_src    vdd 0 sg13g2_buf_1

* idle word lines, one kit inverter a group
xidle_rwl rwl_idle vdd vdd 0 sg13g2_inv_1
xidle_wwl wwl_idle vdd vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* The other 15 columns' access gates and wire on the driven word lines, the
* other columns' inputs on PCB, LE and WE, which all 16 columns share, and a
* flip-flop input with its wire on Q.
xwire_rwl  rwl15    0 cparasitic c=25f
xwire_wwl  wwl15    0 cparasitic c=25f
xwire_idle rwl_idle 0 cparasitic c=96f
xwire_widl wwl_idle 0 cparasitic c=96f
xwire_le   le       0 cparasitic c=55f
xwire_pcb  pcb      0 cparasitic c=55f
xwire_we   we       0 cparasitic c=55f
xwire_q    q        0 cparasitic c=10f
xcapture   q_flop   clk  q  vdd  vdd  0  sg13g2_dfrbpq_1
vclk       clk      0 0

* ----------------------------------------------------------------------------
* Column
* ----------------------------------------------------------------------------
xcol
+ rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle
+ rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl_idle rwl15
+ wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle
+ wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl_idle wwl15
+ pcb le we d q rbl wbl wblb vdd 0 kb_column

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* t_read_ns runs from RWL15 at half the supply to Q at half the supply in
* the read of 0. q_read1_pct is Q when LE closes on the read of 1, and
* q_hold0_pct is Q after the precharge has restored RBL behind the read of 0.
.control
set num_threads=1
save v(vdd) v(rwl15) v(le) v(q) v(rbl)
tran 5p 22n 0 20p

meas tran vnom    find v(vdd) at=1n
let half = vnom / 2
meas tran t_rwl   when v(rwl15)=$&half rise=2
meas tran t_q     when v(q)=$&half fall=1 td=15n
meas tran t_le1   when v(le)=$&half fall=1
meas tran q1      find v(q) at=$&t_le1
meas tran q0      find v(q) at=21.5n
meas tran rbl_min min v(rbl) from=16n to=20n

let t_read_ns   = 1e9 * (t_q - t_rwl)
let q_read1_pct = 100 * q1 / vnom
let q_hold0_pct = 100 * q0 / vnom
let rbl_low_pct = 100 * rbl_min / vnom
print t_read_ns
print q_read1_pct
print q_hold0_pct
print rbl_low_pct
rusage all
.endc

.end
