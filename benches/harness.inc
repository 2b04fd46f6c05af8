* ---------------------------------------------------------------------------
* harness.inc
* Clock, bridges, pixel columns and code readers of the benches
* ---------------------------------------------------------------------------

* 100 MHz clock
* A sine source has no breakpoints, so the clock does not set the analog
* time step. Every run caps the step at 2 ns to keep each edge at the bridge.
vclk    clk_s 0 sin({vddl/2} {vddl/2} 100meg)
rclk    clk_s clk 50

* DC path for floating nodes
* The open auto-zero switches and the open multiplexer leave the column's
* gates with no DC path at the first operating point, so every node gets
* 10 Tohm to ground. 100 Tohm left that operating point unsolved at ff_hot
* and slow at ss_hot. Both gates leak through it alike, so g1 - g2 decays with a
* time constant of about 2 s and moves by at most 6 uV over a 10-bit
* conversion.
.option rshunt=1e13

* Bridges
.model bridge_in  adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high={vddl} t_rise=0.2n t_fall=0.2n)

* ---------------------------------------------------------------------------
* Pixel column
* ---------------------------------------------------------------------------

* pixel source through 2 kOhm onto 1 pF of column wire, test bus through 1 kOhm
.subckt pixel_source pix tb col_in test_bus vss
rpix    pix col_in   2k
ccol    col_in vss   1p
rtb     tb  test_bus 1k
.ends pixel_source

* one column of the row, its comparator output into a kit buffer
.subckt pixel_column vdd vddl vss pix tb ramp az_h sel_col_h sel_col_b
+ sel_tst_h sel_tst_b vb comp_out comp_b
xsrc    pix tb col_in test_bus vss pixel_source
xcol    vdd vddl vss col_in test_bus ramp az_h sel_col_h sel_col_b
+       sel_tst_h sel_tst_b vb comp_out column
xcb     comp_b comp_out vddl vss sg13g2_buf_1
.ends pixel_column

* ---------------------------------------------------------------------------
* Code reader
* ---------------------------------------------------------------------------

* latched code bits, MSB first, as 1 V per LSB
.subckt code_reader b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 code vss
bcode   code vss v =
+ 1*(v(b0) > {vddl/2} ? 1 : 0) + 2*(v(b1) > {vddl/2} ? 1 : 0)
+ + 4*(v(b2) > {vddl/2} ? 1 : 0) + 8*(v(b3) > {vddl/2} ? 1 : 0)
+ + 16*(v(b4) > {vddl/2} ? 1 : 0) + 32*(v(b5) > {vddl/2} ? 1 : 0)
+ + 64*(v(b6) > {vddl/2} ? 1 : 0) + 128*(v(b7) > {vddl/2} ? 1 : 0)
+ + 256*(v(b8) > {vddl/2} ? 1 : 0) + 512*(v(b9) > {vddl/2} ? 1 : 0)
.ends code_reader
