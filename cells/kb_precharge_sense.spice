* ============================================================================
* kb_precharge_sense.spice    read bitline precharge, sense and latch
* ============================================================================

.subckt kb_precharge_sense RBL PCB LE Q VDD VSS

* ----------------------------------------------------------------------------
* Precharge and keeper
* ----------------------------------------------------------------------------
* The precharge restores RBL in well under the 8 ns left after code 7. The
* keeper is long and narrow. With RBL 50 mV low it still gives 0.4 uA or more,
* over ten times the leakage of 15 cells storing 0 (40 nA at ff, 85 C), and at
* 0.6 VDD it takes about a tenth of one cell's read current at -20 C.
xpre     RBL   PCB   VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xkeep    RBL   so    VDD  VDD  sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Skewed sense inverter
* ----------------------------------------------------------------------------
* A 10:1 width ratio puts the trip near 0.55 VDD. Wider PMOS no longer raises
* it at 0.9 V because both devices are then near threshold. The PMOS is drawn
* at 0.20u, where the lv PMOS carries about twice the current near threshold.
xsp      so    RBL   VDD  VDD  sg13_lv_pmos w=1.50u l=0.20u as=0.510p ad=0.510p ps=3.68u pd=3.68u
xsn      so    RBL   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------
* enable inverter, sized for the clock PMOS of the latch input
xlep     leb   LE    VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xlen     leb   LE    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* clocked input inverter
* x is driven from RBL itself, in parallel with so, and not through a pass gate
* from so. At 0.9 V, slow, -20 C both devices of a pass gate are near threshold
* while so crosses half the supply, and x trailed so by 0.1 ns. The stacks have
* twice the widths of the sense inverter, so the skew and the trip are kept.
xinpr    x_up    RBL   VDD   VDD  sg13_lv_pmos w=3.00u l=0.20u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xinpc    x       leb   x_up  VDD  sg13_lv_pmos w=3.00u l=0.13u ng=2 as=1.020p ad=0.510p ps=7.36u pd=3.68u  $ two fingers on one drain, to keep x light
xinnc    x       LE    x_down VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xinnr    x_down  RBL   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* storage inverter
xmp      y     x     VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn      y     x     VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* feedback, closed while LE is low
xfp1     fp    y     VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfp2     x     LE    fp   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfn2     x     leb   fn   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfn1     fn    y     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Q driver, for a flip-flop D input and 10 fF of wire
* It is drawn small because its gates load x, whose crossing sets the read
* margin. Q falls about 0.1 ns later at 0.9 V, slow, -20 C.
xop      Q     x     VDD  VDD  sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xon      Q     x     VSS  VSS  sg13_lv_nmos w=0.20u l=0.13u as=0.068p ad=0.068p ps=1.08u pd=1.08u

.ends kb_precharge_sense
