* buf_settle: ramp buffer settling after the ramp returns
* ---------------------------------------------------------------------------
* buf_settle.sp
* Ramp buffer settling after the 1.25 V and 0.25 V returns
* ---------------------------------------------------------------------------

* Counts of the 100 MHz clock. Each reset is held 1 us so that its final
* value is well settled, against the 40-count gap of the converter.
.param count  = 10n
.param tstart = 2u
.param tlong  = {1280 * count}
.param tshort = {256 * count}
.param thold  = 1u
.param tedge  = 2n
.param tret1  = {tstart + tlong}
.param trel1  = {tret1 + thold}
.param tret2  = {trel1 + tshort}
.param trel2  = {tret2 + thold}
.param tstop  = {trel2 + 20n}

.include spice/ramp_gen.spice

* ---------------------------------------------------------------------------
* Supply, bias and reset
* ---------------------------------------------------------------------------
vsup   vdd     0        {vdd}
vsupl  vddl    0        {vddl}
ibias  vdd     ibias    10u

* int_rst from the logic, through a kit buffer and the level shifter
vrst   rst_src 0        pwl(0 {vddl} {tstart} {vddl} {tstart + tedge} 0
+                           {tret1} 0 {tret1 + tedge} {vddl} {trel1} {vddl} {trel1 + tedge} 0
+                           {tret2} 0 {tret2 + tedge} {vddl} {trel2} {vddl} {trel2 + tedge} 0)
rrst   rst_src int_rst_l 100
xlb    int_rst int_rst_l vddl 0 sg13g2_buf_1
xup    vdd vddl 0 int_rst int_rst_h int_rst_b upshift
cw_rst int_rst_h 0      50f

* ---------------------------------------------------------------------------
* Ramp generator and column bus
* ---------------------------------------------------------------------------
xramp  vdd 0 ibias int_rst_h ramp vb_col ramp_gen
cbus   ramp     0       10p

* Trapezoidal integration, because gear's numerical damping turns a weakly
* unstable mode into a ring that decays. Halving the 1 ns step limit moves
* no figure at ff_cold (doc/runs/step_halving.md).
.tran 1n {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap reltol=1e-4
run
wrdata buf_settle.dat v(ramp) v(xramp.ramp_int) v(int_rst_h) v(vdd)
+ v(xramp.xbuf.gp) v(xramp.xbuf.zp) v(xramp.xbuf.gn) v(xramp.xbuf.zn)
.endc

.end
