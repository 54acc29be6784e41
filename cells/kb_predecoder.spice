* ============================================================================
* kb_predecoder.spice    2-to-4 NAND predecoder, active-low outputs
* ============================================================================

.subckt kb_predecoder A0 A1 P0 P1 P2 P3 VDD VSS

* address complements
xa0b_p   a0b   A0   VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives two NAND inputs
xa0b_n   a0b   A0   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xa1b_p   a1b   A1   VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xa1b_n   a1b   A1   VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* P0 = NAND(a0b, a1b)
xp0_pa   P0    a0b  VDD  VDD  sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ each output drives 4 row-select NOR inputs and 35 um of wire
xp0_pb   P0    a1b  VDD  VDD  sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp0_na   P0    a0b  p0_m VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp0_nb   p0_m  a1b  VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* P1 = NAND(A0, a1b)
xp1_pa   P1    A0   VDD  VDD  sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp1_pb   P1    a1b  VDD  VDD  sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp1_na   P1    A0   p1_m VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp1_nb   p1_m  a1b  VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* P2 = NAND(a0b, A1)
xp2_pa   P2    a0b  VDD  VDD  sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp2_pb   P2    A1   VDD  VDD  sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp2_na   P2    a0b  p2_m VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp2_nb   p2_m  A1   VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* P3 = NAND(A0, A1)
xp3_pa   P3    A0   VDD  VDD  sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp3_pb   P3    A1   VDD  VDD  sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp3_na   P3    A0   p3_m VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xp3_nb   p3_m  A1   VSS  VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

.ends kb_predecoder
