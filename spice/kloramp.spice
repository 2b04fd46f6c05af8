* ---------------------------------------------------------------------------
* kloramp.spice
* ADC top level: shared core and one column
* ---------------------------------------------------------------------------

.include ramp_gen.spice
.include column.spice

* ---------------------------------------------------------------------------
* Shared core: ramp, level shifters and test output
* ---------------------------------------------------------------------------

.subckt kloramp_core vdd vddl vss ibias ramp test_out int_rst az sel_col sel_tst
+ test_en az_h sel_col_h sel_col_b sel_tst_h sel_tst_b vb_col

xramp     vdd vss ibias int_rst_h ramp vb_col ramp_gen

xup_rst   vdd vddl vss int_rst int_rst_h int_rst_b  upshift
xup_az    vdd vddl vss az      az_h      az_b       upshift
xup_col   vdd vddl vss sel_col sel_col_h sel_col_b  upshift
xup_tst   vdd vddl vss sel_tst sel_tst_h sel_tst_b  upshift
xup_ten   vdd vddl vss test_en test_en_h test_en_b  upshift

xsw_out   ramp test_out test_en_h test_en_b vdd vss test_switch

* estimated wire loads, control lines run along the row
cw_rst    int_rst_h vss 50f
cw_az     az_h      vss 200f
cw_colh   sel_col_h vss 200f
cw_colb   sel_col_b vss 200f
cw_tsth   sel_tst_h vss 200f
cw_tstb   sel_tst_b vss 200f
cw_vbcol  vb_col    vss 200f

.ends kloramp_core

* ---------------------------------------------------------------------------
* IP: core with its one column
* ---------------------------------------------------------------------------

.subckt kloramp vdd vddl vss ibias col_in test_bus ramp test_out int_rst az
+ sel_col sel_tst test_en comp_out

xcore  vdd vddl vss ibias ramp test_out int_rst az sel_col sel_tst test_en
+ az_h sel_col_h sel_col_b sel_tst_h sel_tst_b vb_col kloramp_core
xcol   vdd vddl vss col_in test_bus ramp az_h sel_col_h sel_col_b sel_tst_h
+ sel_tst_b vb_col comp_out column

.ends kloramp
