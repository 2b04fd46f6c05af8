kloramp model_block: ramp generator and four comparators on the bus
* ---------------------------------------------------------------------------
* model_block.sp
* Ramp and comparator trips for the model's fit
* ---------------------------------------------------------------------------

* The logic is replaced by sources on the conversion schedule, so the run
* has no clock. Edges fall on the 10 ns grid that the logic would use.
.param count  = 10n
.param t0     = 500n
.param tpre   = {t0 + 32 * count}
.param tret0  = {tpre + 128 * count}
.param tpramp = {tret0 + 40 * count}
.param tret1  = {tpramp + 256 * count}
.param tdramp = {tret1 + 40 * count}
.param tret2  = {tdramp + 1280 * count}
.param taz    = {tret0 - 2 * count}
.param tstep  = {tret1 + 4 * count}
.param tstop  = {tret2 + 2 * count}
.param tedge  = 0.2n
.param vreset = 1.2

* Column steps, set by the model's benches from the corner's full scale.
* The last column is held out of the delay fit.
.param step0  = 0.2001
.param step1  = 0.5502
.param step2  = 0.9604
.param step3  = 0.7603

.include spice/kloramp.spice
.include benches/harness.inc

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vvdd    vdd_s  0 {vdd}
rvdd    vdd_s  vdd 0.5
vvddl   vddl_s 0 {vddl}
rvddl   vddl_s vddl 0.5
ibias   vdd ibias 10u

* ---------------------------------------------------------------------------
* Control lines through kit buffers
* ---------------------------------------------------------------------------
vrst    rst_s 0 pwl(0 {vddl} {tpre} {vddl} {tpre + tedge} 0
+                   {tret0} 0 {tret0 + tedge} {vddl} {tpramp} {vddl} {tpramp + tedge} 0
+                   {tret1} 0 {tret1 + tedge} {vddl} {tdramp} {vddl} {tdramp + tedge} 0
+                   {tret2} 0 {tret2 + tedge} {vddl})
rrst    rst_s l_int_rst 100
* az falls two counts before int_rst rises at the end of PRE
vaz     az_s 0 pwl(0 0 {t0} 0 {t0 + tedge} {vddl} {taz} {vddl} {taz + tedge} 0)
raz     az_s l_az 100
vcolsel colsel_s 0 {vddl}
rcolsel colsel_s l_sel_col 100
vlow    low_s 0 0
rtstsel low_s l_sel_tst 100
rtesten low_s l_test_en 100

xlb_int_rst  int_rst  l_int_rst  vddl 0 sg13g2_buf_1
xlb_az       az       l_az       vddl 0 sg13g2_buf_1
xlb_sel_col  sel_col  l_sel_col  vddl 0 sg13g2_buf_1
xlb_sel_tst  sel_tst  l_sel_tst  vddl 0 sg13g2_buf_1
xlb_test_en  test_en  l_test_en  vddl 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* Shared core on the 10 pF bus
* ---------------------------------------------------------------------------
xcore   vdd vddl 0 ibias ramp test_out int_rst az sel_col sel_tst test_en
+       az_h sel_col_h sel_col_b sel_tst_h sel_tst_b vb_col kloramp_core
cbus    ramp     0 10p
ctest   test_out 0 2p

* ---------------------------------------------------------------------------
* Columns at four steps above the reset level
* ---------------------------------------------------------------------------
vpix0   pix0 0 pwl(0 {vreset} {tstep} {vreset} {tstep + 50n} {vreset + step0})
vtb0    test_bus0 0 {vreset}
xpc0    vdd vddl 0 pix0 test_bus0 ramp az_h sel_col_h sel_col_b
+       sel_tst_h sel_tst_b vb_col comp_out0 comp_b0 pixel_column

vpix1   pix1 0 pwl(0 {vreset} {tstep} {vreset} {tstep + 50n} {vreset + step1})
vtb1    test_bus1 0 {vreset}
xpc1    vdd vddl 0 pix1 test_bus1 ramp az_h sel_col_h sel_col_b
+       sel_tst_h sel_tst_b vb_col comp_out1 comp_b1 pixel_column

vpix2   pix2 0 pwl(0 {vreset} {tstep} {vreset} {tstep + 50n} {vreset + step2})
vtb2    test_bus2 0 {vreset}
xpc2    vdd vddl 0 pix2 test_bus2 ramp az_h sel_col_h sel_col_b
+       sel_tst_h sel_tst_b vb_col comp_out2 comp_b2 pixel_column

vpix3   pix3 0 pwl(0 {vreset} {tstep} {vreset} {tstep + 50n} {vreset + step3})
vtb3    test_bus3 0 {vreset}
xpc3    vdd vddl 0 pix3 test_bus3 ramp az_h sel_col_h sel_col_b
+       sel_tst_h sel_tst_b vb_col comp_out3 comp_b3 pixel_column

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save int_rst az ramp xcore.xramp.ramp_int pix0 pix1 pix2 pix3 comp_out0 comp_out1 comp_out2 comp_out3 vddl
tran 1n 18.28u 0 2n
wrdata model_block.dat v(int_rst) v(az) v(ramp) v(xcore.xramp.ramp_int) v(pix0) v(pix1) v(pix2) v(pix3)
+ v(comp_out0) v(comp_out1) v(comp_out2) v(comp_out3) v(vddl)
.endc

.end
