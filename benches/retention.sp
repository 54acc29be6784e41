* kondor-buffer retention of a checkerboard at the standby supply
* ============================================================================
* retention.sp    column data held at the standby supply
* ============================================================================

.include ../cells/kb_column.spice

* ----------------------------------------------------------------------------
* Supply profile
* ----------------------------------------------------------------------------
* The ramps are slow against every node of the column, so the hold can run
* with a 10 ns step.
.param t_down  = 20n
.param t_low   = 120n
.param t_up    = 2120n
.param t_high  = 2220n

vsupply vdd 0 pwl(0 {vdd} {t_down} {vdd} {t_low} {vstby} {t_up} {vstby} {t_high} {vdd})

* ----------------------------------------------------------------------------
* Idle inputs
* ----------------------------------------------------------------------------
* PCB low keeps the precharge on, WE low parks WBL and WBLB high.
rrwl0   rwl0   0 10k
rrwl1   rwl1   0 10k
rrwl2   rwl2   0 10k
rrwl3   rwl3   0 10k
rrwl4   rwl4   0 10k
rrwl5   rwl5   0 10k
rrwl6   rwl6   0 10k
rrwl7   rwl7   0 10k
rrwl8   rwl8   0 10k
rrwl9   rwl9   0 10k
rrwl10  rwl10  0 10k
rrwl11  rwl11  0 10k
rrwl12  rwl12  0 10k
rrwl13  rwl13  0 10k
rrwl14  rwl14  0 10k
rrwl15  rwl15  0 10k
rwwl0   wwl0   0 10k
rwwl1   wwl1   0 10k
rwwl2   wwl2   0 10k
rwwl3   wwl3   0 10k
rwwl4   wwl4   0 10k
rwwl5   wwl5   0 10k
rwwl6   wwl6   0 10k
rwwl7   wwl7   0 10k
rwwl8   wwl8   0 10k
rwwl9   wwl9   0 10k
rwwl10  wwl10  0 10k
rwwl11  wwl11  0 10k
rwwl12  wwl12  0 10k
rwwl13  wwl13  0 10k
rwwl14  wwl14  0 10k
rwwl15  wwl15  0 10k
rpcb     pcb     0 10k
rle      le      0 10k
rwe      we      0 10k
rd       d       0 10k

* ----------------------------------------------------------------------------
* Column and loads
* ----------------------------------------------------------------------------
xcol
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+ rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7
+ wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ pcb le we d q rbl wbl wblb vdd 0 kb_column

* The word lines carry their wire load as in the macro. Left bare, rwl0 stopped
* the ramp back on a vanishing timestep at ss, 85 C and a 0.2 V standby supply.
xwire_rwl0   rwl0   0 cparasitic c=6f
xwire_rwl1   rwl1   0 cparasitic c=6f
xwire_rwl2   rwl2   0 cparasitic c=6f
xwire_rwl3   rwl3   0 cparasitic c=6f
xwire_rwl4   rwl4   0 cparasitic c=6f
xwire_rwl5   rwl5   0 cparasitic c=6f
xwire_rwl6   rwl6   0 cparasitic c=6f
xwire_rwl7   rwl7   0 cparasitic c=6f
xwire_rwl8   rwl8   0 cparasitic c=6f
xwire_rwl9   rwl9   0 cparasitic c=6f
xwire_rwl10  rwl10  0 cparasitic c=6f
xwire_rwl11  rwl11  0 cparasitic c=6f
xwire_rwl12  rwl12  0 cparasitic c=6f
xwire_rwl13  rwl13  0 cparasitic c=6f
xwire_rwl14  rwl14  0 cparasitic c=6f
xwire_rwl15  rwl15  0 cparasitic c=6f
xwire_wwl0   wwl0   0 cparasitic c=6f
xwire_wwl1   wwl1   0 cparasitic c=6f
xwire_wwl2   wwl2   0 cparasitic c=6f
xwire_wwl3   wwl3   0 cparasitic c=6f
xwire_wwl4   wwl4   0 cparasitic c=6f
xwire_wwl5   wwl5   0 cparasitic c=6f
xwire_wwl6   wwl6   0 cparasitic c=6f
xwire_wwl7   wwl7   0 cparasitic c=6f
xwire_wwl8   wwl8   0 cparasitic c=6f
xwire_wwl9   wwl9   0 cparasitic c=6f
xwire_wwl10  wwl10  0 cparasitic c=6f
xwire_wwl11  wwl11  0 cparasitic c=6f
xwire_wwl12  wwl12  0 cparasitic c=6f
xwire_wwl13  wwl13  0 cparasitic c=6f
xwire_wwl14  wwl14  0 cparasitic c=6f
xwire_wwl15  wwl15  0 cparasitic c=6f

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
tran 1n 2320n 0 10n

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
* The hold margin is the smallest |q - qb| in the last 50 ns before the
* supply ramps back up.
let vnom   = v(vdd)[0]
let last   = length(v(vdd)) - 1
let late   = (time gt 2070n) and (time lt 2120n)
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
.endc

.end
