kloramp adc_startup: first conversion after the supplies ramp up
* ---------------------------------------------------------------------------
* adc_startup.sp
* Power-up and first mid-scale conversion
* ---------------------------------------------------------------------------

.include spice/kloramp.spice
.include benches/harness.inc

.param vreset = 1.2

* ---------------------------------------------------------------------------
* Supplies, bias and start
* ---------------------------------------------------------------------------

* vdd rises first, vddl follows one microsecond later
vvdd    vdd_s  0 pwl(0 0 2u {vdd})
rvdd    vdd_s  vdd 0.5
vvddl   vddl_s 0 pwl(0 0 1u 0 3u {vddl})
rvddl   vddl_s vddl 0.5
ibias   vdd ibias 10u

* reset released at 4u
vrst    rst_s 0 pwl(0 0 4u 0 4.2u {vddl})
rrst    rst_s rst_n 1k

* start pulses, each sampled by the clock edge after it rises
vstart  start_s 0 pwl(0 0 8995n 0 8995.2n {vddl} 9005n {vddl} 9005.2n 0)
rstart  start_s start 1k
vmode   mode_s 0 pwl(0 0)
rmode   mode_s test_mode 1k

* ---------------------------------------------------------------------------
* The IP on the 10 pF bus
* ---------------------------------------------------------------------------

xadc    vdd vddl 0 ibias col_in0 test_bus0 ramp test_out int_rst az sel_col
+       sel_tst test_en comp_out0 kloramp
cbus    ramp     0 10p
ctest   test_out 0 2p

* ---------------------------------------------------------------------------
* Columns
* ---------------------------------------------------------------------------

* column 0: 0.5 V above reset, test bus 0.9 V below reset, both rising with vdd
vpix0   pix0 0 pwl(0 0 2u {vreset} 13600n {vreset} 13650n {vreset+0.5} 26800n {vreset+0.5} 26850n {vreset})
xsrc0   pix0 tbi0 col_in0 test_bus0 0 pixel_source
vtb0    tb0 0 pwl(0 0 2u {vreset-0.9})
vitb0   tb0 tbi0 0
xcb0    comp_b0 comp_out0 vddl 0 sg13g2_buf_1


* ---------------------------------------------------------------------------
* Control logic in co-simulation
* ---------------------------------------------------------------------------

abr_in  [clk rst_n start test_mode comp_b0]
+       [d_clk d_rst_n d_start d_test_mode d_comp_b0] bridge_in
acos    [d_clk d_rst_n d_start d_test_mode d_comp_b0]
+       [d_int_rst d_az d_sel_col d_sel_tst d_test_en d_code_valid d_c0_9
+ d_c0_8 d_c0_7 d_c0_6 d_c0_5 d_c0_4 d_c0_3 d_c0_2 d_c0_1 d_c0_0] row1
abr_out [d_int_rst d_az d_sel_col d_sel_tst d_test_en d_code_valid d_c0_9
+ d_c0_8 d_c0_7 d_c0_6 d_c0_5 d_c0_4 d_c0_3 d_c0_2 d_c0_1 d_c0_0]
+       [l_int_rst l_az l_sel_col l_sel_tst l_test_en code_valid c0_9 c0_8
+ c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0] bridge_out
.model row1 d_cosim(simulation="$ROOT/build/cosim/kloramp_row1.so" delay=10p)

* logic outputs into the analog side through kit buffers
xlb_int_rst  int_rst  l_int_rst  vddl 0 sg13g2_buf_1
xlb_az       az       l_az       vddl 0 sg13g2_buf_1
xlb_sel_col  sel_col  l_sel_col  vddl 0 sg13g2_buf_1
xlb_sel_tst  sel_tst  l_sel_tst  vddl 0 sg13g2_buf_1
xlb_test_en  test_en  l_test_en  vddl 0 sg13g2_buf_1

* codes as 1 V per LSB
xcode0  c0_9 c0_8 c0_7 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 code0 0 code_reader

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save int_rst code_valid comp_out0 code0 vitb0#branch ramp vdd xadc.az_h
tran 1n 27.6u 0 2n
wrdata adc.dat v(int_rst) v(code_valid) v(comp_out0) v(code0) i(vitb0) v(ramp) v(vdd) v(xadc.az_h)
rusage totiter traniter time
.endc

.end
