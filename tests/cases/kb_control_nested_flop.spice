* ============================================================================
* kb_control_nested_flop.spice    kb_control with a nested flop instance
* ============================================================================
* Test input for tests/test_model_fit.py: a copy of cells/kb_control.spice in
* which the flop holds one subcircuit instance besides its MOS devices.

.subckt kb_control_flop D Q MB CK CKB VDD VSS

* master, transparent while CK low
xkeep    m     CK   VDD  VSS  kb_keeper
xmi_n    D     CKB  m    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi_p    D     CK   m    VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmo_n    MB    m    VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmo_p    MB    m    VDD  VDD  sg13_lv_pmos w=0.45u l=0.13u as=0.153p ad=0.153p ps=1.58u pd=1.58u
xmf_p1   mf_p  MB   VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ feedback kept minimum, it only holds
xmf_p2   m     CKB  mf_p VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmf_n2   m     CK   mf_n VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmf_n1   mf_n  MB   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* slave, transparent while CK high
xsi_n    MB    CK   s    VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsi_p    MB    CKB  s    VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xso_n    Q     s    VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ drives up to four gates and wire
xso_p    Q     s    VDD  VDD  sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xsf_p1   sf_p  Q    VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsf_p2   s     CK   sf_p VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsf_n2   s     CKB  sf_n VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsf_n1   sf_n  Q    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

.ends kb_control_flop

* ----------------------------------------------------------------------------
* Control block
* ----------------------------------------------------------------------------

.subckt kb_control CLK CEN WEN A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ CODE0 CODE1 CODE2
+ CLKG AL0 AL1 AL2 AL3 RE WE
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15
+ CL0 CL1 CL2
+ VDD VSS

* clock buffers, 25 flops load each phase with about 45 fF
xck1_p   ckb1  CLK   VDD  VDD  sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xck1_n   ckb1  CLK   VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xck2_p   ck    ckb1  VDD  VDD  sg13_lv_pmos w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xck2_n   ck    ckb1  VSS  VSS  sg13_lv_nmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u
xck3_p   ckb   ck    VDD  VDD  sg13_lv_pmos w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u
xck3_n   ckb   ck    VSS  VSS  sg13_lv_nmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u

* enable and write flops
xf_cen   CEN   cen_q  en_m   ck ckb VDD VSS kb_control_flop
xf_wen   WEN   wen_q  wen_m  ck ckb VDD VSS kb_control_flop

* address flops
xf_a0    A0    AL0    a0_m   ck ckb VDD VSS kb_control_flop
xf_a1    A1    AL1    a1_m   ck ckb VDD VSS kb_control_flop
xf_a2    A2    AL2    a2_m   ck ckb VDD VSS kb_control_flop
xf_a3    A3    AL3    a3_m   ck ckb VDD VSS kb_control_flop

* data flops
xf_d0    D0    DL0    d0_m   ck ckb VDD VSS kb_control_flop
xf_d1    D1    DL1    d1_m   ck ckb VDD VSS kb_control_flop
xf_d2    D2    DL2    d2_m   ck ckb VDD VSS kb_control_flop
xf_d3    D3    DL3    d3_m   ck ckb VDD VSS kb_control_flop
xf_d4    D4    DL4    d4_m   ck ckb VDD VSS kb_control_flop
xf_d5    D5    DL5    d5_m   ck ckb VDD VSS kb_control_flop
xf_d6    D6    DL6    d6_m   ck ckb VDD VSS kb_control_flop
xf_d7    D7    DL7    d7_m   ck ckb VDD VSS kb_control_flop
xf_d8    D8    DL8    d8_m   ck ckb VDD VSS kb_control_flop
xf_d9    D9    DL9    d9_m   ck ckb VDD VSS kb_control_flop
xf_d10   D10   DL10   d10_m  ck ckb VDD VSS kb_control_flop
xf_d11   D11   DL11   d11_m  ck ckb VDD VSS kb_control_flop
xf_d12   D12   DL12   d12_m  ck ckb VDD VSS kb_control_flop
xf_d13   D13   DL13   d13_m  ck ckb VDD VSS kb_control_flop
xf_d14   D14   DL14   d14_m  ck ckb VDD VSS kb_control_flop
xf_d15   D15   DL15   d15_m  ck ckb VDD VSS kb_control_flop

* code flops
* The code is captured with the address, so a code change at the falling edge
* never reaches a pulse that is still running.
xf_c0    CODE0 CL0    c0_m   ck ckb VDD VSS kb_control_flop
xf_c1    CODE1 CL1    c1_m   ck ckb VDD VSS kb_control_flop
xf_c2    CODE2 CL2    c2_m   ck ckb VDD VSS kb_control_flop

* gated clock, CLKG = CK and not CEN as held by the master
xg_pa    clkg_b ck    VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg_pb    clkg_b en_m  VDD    VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg_na    clkg_b ck    g_m    VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xg_nb    g_m    en_m  VSS    VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xgo_p    CLKG   clkg_b VDD   VDD  sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ drives kb_wl_pulse and its wire
xgo_n    CLKG   clkg_b VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* access decode, RE = not CEN and WEN, WE = not CEN and not WEN
xenb_p   en_q   cen_q  VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xenb_n   en_q   cen_q  VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwnb_p   wr_q   wen_q  VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xwnb_n   wr_q   wen_q  VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xre_pa   re_b   en_q   VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xre_pb   re_b   wen_q  VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xre_na   re_b   en_q   re_m  VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xre_nb   re_m   wen_q  VSS   VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xreo_p   RE     re_b   VDD   VDD  sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u  $ 16 row-driver gates and 40 fF of wire
xreo_n   RE     re_b   VSS   VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xwe_pa   we_b   en_q   VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xwe_pb   we_b   wr_q   VDD   VDD  sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xwe_na   we_b   en_q   we_m  VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xwe_nb   we_m   wr_q   VSS   VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xweo_p   WE     we_b   VDD   VDD  sg13_lv_pmos w=4.00u l=0.13u as=1.360p ad=1.360p ps=8.68u pd=8.68u  $ 16 row drivers, 16 write drivers and 80 fF of wire
xweo_n   WE     we_b   VSS   VSS  sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u

.ends kb_control
