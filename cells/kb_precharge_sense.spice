* ============================================================================
* kb_precharge_sense.spice    read bitline precharge, sense and latch
* ============================================================================

.subckt kb_precharge_sense RBL PCB LE Q VDD VSS

* ----------------------------------------------------------------------------
* Precharge and keeper
* ----------------------------------------------------------------------------
xpre    RBL  PCB  VDD  VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xkeep   RBL  so   VDD  VDD sg13_lv_pmos w=0.15u l=1.00u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Skewed sense inverter
* ----------------------------------------------------------------------------
xsp     so   RBL  VDD  VDD sg13_lv_pmos w=1.50u l=0.20u as=0.510p ad=0.510p ps=3.68u pd=3.68u
xsn     so   RBL  VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Output latch
* ----------------------------------------------------------------------------
* enable inverter
xlep    leb  LE   VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlen    leb  LE   VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pass gate, open while LE is high
xpn     x    LE   so   VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpp     x    leb  so   VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* storage inverter
xmp     y    x    VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn     y    x    VSS  VSS sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* feedback clocked inverter, closed while LE is low
xfp1    fp   y    VDD  VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfp2    x    LE   fp   VDD sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfn2    x    leb  fn   VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfn1    fn   y    VSS  VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* output driver
xop     Q    x    VDD  VDD sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xon     Q    x    VSS  VSS sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

.ends kb_precharge_sense
