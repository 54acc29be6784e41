* ============================================================================
* kb_bitcell.spice    8T bitcell with decoupled read port
* ============================================================================

.subckt kb_bitcell WWL RWL WBL WBLB RBL VDD VSS

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------
* Minimum-width pull-ups, drawn at 0.18u so that the write access device
* overpowers them at slow N, fast P and -20 C. The pull-downs match the access
* devices, since a read never loads the storage nodes.
xpu_q    q     qb    VDD  VDD  sg13_lv_pmos w=0.15u l=0.18u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpu_qb   qb    q     VDD  VDD  sg13_lv_pmos w=0.15u l=0.18u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpd_q    q     qb    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpd_qb   qb    q     VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Write access
* ----------------------------------------------------------------------------
* twice the pull-up width
xwa_q    WBL   WWL   q    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwa_qb   WBLB  WWL   qb   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Read stack
* ----------------------------------------------------------------------------
* Drawn at 0.20u rather than the minimum. The lv NMOS has a strong reverse
* short-channel effect, so 0.20u gives about 20% more current at 0.9 V, slow,
* -20 C for the same width and RBL junction load.
xra      RBL   RWL   rs   VSS  sg13_lv_nmos w=0.50u l=0.20u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xrd      rs    qb    VSS  VSS  sg13_lv_nmos w=0.50u l=0.20u as=0.170p ad=0.170p ps=1.68u pd=1.68u

.ends kb_bitcell
