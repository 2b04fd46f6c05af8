* ---------------------------------------------------------------------------
* switch_leak.sp
* Off-state leakage of the auto-zero switches
* ---------------------------------------------------------------------------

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
* Comparator with auto-zero open
* ---------------------------------------------------------------------------
vaz   az_h 0 0
vcol  col  0 1.0
vramp ramp 0 0.575
xdut  vdd vddl 0 col ramp az_h vb comp_out comparator
xload nc comp_out vddl_buf 0 sg13g2_buf_1

* The switches are measured in place: both gates are forced to the same
* held level and both preamp outputs to vss, the worst case of a hold, so
* each gate source carries only what leaves that gate (the switches and the
* input device's gate). The sweep spans every gate level that a hold
* reaches at any corner, with 0.1 V to spare at both ends.
vheld held 0 0
vg1   xdut.g1 held 0
vg2   xdut.g2 held 0
vd1   xdut.d1 0 0
vd2   xdut.d2 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vheld 0.4 1.8 0.1
wrdata switch_leak.dat i(vg1) i(vg2)
.endc

.end
