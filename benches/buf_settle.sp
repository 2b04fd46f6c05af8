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

* ---------------------------------------------------------------------------
* Supply, bias and reset
* ---------------------------------------------------------------------------
vsup   vdd     0        {vdd}
ibias  vdd     ibias    10u

vrst   rst_src 0        pwl(0 {vdd} {tstart} {vdd} {tstart + tedge} 0
+                           {tret1} 0 {tret1 + tedge} {vdd} {trel1} {vdd} {trel1 + tedge} 0
+                           {tret2} 0 {tret2 + tedge} {vdd} {trel2} {vdd} {trel2 + tedge} 0)
rrst   rst_src int_rst_h 100

* ---------------------------------------------------------------------------
* Integrator, buffer and column bus
* ---------------------------------------------------------------------------
xint   vdd 0 ibias int_rst_h ramp_int v0 ib_buf vb_col ramp_integrator
xbuf   vdd 0 ramp_int ramp ramp ib_buf ramp_buffer

* estimated wire loads
cw_int ramp_int 0       20f
cw_v0  v0       0       30f
cw_ib  ib_buf   0       20f
cw_vb  vb_col   0       50f
cbus   ramp     0       10p

.tran 1n {tstop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
run
wrdata buf_settle.dat v(ramp) v(ramp_int) v(int_rst_h) v(vdd)
.endc

.end
