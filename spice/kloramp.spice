* ---------------------------------------------------------------------------
* kloramp.spice
* ADC top level: shared core and one column
* ---------------------------------------------------------------------------

.include ramp_gen.spice
.include column.spice

* ---------------------------------------------------------------------------
* Row line
* ---------------------------------------------------------------------------

* Estimate of one control line across 128 columns as a pi section, whose
* far end sees the Elmore delay of the distributed line. A select line or
* vb_col carries 8 fF a column (switch gates and wire) and 8.6 mm of row
* wire, about 2 pF and 1.5 kOhm in all. az_h carries 13 fF a column, the
* drawn comparator's six switch gates and 9.3 fF of its own wiring.
.subckt row_line near far vss cline=2p
cnear   near vss {cline/2}
rwire   near far 1.5k
cfar    far  vss {cline/2}
.ends row_line

* ---------------------------------------------------------------------------
* Shared core: ramp, level shifters and test output
* ---------------------------------------------------------------------------

.subckt kloramp_core vdd vddl vss ibias ramp test_out int_rst az sel_col sel_tst
+ test_en az_h sel_col_h sel_col_b sel_tst_h sel_tst_b vb_col

xramp     vdd vss ibias int_rst_h ramp vb_src ramp_gen

xup_rst   vdd vddl vss int_rst int_rst_h  int_rst_b  upshift
xup_az    vdd vddl vss az      az_src     az_b       upshift
xup_col   vdd vddl vss sel_col sel_colh_src sel_colb_src upshift
xup_tst   vdd vddl vss sel_tst sel_tsth_src sel_tstb_src upshift
xup_ten   vdd vddl vss test_en test_en_h  test_en_b  upshift

xsw_out   ramp test_out test_en_h test_en_b vdd vss test_switch

* row lines to the far column, the IP's column on their far end
xrow_az    az_src       az_h      vss row_line cline=2.7p
xrow_colh  sel_colh_src sel_col_h vss row_line
xrow_colb  sel_colb_src sel_col_b vss row_line
xrow_tsth  sel_tsth_src sel_tst_h vss row_line
xrow_tstb  sel_tstb_src sel_tst_b vss row_line
xrow_vbcol vb_src       vb_col    vss row_line

* estimated wire load, int_rst_h stays inside the ramp generator
cw_rst    int_rst_h vss 50f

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
