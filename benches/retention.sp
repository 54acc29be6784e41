* kondor-buffer retention of a checkerboard at the standby supply
* ============================================================================
* retention.sp    column data held at the standby supply
* ============================================================================

.include ../cells/kb_column.spice

* ----------------------------------------------------------------------------
* Supply profile
* ----------------------------------------------------------------------------
* The ramps take 500 ns so that the whole run can keep a 10 ns step. With
* 100 ns ramps a few mismatch samples at ss, 85 C stopped on the way back up
* with a vanishing timestep, once the standby supply was 0.2 V or lower.
.param t_down  = 20n
.param t_low   = 520n
.param t_up    = 2520n
.param t_high  = 3020n

vsupply vdd 0 pwl(0 {vdd} {t_down} {vdd} {t_low} {vstby} {t_up} {vstby} {t_high} {vdd})

* ----------------------------------------------------------------------------
* Idle inputs
* ----------------------------------------------------------------------------
* one kit inverter for each group of word lines, with its wire load
xidle_rwl  rwl  vdd vdd 0 sg13g2_inv_1
xidle_wwl  wwl  vdd vdd 0 sg13g2_inv_1
xwire_rwl  rwl  0 cparasitic c=96f
xwire_wwl  wwl  0 cparasitic c=96f

* PCB low keeps the precharge on, WE low parks WBL and WBLB high.
rpcb     pcb     0 10k
rle      le      0 10k
rwe      we      0 10k
rd       d       0 10k

* ----------------------------------------------------------------------------
* Column and loads
* ----------------------------------------------------------------------------
xcol
+ rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl rwl
+ wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl wwl
+ pcb le we d q rbl wbl wblb vdd 0 kb_column

xwire_rbl   rbl  0 cparasitic c=8f
xwire_wbl   wbl  0 cparasitic c=8f
xwire_wblb  wblb 0 cparasitic c=8f
xwire_q     q    0 cparasitic c=10f

* ----------------------------------------------------------------------------
* Checkerboard, row k holds k mod 2
* ----------------------------------------------------------------------------
.ic v(xcol.xcell0.q)=0      v(xcol.xcell0.qb)={vdd}
.ic v(xcol.xcell1.q)={vdd}  v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)=0      v(xcol.xcell2.qb)={vdd}
.ic v(xcol.xcell3.q)={vdd}  v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)=0      v(xcol.xcell4.qb)={vdd}
.ic v(xcol.xcell5.q)={vdd}  v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)=0      v(xcol.xcell6.qb)={vdd}
.ic v(xcol.xcell7.q)={vdd}  v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)=0      v(xcol.xcell8.qb)={vdd}
.ic v(xcol.xcell9.q)={vdd}  v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)=0      v(xcol.xcell10.qb)={vdd}
.ic v(xcol.xcell11.q)={vdd}  v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)=0      v(xcol.xcell12.qb)={vdd}
.ic v(xcol.xcell13.q)={vdd}  v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)=0      v(xcol.xcell14.qb)={vdd}
.ic v(xcol.xcell15.q)={vdd}  v(xcol.xcell15.qb)=0

* ----------------------------------------------------------------------------
* Convergence aids
* ----------------------------------------------------------------------------
* A cell that flips or collapses stopped a few samples on a vanishing
* timestep at node rwl. A 1 Tohm shunt on every node and a 10 ps first step
* (the print step of tran) let those runs finish. The shunt drains at most
* 1.3 pA from a high node, which only makes holding harder.
.option rshunt=1e12

.control
set num_threads=1
save v(vdd)
save v(xcol.xcell0.q) v(xcol.xcell0.qb)
save v(xcol.xcell1.q) v(xcol.xcell1.qb)
save v(xcol.xcell2.q) v(xcol.xcell2.qb)
save v(xcol.xcell3.q) v(xcol.xcell3.qb)
save v(xcol.xcell4.q) v(xcol.xcell4.qb)
save v(xcol.xcell5.q) v(xcol.xcell5.qb)
save v(xcol.xcell6.q) v(xcol.xcell6.qb)
save v(xcol.xcell7.q) v(xcol.xcell7.qb)
save v(xcol.xcell8.q) v(xcol.xcell8.qb)
save v(xcol.xcell9.q) v(xcol.xcell9.qb)
save v(xcol.xcell10.q) v(xcol.xcell10.qb)
save v(xcol.xcell11.q) v(xcol.xcell11.qb)
save v(xcol.xcell12.q) v(xcol.xcell12.qb)
save v(xcol.xcell13.q) v(xcol.xcell13.qb)
save v(xcol.xcell14.q) v(xcol.xcell14.qb)
save v(xcol.xcell15.q) v(xcol.xcell15.qb)
tran 10p 3120n 0 10n

* q - qb of every cell
let diff0  = v(xcol.xcell0.q) - v(xcol.xcell0.qb)
let diff1  = v(xcol.xcell1.q) - v(xcol.xcell1.qb)
let diff2  = v(xcol.xcell2.q) - v(xcol.xcell2.qb)
let diff3  = v(xcol.xcell3.q) - v(xcol.xcell3.qb)
let diff4  = v(xcol.xcell4.q) - v(xcol.xcell4.qb)
let diff5  = v(xcol.xcell5.q) - v(xcol.xcell5.qb)
let diff6  = v(xcol.xcell6.q) - v(xcol.xcell6.qb)
let diff7  = v(xcol.xcell7.q) - v(xcol.xcell7.qb)
let diff8  = v(xcol.xcell8.q) - v(xcol.xcell8.qb)
let diff9  = v(xcol.xcell9.q) - v(xcol.xcell9.qb)
let diff10 = v(xcol.xcell10.q) - v(xcol.xcell10.qb)
let diff11 = v(xcol.xcell11.q) - v(xcol.xcell11.qb)
let diff12 = v(xcol.xcell12.q) - v(xcol.xcell12.qb)
let diff13 = v(xcol.xcell13.q) - v(xcol.xcell13.qb)
let diff14 = v(xcol.xcell14.q) - v(xcol.xcell14.qb)
let diff15 = v(xcol.xcell15.q) - v(xcol.xcell15.qb)

* judge each cell
* The hold margin is the smallest |q - qb| in the last 50 ns before t_up.
let vnom   = v(vdd)[0]
let last   = length(v(vdd)) - 1
let late   = (time gt 2470n) and (time lt 2520n)
let lost   = 0
let margin = vnom
let sign   = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let sign   = -sign
  let final  = diff$k
  let held   = abs(final) + 10 * (1 - late)
  let margin = min(margin, vecmin(held))
  if sign * final[last] lt vnom / 2
    let lost = lost + 1
  end
end

* The margin sits within microvolts of the standby supply, so it is printed
* with ten digits to let the mismatch samples differ.
set numdgt = 10
let lost_bits      = lost
let hold_margin_mv = 1000 * margin
print lost_bits
print hold_margin_mv
rusage all
shell sh $ROOT/tools/ngspice_cpu.sh
.endc

.end
