kloramp adc_inl: five columns on one ramp, one conversion
* ---------------------------------------------------------------------------
* adc_inl.sp
* Linearity of five columns converting in one pass
* ---------------------------------------------------------------------------

.include spice/kloramp.spice
.include benches/harness.inc

.param vreset = 1.2

* supply ripple, off in sign-off (make supply-ripple sets it)
.param ripple       = 0
.param ripple_phase = 0

* ---------------------------------------------------------------------------
* Supplies, bias and start
* ---------------------------------------------------------------------------

vvdd    vdd_s  0 sin({vdd} {ripple} 1meg 0 0 {ripple_phase})
rvdd    vdd_s  vdd 0.5
vvddl   vddl_s 0 {vddl}
rvddl   vddl_s vddl 0.5
ibias   vdd ibias 10u

* reset released at 200n
vrst    rst_s 0 pwl(0 0 200n 0 200.2n {vddl})
rrst    rst_s rst_n 1k

* start pulses, each sampled by the clock edge after it rises
vstart  start_s 0 pwl(0 0 995n 0 995.2n {vddl} 1005n {vddl} 1005.2n 0)
rstart  start_s start 1k
vmode   mode_s 0 pwl(0 0)
rmode   mode_s test_mode 1k

* ---------------------------------------------------------------------------
* Shared core on the 10 pF bus
* ---------------------------------------------------------------------------

xcore   vdd vddl 0 ibias ramp test_out int_rst az sel_col sel_tst test_en
+       az_h sel_col_h sel_col_b sel_tst_h sel_tst_b vb_col kloramp_core
cbus    ramp     0 10p
ctest   test_out 0 2p

* ---------------------------------------------------------------------------
* Columns
* ---------------------------------------------------------------------------

* column 0: 0.04 V above reset
vpix0   pix0 0 pwl(0 {vreset} 5600n {vreset} 5650n {vreset+0.04} 18800n {vreset+0.04} 18850n {vreset})
vtb0    tb0 0 pwl(0 {vreset})
xpc0    vdd vddl 0 pix0 tb0 ramp az_h sel_col_h sel_col_b
+       sel_tst_h sel_tst_b vb_col comp_out0 comp_b0 pixel_column

* column 1: 0.25 V above reset
vpix1   pix1 0 pwl(0 {vreset} 5600n {vreset} 5650n {vreset+0.25} 18800n {vreset+0.25} 18850n {vreset})
vtb1    tb1 0 pwl(0 {vreset})
xpc1    vdd vddl 0 pix1 tb1 ramp az_h sel_col_h sel_col_b
+       sel_tst_h sel_tst_b vb_col comp_out1 comp_b1 pixel_column

* column 2: 0.46 V above reset
vpix2   pix2 0 pwl(0 {vreset} 5600n {vreset} 5650n {vreset+0.46} 18800n {vreset+0.46} 18850n {vreset})
vtb2    tb2 0 pwl(0 {vreset})
xpc2    vdd vddl 0 pix2 tb2 ramp az_h sel_col_h sel_col_b
+       sel_tst_h sel_tst_b vb_col comp_out2 comp_b2 pixel_column

* column 3: 0.67 V above reset
vpix3   pix3 0 pwl(0 {vreset} 5600n {vreset} 5650n {vreset+0.67} 18800n {vreset+0.67} 18850n {vreset})
vtb3    tb3 0 pwl(0 {vreset})
xpc3    vdd vddl 0 pix3 tb3 ramp az_h sel_col_h sel_col_b
+       sel_tst_h sel_tst_b vb_col comp_out3 comp_b3 pixel_column

* column 4: 0.88 V above reset
vpix4   pix4 0 pwl(0 {vreset} 5600n {vreset} 5650n {vreset+0.88} 18800n {vreset+0.88} 18850n {vreset})
vtb4    tb4 0 pwl(0 {vreset})
xpc4    vdd vddl 0 pix4 tb4 ramp az_h sel_col_h sel_col_b
+       sel_tst_h sel_tst_b vb_col comp_out4 comp_b4 pixel_column


* ---------------------------------------------------------------------------
* Control logic in co-simulation
* ---------------------------------------------------------------------------

abr_in  [clk rst_n start test_mode comp_b4 comp_b3 comp_b2 comp_b1 comp_b0]
+       [d_clk d_rst_n d_start d_test_mode d_comp_b4 d_comp_b3 d_comp_b2
+ d_comp_b1 d_comp_b0] bridge_in
acos    [d_clk d_rst_n d_start d_test_mode d_comp_b4 d_comp_b3 d_comp_b2
+ d_comp_b1 d_comp_b0]
+       [d_int_rst d_az d_sel_col d_sel_tst d_test_en d_code_valid d_c4_9
+ d_c4_8 d_c4_7 d_c4_6 d_c4_5 d_c4_4 d_c4_3 d_c4_2 d_c4_1 d_c4_0 d_c3_9 d_c3_8
+ d_c3_7 d_c3_6 d_c3_5 d_c3_4 d_c3_3 d_c3_2 d_c3_1 d_c3_0 d_c2_9 d_c2_8 d_c2_7
+ d_c2_6 d_c2_5 d_c2_4 d_c2_3 d_c2_2 d_c2_1 d_c2_0 d_c1_9 d_c1_8 d_c1_7 d_c1_6
+ d_c1_5 d_c1_4 d_c1_3 d_c1_2 d_c1_1 d_c1_0 d_c0_9 d_c0_8 d_c0_7 d_c0_6 d_c0_5
+ d_c0_4 d_c0_3 d_c0_2 d_c0_1 d_c0_0] row5
abr_out [d_int_rst d_az d_sel_col d_sel_tst d_test_en d_code_valid d_c4_9
+ d_c4_8 d_c4_7 d_c4_6 d_c4_5 d_c4_4 d_c4_3 d_c4_2 d_c4_1 d_c4_0 d_c3_9 d_c3_8
+ d_c3_7 d_c3_6 d_c3_5 d_c3_4 d_c3_3 d_c3_2 d_c3_1 d_c3_0 d_c2_9 d_c2_8 d_c2_7
+ d_c2_6 d_c2_5 d_c2_4 d_c2_3 d_c2_2 d_c2_1 d_c2_0 d_c1_9 d_c1_8 d_c1_7 d_c1_6
+ d_c1_5 d_c1_4 d_c1_3 d_c1_2 d_c1_1 d_c1_0 d_c0_9 d_c0_8 d_c0_7 d_c0_6 d_c0_5
+ d_c0_4 d_c0_3 d_c0_2 d_c0_1 d_c0_0]
+       [l_int_rst l_az l_sel_col l_sel_tst l_test_en code_valid c4_9 c4_8
+ c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0 c3_9 c3_8 c3_7 c3_6 c3_5 c3_4 c3_3
+ c3_2 c3_1 c3_0 c2_9 c2_8 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 c1_9 c1_8
+ c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 c0_9 c0_8 c0_7 c0_6 c0_5 c0_4 c0_3
+ c0_2 c0_1 c0_0] bridge_out
.model row5 d_cosim(simulation="$ROOT/build/cosim/kloramp_row5.so" delay=10p)

* logic outputs into the analog side through kit buffers
xlb_int_rst  int_rst  l_int_rst  vddl 0 sg13g2_buf_1
xlb_az       az       l_az       vddl 0 sg13g2_buf_1
xlb_sel_col  sel_col  l_sel_col  vddl 0 sg13g2_buf_1
xlb_sel_tst  sel_tst  l_sel_tst  vddl 0 sg13g2_buf_1
xlb_test_en  test_en  l_test_en  vddl 0 sg13g2_buf_1

* codes as 1 V per LSB
xcode0  c0_9 c0_8 c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 code0 0 code_reader
xcode1  c1_9 c1_8 c1_7 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 code1 0 code_reader
xcode2  c2_9 c2_8 c2_7 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 code2 0 code_reader
xcode3  c3_9 c3_8 c3_7 c3_6 c3_5 c3_4 c3_3 c3_2 c3_1 c3_0 code3 0 code_reader
xcode4  c4_9 c4_8 c4_7 c4_6 c4_5 c4_4 c4_3 c4_2 c4_1 c4_0 code4 0 code_reader

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

* Trip times are read to a hundredth of a count, so the run integrates as the
* model's block decks do. The default tolerance moved the codes after CDS by
* up to 0.045 LSB against this setting.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save int_rst code_valid comp_out0 comp_out1 comp_out2 comp_out3 comp_out4 code0 code1 code2 code3 code4
tran 1n 19.4u 0 2n
wrdata adc.dat v(int_rst) v(code_valid) v(comp_out0) v(comp_out1) v(comp_out2) v(comp_out3) v(comp_out4) v(code0) v(code1) v(code2) v(code3) v(code4)
rusage totiter traniter time
.endc

.end
