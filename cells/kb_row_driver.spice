* ============================================================================
* kb_row_driver.spice    row select and word-line drivers
* ============================================================================

.subckt kb_row_driver PA PB PULSE RE WE RWL WWL VDD VSS

* row select, NOR2 of active-low predecodes
xsel_p1  sel_p   PA     VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ series pair, 2x the NMOS
xsel_p2  sel     PB     sel_p VDD sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xsel_n1  sel     PA     VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsel_n2  sel     PB     VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* read word line
xrd_n1   rd_b    sel    rd_1 VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ three in series, 2x a unit pull-down
xrd_n2   rd_1    PULSE  rd_2 VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrd_n3   rd_2    RE     VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrd_p1   rd_b    sel    VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ rise ends the word line, the dummy in kb_wl_pulse copies it
xrd_p2   rd_b    PULSE  VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrd_p3   rd_b    RE     VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrwl_p   RWL     rd_b   VDD  VDD  sg13_lv_pmos w=1.60u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ 16 read gates and 6 fF wire in about 150 ps
xrwl_n   RWL     rd_b   VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* write word line
xwr_n1   wr_b    sel    wr_1 VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xwr_n2   wr_1    PULSE  wr_2 VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xwr_n3   wr_2    WE     VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xwr_p1   wr_b    sel    VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwr_p2   wr_b    PULSE  VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwr_p3   wr_b    WE     VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwwl_p   WWL     wr_b   VDD  VDD  sg13_lv_pmos w=1.60u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ 32 write-access gates and 6 fF wire
xwwl_n   WWL     wr_b   VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

.ends kb_row_driver
