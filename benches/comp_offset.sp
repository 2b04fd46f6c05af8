comp_offset.sp
* ---------------------------------------------------------------------------
* comp_offset.sp
* Comparator offset after auto-zero, slow and real-slope sweeps
* ---------------------------------------------------------------------------

.param vaz    = 0.575
.param vcol   = 1.0
.param width  = 0.02
.param slow   = 0.02e6
.param slope  = 0.0977e6

* Timeline: auto-zero, a slow sweep up and down through the trip point for
* the offset, then the same window at the real ramp slope for the delays.
.param taz    = 1u
.param tret   = 1.05u
.param tslow  = 1.2u
.param tslow2 = {tslow + 2 * width / slow}
.param tslow3 = {tslow2 + 2 * width / slow}
.param tfast  = {tslow3 + 0.1u}
.param tfast2 = {tfast + 2 * width / slope}
.param tfast3 = {tfast2 + 2 * width / slope}

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vsup   vdd      0  {vdd}
vsupl  vddl     0  {vddl}
vsupb  vdd_bias 0  {vdd}
vsupk  vddl_buf 0  {vddl}
ibias  vb 0 2.5u
xbias  vb vb vdd_bias vdd_bias sg13_hv_pmos w=2u l=4u ng=1 m=1

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
vaz   az_src 0 pwl(0 {vdd} {taz} {vdd} {taz + 2n} 0)
raz   az_src az_h 100

vcol  col_src 0 {vcol}
rcol  col_src col 2k

vramp ramp_src 0 pwl(0 {vaz} {tret} {vaz} {tret + 50n} {vaz - width}
+                    {tslow} {vaz - width} {tslow2} {vaz + width} {tslow3} {vaz - width}
+                    {tfast} {vaz - width} {tfast2} {vaz + width} {tfast3} {vaz - width})
rramp ramp_src ramp 200
cbus  ramp 0 10p

* ---------------------------------------------------------------------------
* Comparator and its load
* ---------------------------------------------------------------------------
xdut  vdd vddl 0 col ramp az_h vb comp_out comparator
xload nc comp_out vddl_buf 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 1n 6.3u
wrdata comp_offset.dat v(ramp) v(col) v(az_h) v(comp_out) v(vdd) v(vddl)
.endc

.end
