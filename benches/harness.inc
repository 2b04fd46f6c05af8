* ---------------------------------------------------------------------------
* harness.inc
* Clock and bridges of the whole-circuit benches
* ---------------------------------------------------------------------------

* 100 MHz clock
* A sine source has no breakpoints, so the clock does not set the analog
* time step. Every run caps the step at 2 ns to keep each edge at the bridge.
vclk    clk_s 0 sin({vddl/2} {vddl/2} 100meg)
rclk    clk_s clk 50

* DC path for floating nodes
* The open reset switch and the auto-zeroed gates leave nodes with no DC path
* at the first operating point. 1 Tohm on every node lets it converge.
.option rshunt=1e12

* Bridges
.model bridge_in  adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge(out_low=0 out_high={vddl} t_rise=0.2n t_fall=0.2n)
