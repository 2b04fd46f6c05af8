kloramp model_mismatch: two comparators alone, one mismatch sample
* ---------------------------------------------------------------------------
* model_mismatch.sp
* Column gain and delay spread of the comparator
* ---------------------------------------------------------------------------

* vstart and slope are the bus start level and slope of the corner, taken
* from the model's own ramp run. Each comparator is its own instance, so
* the two draw their mismatch independently.
.param vstart = 0.45
.param slope  = 0.0977e6
.param vcol   = 1.0
.param step0  = 0.25
.param step1  = 0.88
.param count  = 10n
.param t0     = 500n
.param tpre   = {t0 + 32 * count}
.param tret0  = {tpre + 128 * count}
.param tpramp = {tret0 + 40 * count}
.param tret1  = {tpramp + 256 * count}
.param tdramp = {tret1 + 40 * count}
.param tstep  = {tret1 + 4 * count}
.param tstop  = 17.5u
.param tfall  = 50n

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
* Stimulus on the conversion schedule
* ---------------------------------------------------------------------------
vaz   az_src 0 pwl(0 {vdd} {tret0} {vdd} {tret0 + 2n} 0)
raz   az_src az_h 100

vramp ramp_src 0 pwl(0 {vstart} {tpre} {vstart}
+                    {tret0} {vstart + slope * (tret0 - tpre)} {tret0 + tfall} {vstart}
+                    {tpramp} {vstart} {tret1} {vstart + slope * (tret1 - tpramp)}
+                    {tret1 + tfall} {vstart} {tdramp} {vstart}
+                    {tstop} {vstart + slope * (tstop - tdramp)})
rramp ramp_src ramp 200
cbus  ramp 0 10p

vcol0 col_src0 0 pwl(0 {vcol} {tstep} {vcol} {tstep + 50n} {vcol + step0})
rcol0 col_src0 col0 2k
vcol1 col_src1 0 pwl(0 {vcol} {tstep} {vcol} {tstep + 50n} {vcol + step1})
rcol1 col_src1 col1 2k

* ---------------------------------------------------------------------------
* Comparators and their loads
* ---------------------------------------------------------------------------
xdut0  vdd vddl 0 col0 ramp az_h vb comp_out0 comparator
xload0 nc0 comp_out0 vddl_buf 0 sg13g2_buf_1
xdut1  vdd vddl 0 col1 ramp az_h vb comp_out1 comparator
xload1 nc1 comp_out1 vddl_buf 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save ramp comp_out0 comp_out1 vddl
tran 1n 17.5u 0 2n
wrdata model_mismatch.dat v(ramp) v(comp_out0) v(comp_out1) v(vddl)
.endc

.end
