* ---------------------------------------------------------------------------
* harness.inc
* Clock, reset and bridges of the whole-circuit benches
* ---------------------------------------------------------------------------

* 100 MHz clock, 1 ns edges
vclk    clk_s 0 pulse(0 {vddl} 0 1n 1n 4n 10n)
rclk    clk_s clk 50

* Reset released at 200 ns
vrst    rst_s 0 pwl(0 0 200n 0 200.2n {vddl})
rrst    rst_s rst_n 1k

* Bridges
.model bridge_in  adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high={vddl} t_rise=0.2n t_fall=0.2n)
