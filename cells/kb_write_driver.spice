* ============================================================================
* kb_write_driver.spice    cross-coupled write bitline driver
* ============================================================================

.subckt kb_write_driver WE D WBL WBLB VDD VSS

* data inverter
xdp      db    D     VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdn      db    D     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* Pull-down stacks. Sized to bring a bitline with 16 cells and 8 fF of wire
* below 10% of VDD in about 0.6 ns at 0.9 V, slow, -20 C.
xwbl_e   WBL   WE    nbl  VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xwbl_d   nbl   db    VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xwblb_e  WBLB  WE    nblb VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xwblb_d  nblb  D     VSS  VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u

* cross-coupled pair
xcp_bl   WBL   WBLB  VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcp_blb  WBLB  WBL   VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* The pair alone leaves the written-low line floating low after WE falls. These
* pull-ups restore both lines while WE is low, so every write starts from two
* high bitlines.
xrst_bl  WBL   WE    VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrst_blb WBLB  WE    VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends kb_write_driver
