* ============================================================================
* kb_column.spice    one bit column of sixteen 8T cells
* ============================================================================

.include kb_bitcell.spice
.include kb_precharge_sense.spice
.include kb_write_driver.spice

.subckt kb_column
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7
+ RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7
+ WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ PCB LE WE D Q RBL WBL WBLB VDD VSS

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
* Row 0 is placed next to the sense and row 15, the calibration row, at the
* far end of RBL.
xcell0  WWL0  RWL0  WBL WBLB RBL VDD VSS kb_bitcell
xcell1  WWL1  RWL1  WBL WBLB RBL VDD VSS kb_bitcell
xcell2  WWL2  RWL2  WBL WBLB RBL VDD VSS kb_bitcell
xcell3  WWL3  RWL3  WBL WBLB RBL VDD VSS kb_bitcell
xcell4  WWL4  RWL4  WBL WBLB RBL VDD VSS kb_bitcell
xcell5  WWL5  RWL5  WBL WBLB RBL VDD VSS kb_bitcell
xcell6  WWL6  RWL6  WBL WBLB RBL VDD VSS kb_bitcell
xcell7  WWL7  RWL7  WBL WBLB RBL VDD VSS kb_bitcell
xcell8  WWL8  RWL8  WBL WBLB RBL VDD VSS kb_bitcell
xcell9  WWL9  RWL9  WBL WBLB RBL VDD VSS kb_bitcell
xcell10 WWL10 RWL10 WBL WBLB RBL VDD VSS kb_bitcell
xcell11 WWL11 RWL11 WBL WBLB RBL VDD VSS kb_bitcell
xcell12 WWL12 RWL12 WBL WBLB RBL VDD VSS kb_bitcell
xcell13 WWL13 RWL13 WBL WBLB RBL VDD VSS kb_bitcell
xcell14 WWL14 RWL14 WBL WBLB RBL VDD VSS kb_bitcell
xcell15 WWL15 RWL15 WBL WBLB RBL VDD VSS kb_bitcell

* ----------------------------------------------------------------------------
* Periphery
* ----------------------------------------------------------------------------
xsense  RBL PCB LE Q VDD VSS          kb_precharge_sense
xwrite  WE D WBL WBLB VDD VSS         kb_write_driver

.ends kb_column
