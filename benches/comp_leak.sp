* ---------------------------------------------------------------------------
* comp_leak.sp
* Comparator gate droop over a long held column level
* ---------------------------------------------------------------------------

.param vaz    = 0.575
.param vcol   = 1.0
.param rise   = 1.1
.param hold   = 55u

* Timeline: auto-zero, the ramp returns below the trip level, the column
* steps up and is held while both gates float.
.param taz    = 1u
.param tret   = 1.05u
.param tstep  = 1.2u
.param tstart = {tstep + 0.3u}
.param tstop  = {tstart + hold}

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

vcol  col_src 0 pwl(0 {vcol} {tstep} {vcol} {tstep + 20n} {vcol + rise})
rcol  col_src col 2k

vramp ramp_src 0 pwl(0 {vaz} {tret} {vaz} {tret + 50n} {vaz - 0.125})
rramp ramp_src ramp 200
cbus  ramp 0 10p

* ---------------------------------------------------------------------------
* Comparator and its load
* ---------------------------------------------------------------------------
xdut  vdd vddl 0 col ramp az_h vb comp_out comparator
xload nc comp_out vddl_buf 0 sg13g2_buf_1

* Nothing moves during the hold, so the step limit stays long there and
* the source breakpoints place the edges.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 50n 56.6u
wrdata comp_leak.dat v(xdut.g1) v(xdut.g2) v(col) v(az_h) v(comp_out) v(vddl)
.endc

.end
