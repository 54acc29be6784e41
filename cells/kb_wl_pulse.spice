* ============================================================================
* kb_wl_pulse.spice    word-line pulse generator with coded width
* ============================================================================

.subckt kb_wl_pulse CLKG CODE0 CODE1 CODE2 PULSE PCB LE VDD VSS

* ----------------------------------------------------------------------------
* Code decoder
* ----------------------------------------------------------------------------
* code inverters
xncode0      code0_n        CODE0          VSS            VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, minimum drive
xpcode0      code0_n        CODE0          VDD            VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xncode1      code1_n        CODE1          VSS            VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpcode1      code1_n        CODE1          VDD            VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xncode2      code2_n        CODE2          VSS            VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpcode2      code2_n        CODE2          VDD            VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* one-hot selects, active low
xndec0a      select0_n      code0_n        dec0_mid1      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static, minimum drive
xndec0b      dec0_mid1      code1_n        dec0_mid2      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec0c      dec0_mid2      code2_n        VSS            VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec0a      select0_n      code0_n        VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec0b      select0_n      code1_n        VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec0c      select0_n      code2_n        VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec1a      select1_n      CODE0          dec1_mid1      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec1b      dec1_mid1      code1_n        dec1_mid2      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec1c      dec1_mid2      code2_n        VSS            VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec1a      select1_n      CODE0          VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec1b      select1_n      code1_n        VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec1c      select1_n      code2_n        VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec2a      select2_n      code0_n        dec2_mid1      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec2b      dec2_mid1      CODE1          dec2_mid2      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec2c      dec2_mid2      code2_n        VSS            VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec2a      select2_n      code0_n        VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec2b      select2_n      CODE1          VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec2c      select2_n      code2_n        VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec3a      select3_n      CODE0          dec3_mid1      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec3b      dec3_mid1      CODE1          dec3_mid2      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec3c      dec3_mid2      code2_n        VSS            VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec3a      select3_n      CODE0          VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec3b      select3_n      CODE1          VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec3c      select3_n      code2_n        VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec4a      select4_n      code0_n        dec4_mid1      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec4b      dec4_mid1      code1_n        dec4_mid2      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec4c      dec4_mid2      CODE2          VSS            VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec4a      select4_n      code0_n        VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec4b      select4_n      code1_n        VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec4c      select4_n      CODE2          VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec5a      select5_n      CODE0          dec5_mid1      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec5b      dec5_mid1      code1_n        dec5_mid2      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec5c      dec5_mid2      CODE2          VSS            VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec5a      select5_n      CODE0          VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec5b      select5_n      code1_n        VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec5c      select5_n      CODE2          VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec6a      select6_n      code0_n        dec6_mid1      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec6b      dec6_mid1      CODE1          dec6_mid2      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec6c      dec6_mid2      CODE2          VSS            VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec6a      select6_n      code0_n        VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec6b      select6_n      CODE1          VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec6c      select6_n      CODE2          VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec7a      select7_n      CODE0          dec7_mid1      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec7b      dec7_mid1      CODE1          dec7_mid2      VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndec7c      dec7_mid2      CODE2          VSS            VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec7a      select7_n      CODE0          VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec7b      select7_n      CODE1          VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdec7c      select7_n      CODE2          VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Cycle latch
* ----------------------------------------------------------------------------
* The latch is set by the CLKG edge alone, so the pulse never depends on how
* long CLKG stays high.

* delayed inverse of CLKG
xnedge1      clkg_delay1    CLKG           VSS            VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ five stages set the set-pulse width
xpedge1      clkg_delay1    CLKG           VDD            VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnedge2      clkg_delay2    clkg_delay1    VSS            VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpedge2      clkg_delay2    clkg_delay1    VDD            VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnedge3      clkg_delay3    clkg_delay2    VSS            VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpedge3      clkg_delay3    clkg_delay2    VDD            VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnedge4      clkg_delay4    clkg_delay3    VSS            VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpedge4      clkg_delay4    clkg_delay3    VDD            VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnedge5      clkg_delay5    clkg_delay4    VSS            VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpedge5      clkg_delay5    clkg_delay4    VDD            VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* set pulse
xnseta       set_n          CLKG           set_mid        VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnsetb       set_mid        clkg_delay5    VSS            VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpseta       set_n          CLKG           VDD            VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpsetb       set_n          clkg_delay5    VDD            VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* NAND latch
xncycaa      cycle          set_n          cyca_mid       VSS  sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ drives PCB, the replica and LE
xncycab      cyca_mid       cycle_n        VSS            VSS  sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpcycaa      cycle          set_n          VDD            VDD  sg13_lv_pmos w=1.60u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xpcycab      cycle          cycle_n        VDD            VDD  sg13_lv_pmos w=1.60u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xncycba      cycle_n        reset_n        cycb_mid       VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xncycbb      cycb_mid       cycle          VSS            VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpcycba      cycle_n        reset_n        VDD            VDD  sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpcycbb      cycle_n        cycle          VDD            VDD  sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* reset after the dummy word line is low
xnreseta     reset_n        done           reset_mid      VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnresetb     reset_mid      dummy_low      VSS            VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpreseta     reset_n        done           VDD            VDD  sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpresetb     reset_n        dummy_low      VDD            VDD  sg13_lv_pmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u

* ----------------------------------------------------------------------------
* Precharge driver
* ----------------------------------------------------------------------------
xnpcb1       pcb_n          cycle          VSS            VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xppcb1       pcb_n          cycle          VDD            VDD  sg13_lv_pmos w=1.60u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u
xnpcb2       PCB            pcb_n          VSS            VSS  sg13_lv_nmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ 16 precharge gates, 20 fF of wire
xppcb2       PCB            pcb_n          VDD            VDD  sg13_lv_pmos w=4.80u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u

* ----------------------------------------------------------------------------
* Decoder replica
* ----------------------------------------------------------------------------
* The set gate and the cycle latch stand in for the clock to output of the
* address flop, so the replica adds only the predecoder and the select NOR.

* predecoder NAND2
xnprea       access_n       cycle          pre_mid        VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xnpreb       pre_mid        VDD            VSS            VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpprea       access_n       cycle          VDD            VDD  sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xppreb       access_n       VDD            VDD            VDD  sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xnpreload    VSS            access_n       VSS            VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ share of the row-driver NOR2 inputs
xppreload    VDD            access_n       VDD            VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xprewire     access_n       VSS            cparasitic c=2f

* select NOR2
xnsela       access         access_n       VSS            VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ PMOS stack sized for a fast rise
xnselb       access         VSS            VSS            VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpsela       sel_mid        access_n       VDD            VDD  sg13_lv_pmos w=3.20u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xpselb       access         VSS            sel_mid        VDD  sg13_lv_pmos w=3.20u l=0.13u as=1.088p ad=1.088p ps=7.08u pd=7.08u
xnselload    VSS            access         VSS            VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ share of the NAND3 select inputs
xpselload    VDD            access         VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Pulse control
* ----------------------------------------------------------------------------
* done latch
xndoneaa     done           finish_n       donea_mid      VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xndoneab     donea_mid      done_n         VSS            VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpdoneaa     done           finish_n       VDD            VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpdoneab     done           done_n         VDD            VDD  sg13_lv_pmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xndoneba     done_n         access         doneb_mid      VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ fans out to both output gates
xndonebb     doneb_mid      done           VSS            VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpdoneba     done_n         access         VDD            VDD  sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpdonebb     done_n         done           VDD            VDD  sg13_lv_pmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xndonec      done_held      done_n         VSS            VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpdonec      done_held      done_n         VDD            VDD  sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* PULSE gate and driver
xnpulsea     pulse_n        access         pulse_mid1     VSS  sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u  $ access is the late input, next to the output
xnpulseb     pulse_mid1     done_n         pulse_mid2     VSS  sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xnpulsec     pulse_mid2     finish_n       VSS            VSS  sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xppulsea     pulse_n        access         VDD            VDD  sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xppulseb     pulse_n        done_n         VDD            VDD  sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xppulsec     pulse_n        finish_n       VDD            VDD  sg13_lv_pmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
xnpulsedrv   PULSE          pulse_n        VSS            VSS  sg13_lv_nmos w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u  $ 16 row drivers, 20 fF of wire
xppulsedrv   PULSE          pulse_n        VDD            VDD  sg13_lv_pmos w=6.00u l=0.13u as=2.040p ad=2.040p ps=12.68u pd=12.68u

* LE gate and driver
xnlea        le_n           cycle          le_mid1        VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xnleb        le_mid1        done_n         le_mid2        VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xnlec        le_mid2        finish_early_n VSS            VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xplea        le_n           cycle          VDD            VDD  sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xpleb        le_n           done_n         VDD            VDD  sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xplec        le_n           finish_early_n VDD            VDD  sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xnledrv      LE             le_n           VSS            VSS  sg13_lv_nmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ 16 output latches, 20 fF of wire
xpledrv      LE             le_n           VDD            VDD  sg13_lv_pmos w=4.80u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u

* ----------------------------------------------------------------------------
* Starved delay
* ----------------------------------------------------------------------------
* ramp switch
xpramp       ramp           pulse_n        starve         VDD  sg13_lv_pmos w=4.00u l=0.13u as=1.360p ad=1.360p ps=8.68u pd=8.68u  $ wide, so the starving device alone sets the current

* starving devices
* Every setting has its own device, all at L = 1u so that their currents track
* over the corners. Each width was set alone for its step, and none is below
* 0.35u because narrower devices drift apart from the rest over the corners.
xpstarve0    starve         select0_n      VDD            VDD  sg13_lv_pmos w=3.53u l=1.00u as=1.200p ad=1.200p ps=7.74u pd=7.74u
xpstarve1    starve         select1_n      VDD            VDD  sg13_lv_pmos w=2.43u l=1.00u as=0.826p ad=0.826p ps=5.54u pd=5.54u
xpstarve2    starve         select2_n      VDD            VDD  sg13_lv_pmos w=1.75u l=1.00u as=0.595p ad=0.595p ps=4.18u pd=4.18u
xpstarve3    starve         select3_n      VDD            VDD  sg13_lv_pmos w=1.27u l=1.00u as=0.432p ad=0.432p ps=3.22u pd=3.22u
xpstarve4    starve         select4_n      VDD            VDD  sg13_lv_pmos w=0.92u l=1.00u as=0.313p ad=0.313p ps=2.52u pd=2.52u
xpstarve5    starve         select5_n      VDD            VDD  sg13_lv_pmos w=0.66u l=1.00u as=0.224p ad=0.224p ps=2.00u pd=2.00u
xpstarve6    starve         select6_n      VDD            VDD  sg13_lv_pmos w=0.48u l=1.00u as=0.163p ad=0.163p ps=1.64u pd=1.64u
xpstarve7    starve         select7_n      VDD            VDD  sg13_lv_pmos w=0.35u l=1.00u as=0.119p ad=0.119p ps=1.38u pd=1.38u

* ramp reset
* The ramp is cleared only once the done latch holds, so that the latch never
* races its own set input. A weak device holds it low between accesses.
xnrampclear  ramp           done_held      VSS            VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnramphold   ramp           access_n       VSS            VSS  sg13_lv_nmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ramp capacitance
xprampcap    VDD            ramp           VDD            VDD  sg13_lv_pmos w=4.00u l=1.00u as=1.360p ad=1.360p ps=8.68u pd=8.68u  $ inverted over the whole ramp

* ramp detectors
xnfinish     finish_n       ramp           VSS            VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpfinish     finish_n       ramp           VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnearly      finish_early_n ramp           VSS            VSS  sg13_lv_nmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ trips lower, so LE falls ahead of PULSE
xpearly      finish_early_n ramp           VDD            VDD  sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ----------------------------------------------------------------------------
* Dummy row driver
* ----------------------------------------------------------------------------
* NAND3 and word-line inverter, sized as in kb_row_driver
xndummy1     dummy_nand     VDD            dummy_mid1     VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xndummy2     dummy_mid1     PULSE          dummy_mid2     VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xndummy3     dummy_mid2     VDD            VSS            VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpdummy1     dummy_nand     VDD            VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdummy2     dummy_nand     PULSE          VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdummy3     dummy_nand     VDD            VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndummywl    dummy_wl       dummy_nand     VSS            VSS  sg13_lv_nmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xpdummywl    dummy_wl       dummy_nand     VDD            VDD  sg13_lv_pmos w=1.60u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u

* word-line load, 16 access gates
xnwlload0    VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload1    VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload2    VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload3    VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload4    VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload5    VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload6    VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload7    VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload8    VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload9    VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload10   VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload11   VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload12   VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload13   VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload14   VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xnwlload15   VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xwlwire      dummy_wl       VSS            cparasitic c=6f

* low-trip detector
xndummylow   dummy_low      dummy_wl       VSS            VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ narrow PMOS puts the trip low
xpdummylow   dummy_low      dummy_wl       VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends kb_wl_pulse
