* ============================================================================
* kb_wl_pulse.spice    word-line pulse generator with coded width
* ============================================================================

.subckt kb_wl_pulse CLKG CODE0 CODE1 CODE2 RE PULSE PCB LE VDD VSS

* ----------------------------------------------------------------------------
* Code decoder
* ----------------------------------------------------------------------------
* The code flops in kb_control change CODE at the same edge that starts the
* pulse, so the selects must settle well before the ramp switch opens. They
* drive only the short switches of the starving devices, and the true code
* bits come straight from the flops, to keep the path at two gates.

* code inverters
xncode0      code0_n        CODE0          VSS            VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ four NAND3 inputs each
xpcode0      code0_n        CODE0          VDD            VDD  sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xncode1      code1_n        CODE1          VSS            VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpcode1      code1_n        CODE1          VDD            VDD  sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xncode2      code2_n        CODE2          VSS            VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpcode2      code2_n        CODE2          VDD            VDD  sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* one-hot selects, active low
xndec0a      select0_n      code0_n        dec0_mid1      VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u  $ three in series
xndec0b      dec0_mid1      code1_n        dec0_mid2      VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xndec0c      dec0_mid2      code2_n        VSS            VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpdec0a      select0_n      code0_n        VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xpdec0b      select0_n      code1_n        VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xpdec0c      select0_n      code2_n        VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xndec1a      select1_n      CODE0          dec1_mid1      VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xndec1b      dec1_mid1      code1_n        dec1_mid2      VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xndec1c      dec1_mid2      code2_n        VSS            VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpdec1a      select1_n      CODE0          VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xpdec1b      select1_n      code1_n        VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xpdec1c      select1_n      code2_n        VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xndec2a      select2_n      code0_n        dec2_mid1      VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xndec2b      dec2_mid1      CODE1          dec2_mid2      VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xndec2c      dec2_mid2      code2_n        VSS            VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpdec2a      select2_n      code0_n        VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xpdec2b      select2_n      CODE1          VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xpdec2c      select2_n      code2_n        VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xndec3a      select3_n      CODE0          dec3_mid1      VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xndec3b      dec3_mid1      CODE1          dec3_mid2      VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xndec3c      dec3_mid2      code2_n        VSS            VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpdec3a      select3_n      CODE0          VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xpdec3b      select3_n      CODE1          VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xpdec3c      select3_n      code2_n        VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xndec4a      select4_n      code0_n        dec4_mid1      VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xndec4b      dec4_mid1      code1_n        dec4_mid2      VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xndec4c      dec4_mid2      CODE2          VSS            VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpdec4a      select4_n      code0_n        VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xpdec4b      select4_n      code1_n        VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xpdec4c      select4_n      CODE2          VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xndec5a      select5_n      CODE0          dec5_mid1      VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xndec5b      dec5_mid1      code1_n        dec5_mid2      VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xndec5c      dec5_mid2      CODE2          VSS            VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpdec5a      select5_n      CODE0          VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xpdec5b      select5_n      code1_n        VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xpdec5c      select5_n      CODE2          VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xndec6a      select6_n      code0_n        dec6_mid1      VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xndec6b      dec6_mid1      CODE1          dec6_mid2      VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xndec6c      dec6_mid2      CODE2          VSS            VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpdec6a      select6_n      code0_n        VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xpdec6b      select6_n      CODE1          VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xpdec6c      select6_n      CODE2          VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xndec7a      select7_n      CODE0          dec7_mid1      VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xndec7b      dec7_mid1      CODE1          dec7_mid2      VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xndec7c      dec7_mid2      CODE2          VSS            VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpdec7a      select7_n      CODE0          VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xpdec7b      select7_n      CODE1          VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xpdec7c      select7_n      CODE2          VDD            VDD  sg13_lv_pmos w=0.50u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u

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
* LE opens on PULSE, not on cycle, and only while RE is high. RE changes at
* the same clock edge as CLKG, so in a write after a read it is still high when
* cycle rises. It must settle before PULSE anyway, because it gates every read
* word line. PULSE also carries done_n, which keeps LE shut after the pulse.
xnlea        le_n           PULSE          le_mid1        VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xnleb        le_mid1        RE             le_mid2        VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xnlec        le_mid2        finish_early_n VSS            VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xplea        le_n           PULSE          VDD            VDD  sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xpleb        le_n           RE             VDD            VDD  sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xplec        le_n           finish_early_n VDD            VDD  sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
xnledrv      LE             le_n           VSS            VSS  sg13_lv_nmos w=2.40u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ 16 output latches, 20 fF of wire
xpledrv      LE             le_n           VDD            VDD  sg13_lv_pmos w=4.80u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u

* ----------------------------------------------------------------------------
* Starved delay
* ----------------------------------------------------------------------------
* ramp start
* The switch opens two inverters after pulse_n falls. This gives the code
* selects, which change at the same clock edge, time to settle first.
xnstart1     start_p        pulse_n        VSS            VSS  sg13_lv_nmos w=0.40u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xpstart1     start_p        pulse_n        VDD            VDD  sg13_lv_pmos w=0.80u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnstart2     start_n        start_p        VSS            VSS  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
xpstart2     start_n        start_p        VDD            VDD  sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u

* starve node reset
* The select edges couple into the starve node just before the ramp starts,
* and only the chosen starving device would restore it. Hold it at VDD while
* the ramp is idle, so that every pulse starts from the same charge.
xpstartset   starve         start_p        VDD            VDD  sg13_lv_pmos w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u  $ restores the node within the select margin at ff, 85 C

* ramp switch
xpramp       ramp           start_n        starve         VDD  sg13_lv_pmos w=4.00u l=0.13u as=1.360p ad=1.360p ps=8.68u pd=8.68u  $ wide, so the starving device alone sets the current

* starving devices
* Every setting has its own device, all at L = 1u so that their currents track
* over the corners. Each width was set alone for its step, and none is below
* 0.35u because narrower devices drift apart from the rest over the corners.
* The gates are tied low and a short switch of the same width connects the
* chosen device, so the selects see a small load and no starving gate moves.
xpstarve0    feed0          VSS            VDD            VDD  sg13_lv_pmos w=7.60u l=1.00u as=2.584p ad=2.584p ps=15.88u pd=15.88u
xpstarve1    feed1          VSS            VDD            VDD  sg13_lv_pmos w=4.38u l=1.00u as=1.489p ad=1.489p ps=9.44u pd=9.44u
xpstarve2    feed2          VSS            VDD            VDD  sg13_lv_pmos w=2.83u l=1.00u as=0.962p ad=0.962p ps=6.34u pd=6.34u
xpstarve3    feed3          VSS            VDD            VDD  sg13_lv_pmos w=1.91u l=1.00u as=0.649p ad=0.649p ps=4.50u pd=4.50u
xpstarve4    feed4          VSS            VDD            VDD  sg13_lv_pmos w=1.32u l=1.00u as=0.449p ad=0.449p ps=3.32u pd=3.32u
xpstarve5    feed5          VSS            VDD            VDD  sg13_lv_pmos w=0.93u l=1.00u as=0.316p ad=0.316p ps=2.54u pd=2.54u
xpstarve6    feed6          VSS            VDD            VDD  sg13_lv_pmos w=0.662u l=1.00u as=0.225p ad=0.225p ps=2.00u pd=2.00u
xpstarve7    feed7          VSS            VDD            VDD  sg13_lv_pmos w=0.475u l=1.00u as=0.162p ad=0.162p ps=1.63u pd=1.63u
xpswitch0    starve         select0_n      feed0          VDD  sg13_lv_pmos w=7.60u l=0.13u as=2.584p ad=2.584p ps=15.88u pd=15.88u
xpswitch1    starve         select1_n      feed1          VDD  sg13_lv_pmos w=4.38u l=0.13u as=1.489p ad=1.489p ps=9.44u pd=9.44u
xpswitch2    starve         select2_n      feed2          VDD  sg13_lv_pmos w=2.83u l=0.13u as=0.962p ad=0.962p ps=6.34u pd=6.34u
xpswitch3    starve         select3_n      feed3          VDD  sg13_lv_pmos w=1.91u l=0.13u as=0.649p ad=0.649p ps=4.50u pd=4.50u
xpswitch4    starve         select4_n      feed4          VDD  sg13_lv_pmos w=1.32u l=0.13u as=0.449p ad=0.449p ps=3.32u pd=3.32u
xpswitch5    starve         select5_n      feed5          VDD  sg13_lv_pmos w=0.93u l=0.13u as=0.316p ad=0.316p ps=2.54u pd=2.54u
xpswitch6    starve         select6_n      feed6          VDD  sg13_lv_pmos w=0.662u l=0.13u as=0.225p ad=0.225p ps=2.00u pd=2.00u
xpswitch7    starve         select7_n      feed7          VDD  sg13_lv_pmos w=0.475u l=0.13u as=0.162p ad=0.162p ps=1.63u pd=1.63u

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

* word-line load, 16 read-access gates as drawn in kb_bitcell
* Source and drain are tied low, as in a row of cells holding 0, which is the
* heaviest case of a real read word line.
xnwlload0    VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.50u l=0.20u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xnwlload1    VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.50u l=0.20u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xnwlload2    VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.50u l=0.20u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xnwlload3    VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.50u l=0.20u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xnwlload4    VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.50u l=0.20u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xnwlload5    VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.50u l=0.20u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xnwlload6    VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.50u l=0.20u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xnwlload7    VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.50u l=0.20u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xnwlload8    VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.50u l=0.20u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xnwlload9    VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.50u l=0.20u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xnwlload10   VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.50u l=0.20u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xnwlload11   VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.50u l=0.20u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xnwlload12   VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.50u l=0.20u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xnwlload13   VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.50u l=0.20u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xnwlload14   VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.50u l=0.20u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xnwlload15   VSS            dummy_wl       VSS            VSS  sg13_lv_nmos w=0.50u l=0.20u as=0.170p ad=0.170p ps=1.68u pd=1.68u
xwlwire      dummy_wl       VSS            cparasitic c=6f

* low-trip detector
xndummylow   dummy_low      dummy_wl       VSS            VSS  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ narrow PMOS puts the trip low
xpdummylow   dummy_low      dummy_wl       VDD            VDD  sg13_lv_pmos w=0.30u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends kb_wl_pulse
