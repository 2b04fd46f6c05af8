comp_delay.sp
* ---------------------------------------------------------------------------
* comp_delay.sp
* Comparator edge delays at the real ramp slope
* ---------------------------------------------------------------------------

.param slope  = 0.0977e6
.param vaz    = 0.575
.param vcol   = 1.0
.param swing  = 1.0
.param over   = 0.04
.param tlin   = {0.125 / slope}
.param tover  = {over / slope}

* Timeline: auto-zero, return, trip at the reset level, then the column
* steps up by the full swing and the ramp trips again at the top.
.param taz    = 1u
.param tret   = 1.05u
.param tup    = 1.2u
.param tcross = {tup + tlin}
.param ttop   = {tcross + tover}
.param tend1  = {ttop + 2 * tover}
.param tstep  = {tend1 + 0.1u}
.param tfast  = {tstep + 0.1u}
.param tup2   = {tfast + 1u}
.param ttop2  = {tup2 + tlin + tover}
.param tend2  = {ttop2 + 2 * tover}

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

vcol  col_src 0 pwl(0 {vcol} {tstep} {vcol} {tstep + 20n} {vcol + swing})
rcol  col_src col 2k

vramp ramp_src 0 pwl(0 {vaz} {tret} {vaz} {tret + 50n} {vaz - 0.125}
+                    {tup} {vaz - 0.125} {ttop} {vaz + over} {tend1} {vaz - over}
+                    {tfast} {vaz - over} {tup2} {vaz + swing - 0.125}
+                    {ttop2} {vaz + swing + over} {tend2} {vaz + swing - over})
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
tran 1n 7.5u
wrdata comp_delay.dat v(ramp) v(col) v(az_h) v(comp_out) v(vdd) v(vddl) i(vsup) i(vsupl)
.endc

.end
