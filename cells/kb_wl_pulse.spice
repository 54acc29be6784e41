* ============================================================================
* kb_wl_pulse.spice    word-line pulse generator with coded width
* ============================================================================

.subckt kb_wl_pulse CLKG CODE0 CODE1 CODE2 PULSE PCB LE VDD VSS

* ----------------------------------------------------------------------------
* Code decoder, 3 to 8, one-hot
* ----------------------------------------------------------------------------
* code inverters
xncinv0    code0_n       CODE0         VSS           VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static input, minimum-ish
xpcinv0    code0_n       CODE0         VDD           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xncinv1    code1_n       CODE1         VSS           VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpcinv1    code1_n       CODE1         VDD           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xncinv2    code2_n       CODE2         VSS           VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpcinv2    code2_n       CODE2         VDD           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* one NAND3 per setting, fed by the literals that are high for its code
xndec0a    select0_n     code0_n       dec0_mid1     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static select, speed irrelevant
xndec0b    dec0_mid1     code1_n       dec0_mid2     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec0c    dec0_mid2     code2_n       VSS           VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec0a    select0_n     code0_n       VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec0b    select0_n     code1_n       VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec0c    select0_n     code2_n       VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec1a    select1_n     CODE0         dec1_mid1     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec1b    dec1_mid1     code1_n       dec1_mid2     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec1c    dec1_mid2     code2_n       VSS           VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec1a    select1_n     CODE0         VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec1b    select1_n     code1_n       VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec1c    select1_n     code2_n       VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec2a    select2_n     code0_n       dec2_mid1     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec2b    dec2_mid1     CODE1         dec2_mid2     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec2c    dec2_mid2     code2_n       VSS           VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec2a    select2_n     code0_n       VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec2b    select2_n     CODE1         VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec2c    select2_n     code2_n       VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec3a    select3_n     CODE0         dec3_mid1     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec3b    dec3_mid1     CODE1         dec3_mid2     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec3c    dec3_mid2     code2_n       VSS           VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec3a    select3_n     CODE0         VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec3b    select3_n     CODE1         VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec3c    select3_n     code2_n       VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec4a    select4_n     code0_n       dec4_mid1     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec4b    dec4_mid1     code1_n       dec4_mid2     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec4c    dec4_mid2     CODE2         VSS           VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec4a    select4_n     code0_n       VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec4b    select4_n     code1_n       VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec4c    select4_n     CODE2         VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec5a    select5_n     CODE0         dec5_mid1     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec5b    dec5_mid1     code1_n       dec5_mid2     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec5c    dec5_mid2     CODE2         VSS           VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec5a    select5_n     CODE0         VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec5b    select5_n     code1_n       VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec5c    select5_n     CODE2         VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec6a    select6_n     code0_n       dec6_mid1     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec6b    dec6_mid1     CODE1         dec6_mid2     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec6c    dec6_mid2     CODE2         VSS           VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec6a    select6_n     code0_n       VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec6b    select6_n     CODE1         VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec6c    select6_n     CODE2         VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec7a    select7_n     CODE0         dec7_mid1     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec7b    dec7_mid1     CODE1         dec7_mid2     VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec7c    dec7_mid2     CODE2         VSS           VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec7a    select7_n     CODE0         VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec7b    select7_n     CODE1         VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec7c    select7_n     CODE2         VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Cycle latch, set on the rising CLKG edge
* ----------------------------------------------------------------------------
* delayed inverse of CLKG
xnedge1    clkg_delay1   CLKG          VSS           VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ sets the width of the set pulse
xpedge1    clkg_delay1   CLKG          VDD           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnedge2    clkg_delay2   clkg_delay1   VSS           VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpedge2    clkg_delay2   clkg_delay1   VDD           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnedge3    clkg_delay3   clkg_delay2   VSS           VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpedge3    clkg_delay3   clkg_delay2   VDD           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnedge4    clkg_delay4   clkg_delay3   VSS           VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpedge4    clkg_delay4   clkg_delay3   VDD           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnedge5    clkg_delay5   clkg_delay4   VSS           VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpedge5    clkg_delay5   clkg_delay4   VDD           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* set pulse, low for five inverter delays after CLKG rises
xnsetna    set_n         CLKG          setn_mid      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnsetnb    setn_mid      clkg_delay5   VSS           VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpsetna    set_n         CLKG          VDD           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpsetnb    set_n         clkg_delay5   VDD           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* NAND latch, set dominant
xncycaa    cycle         set_n         cyca_mid      VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xncycab    cyca_mid      cycle_n       VSS           VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpcycaa    cycle         set_n         VDD           VDD  sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpcycab    cycle         cycle_n       VDD           VDD  sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xncycba    cycle_n       reset_n       cycb_mid      VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xncycbb    cycb_mid      cycle         VSS           VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpcycba    cycle_n       reset_n       VDD           VDD  sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpcycbb    cycle_n       cycle         VDD           VDD  sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* reset once the pulse is done and the dummy word line is low
xnrsta     reset_n       done          rst_mid       VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnrstb     rst_mid       dummy_low     VSS           VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xprsta     reset_n       done          VDD           VDD  sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xprstb     reset_n       dummy_low     VDD           VDD  sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* ----------------------------------------------------------------------------
* Precharge control
* ----------------------------------------------------------------------------
xnpcb1     pcb_n         cycle         VSS           VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xppcb1     pcb_n         cycle         VDD           VDD  sg13_lv_pmos w=1.60u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xnpcb2     PCB           pcb_n         VSS           VSS  sg13_lv_nmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ 16 precharge gates and 20 fF of wire
xppcb2     PCB           pcb_n         VDD           VDD  sg13_lv_pmos w=4.80u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u

* ----------------------------------------------------------------------------
* Replica of the decoder path
* ----------------------------------------------------------------------------
* the set NAND and the cycle latch stand in for the flop clock to output
* predecoder NAND2
xnrep1a    access_n      cycle         rep1_mid      VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xnrep1b    rep1_mid      VDD           VSS           VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xprep1a    access_n      cycle         VDD           VDD  sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xprep1b    access_n      VDD           VDD           VDD  sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpreload1  VSS           access_n      VSS           VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ NOR2 inputs of the row drivers
xpreload2  VDD           access_n      VDD           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xprewire   access_n      VSS           cparasitic c=2f

* row-driver NOR2, high while the access runs
xnrep2a    access        access_n      VSS           VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnrep2b    access        VSS           VSS           VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xprep2a    rep2_mid      access_n      VDD           VDD  sg13_lv_pmos w=3.20u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xprep2b    access        VSS           rep2_mid      VDD  sg13_lv_pmos w=3.20u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xselload1  VSS           access        VSS           VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ NAND3 inputs, as on a select line
xselload2  VDD           access        VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Pulse latch and outputs
* ----------------------------------------------------------------------------
* done latch, set by the ramp detector, cleared when access falls
xndnaa     done          finish_n      dna_mid       VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xndnab     dna_mid       done_n        VSS           VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpdnaa     done          finish_n      VDD           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpdnab     done          done_n        VDD           VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xndnba     done_n        access        dnb_mid       VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xndnbb     dnb_mid       done          VSS           VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpdnba     done_n        access        VDD           VDD  sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpdnbb     done_n        done          VDD           VDD  sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xndnc      done_held     done_n        VSS           VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpdnc      done_held     done_n        VDD           VDD  sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* PULSE gate and driver, access last in the stack as the late input
xnpseta    pulse_n       access        pset_mid1     VSS  sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xnpsetb    pset_mid1     done_n        pset_mid2     VSS  sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xnpsetc    pset_mid2     finish_n      VSS           VSS  sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xppseta    pulse_n       access        VDD           VDD  sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xppsetb    pulse_n       done_n        VDD           VDD  sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xppsetc    pulse_n       finish_n      VDD           VDD  sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xnpdrv     PULSE         pulse_n       VSS           VSS  sg13_lv_nmos w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u  $ 16 row drivers, 20 fF of wire
xppdrv     PULSE         pulse_n       VDD           VDD  sg13_lv_pmos w=6.00u l=0.13u as=2.040p ad=2.040p ps=12.68u pd=12.68u

* LE, closed by an earlier ramp detector ahead of the PULSE fall
xnlseta    le_n          cycle         lset_mid1     VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xnlsetb    lset_mid1     done_n        lset_mid2     VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xnlsetc    lset_mid2     finish_early_n VSS           VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xplseta    le_n          cycle         VDD           VDD  sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xplsetb    le_n          done_n        VDD           VDD  sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xplsetc    le_n          finish_early_n VDD           VDD  sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xnledrv    LE            le_n          VSS           VSS  sg13_lv_nmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ 16 output latches, 20 fF of wire
xpledrv    LE            le_n          VDD           VDD  sg13_lv_pmos w=4.80u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u

* ----------------------------------------------------------------------------
* Current-starved delay
* ----------------------------------------------------------------------------
* starved charge of the ramp, only its rising edge is slow
xpramp     ramp          pulse_n       starve        VDD  sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u  $ wide, so the starving device alone sets the current

* starving devices, one per code
xpstarve0  starve        select0_n     VDD           VDD  sg13_lv_pmos w=2.11u l=1.00u as=0.717p ad=0.717p ps=4.90u pd=4.90u  $ sized alone for the ladder step
xpstarve1  starve        select1_n     VDD           VDD  sg13_lv_pmos w=1.41u l=1.00u as=0.479p ad=0.479p ps=3.50u pd=3.50u
xpstarve2  starve        select2_n     VDD           VDD  sg13_lv_pmos w=0.97u l=1.00u as=0.330p ad=0.330p ps=2.62u pd=2.62u
xpstarve3  starve        select3_n     VDD           VDD  sg13_lv_pmos w=0.69u l=1.00u as=0.235p ad=0.235p ps=2.06u pd=2.06u
xpstarve4  starve        select4_n     VDD           VDD  sg13_lv_pmos w=0.49u l=1.00u as=0.167p ad=0.167p ps=1.66u pd=1.66u
xpstarve5  starve        select5_n     VDD           VDD  sg13_lv_pmos w=0.36u l=1.00u as=0.122p ad=0.122p ps=1.40u pd=1.40u
xpstarve6  starve        select6_n     VDD           VDD  sg13_lv_pmos w=0.26u l=1.00u as=0.088p ad=0.088p ps=1.20u pd=1.20u
xpstarve7  starve        select7_n     VDD           VDD  sg13_lv_pmos w=0.19u l=1.00u as=0.065p ad=0.065p ps=1.06u pd=1.06u

* ramp reset
* The ramp is cleared only once the done latch holds, so that the latch never
* races its own set input. A weak device holds it low between accesses.
xnrampclr  ramp          done_held     VSS           VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnramphold ramp          access_n      VSS           VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ramp capacitance
xprampcap  VDD           ramp          VDD           VDD  sg13_lv_pmos w=2.00u l=1.00u as=0.680p ad=0.680p ps=4.68u pd=4.68u  $ inverted over the whole ramp

* ramp detectors, the LE one trips lower
xnfin      finish_n      ramp          VSS           VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpfin      finish_n      ramp          VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnfine     finish_early_n ramp          VSS           VSS  sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpfine     finish_early_n ramp          VDD           VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Dummy row driver
* ----------------------------------------------------------------------------
* NAND3 with PULSE, select and enable tied high
xndum1     dummy_nand    VDD           dummy_mid1    VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ as in kb_row_driver
xndum2     dummy_mid1    PULSE         dummy_mid2    VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xndum3     dummy_mid2    VDD           VSS           VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpdum1     dummy_nand    VDD           VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdum2     dummy_nand    PULSE         VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdum3     dummy_nand    VDD           VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndumwl    dummy_wl      dummy_nand    VSS           VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ word-line inverter as in kb_row_driver
xpdumwl    dummy_wl      dummy_nand    VDD           VDD  sg13_lv_pmos w=1.60u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* word-line load, 16 access gates and wire
xnwlload0  VSS           dummy_wl      VSS           VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u  $ bitcell access gate
xnwlload1  VSS           dummy_wl      VSS           VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload2  VSS           dummy_wl      VSS           VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload3  VSS           dummy_wl      VSS           VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload4  VSS           dummy_wl      VSS           VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload5  VSS           dummy_wl      VSS           VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload6  VSS           dummy_wl      VSS           VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload7  VSS           dummy_wl      VSS           VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload8  VSS           dummy_wl      VSS           VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload9  VSS           dummy_wl      VSS           VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload10 VSS           dummy_wl      VSS           VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload11 VSS           dummy_wl      VSS           VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload12 VSS           dummy_wl      VSS           VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload13 VSS           dummy_wl      VSS           VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload14 VSS           dummy_wl      VSS           VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload15 VSS           dummy_wl      VSS           VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xwlwire    dummy_wl      VSS           cparasitic c=6f

* low-trip detector, high only once the dummy word line is near VSS
xndumlow   dummy_low     dummy_wl      VSS           VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ weak PMOS puts the trip low
xpdumlow   dummy_low     dummy_wl      VDD           VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends kb_wl_pulse
