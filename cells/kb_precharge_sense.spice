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
* enable inverter
xlep     leb   LE    VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlen     leb   LE    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* The pass gate puts so itself on the storage node, so the latch holds the
* right bit as soon as so has crossed. A clocked inverter here added a stage
* and lost reads that closed within 0.2 ns of the crossing at 0.9 V, slow.
xpn      x     LE    so   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpp      x     leb   so   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* storage inverter
xmp      y     x     VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn      y     x     VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* feedback, closed while LE is low
xfp1     fp    y     VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfp2     x     LE    fp   VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfn2     x     leb   fn   VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfn1     fn    y     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Q driver, sized for a flip-flop D input and 10 fF of wire
xop      Q     x     VDD  VDD  sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xon      Q     x     VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

.ends kb_precharge_sense
