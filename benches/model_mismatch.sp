kloramp model_mismatch: one column, three conversions, one mismatch sample
* ---------------------------------------------------------------------------
* model_mismatch.sp
* Column offset and gain spread after CDS
* ---------------------------------------------------------------------------

* The ramp is a source on the conversion schedule with the corner's design
* slope, so every sample sees the same bus and only the column's own devices
* differ. The column converts dark, mid-scale and near full scale in turn.
* The FPN bench sets the ramp and the levels for the corner.
.param vstart = 0.45
.param slope  = 0.0977e6
.param vreset = 1.2
.param level0 = 0.0
.param level1 = 0.4602
.param level2 = 0.9604
.param count  = 10n
.param t0     = 500n
.param tpre   = {t0 + 32 * count}
.param tret0  = {tpre + 128 * count}
.param tpramp = {tret0 + 40 * count}
.param tret1  = {tpramp + 256 * count}
.param tdramp = {tret1 + 40 * count}
.param tret2  = {tdramp + 1280 * count}
.param tstep  = {tret1 + 4 * count}
.param period = {t0 + 1816 * count}
.param tfall  = 50n
.param tedge  = 2n

.include spice/column.spice

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vsup   vdd      0  {vdd}
vsupl  vddl     0  {vddl}
vsupb  vdd_bias 0  {vdd}
vsupk  vddl_buf 0  {vddl}
* The whole row shares this diode, so it keeps its nominal device (mm_ok=0)
* and only the column's own devices take mismatch.
ibias  vb 0 2.5u
xbias  vb vb vdd_bias vdd_bias sg13_hv_pmos w=2u l=4u ng=1 m=1 mm_ok=0

* ---------------------------------------------------------------------------
* Schedule, repeated every conversion
* ---------------------------------------------------------------------------
* az is held from the start, so the coupled gates have a DC level at the
* operating point.
vaz   az_src 0 pwl(0 {vdd} {tret0} {vdd} {tret0 + tedge} 0 {period - tedge} 0 {period} {vdd}) r=0
raz   az_src az_h 100

vramp ramp_src 0 pwl(0 {vstart} {tpre} {vstart}
+                    {tret0} {vstart + slope * (tret0 - tpre)} {tret0 + tfall} {vstart}
+                    {tpramp} {vstart} {tret1} {vstart + slope * (tret1 - tpramp)}
+                    {tret1 + tfall} {vstart} {tdramp} {vstart}
+                    {tret2} {vstart + slope * (tret2 - tdramp)} {tret2 + tfall} {vstart}
+                    {period} {vstart}) r=0
rramp ramp_src ramp 200
cbus  ramp 0 10p

* ---------------------------------------------------------------------------
* Column input: reset level, then one level a conversion
* ---------------------------------------------------------------------------
vpix  pix_src 0 pwl(0 {vreset}
+                   {tstep} {vreset} {tstep + tfall} {vreset + level0}
+                   {tret2} {vreset + level0} {tret2 + tfall} {vreset}
+                   {period + tstep} {vreset} {period + tstep + tfall} {vreset + level1}
+                   {period + tret2} {vreset + level1} {period + tret2 + tfall} {vreset}
+                   {2 * period + tstep} {vreset} {2 * period + tstep + tfall} {vreset + level2}
+                   {2 * period + tret2} {vreset + level2} {2 * period + tret2 + tfall} {vreset})
rpix  pix_src col_in 2k
ccol  col_in 0 1p
vtb   tb_src 0 {vreset}
rtb   tb_src test_bus 1k

vselh selh_src 0 {vdd}
rselh selh_src sel_col_h 1k
vsell sell_src 0 0
rsell sell_src sel_col_b 1k
rtsth sell_src sel_tst_h 1k
rtstb selh_src sel_tst_b 1k

* ---------------------------------------------------------------------------
* Column and its load
* ---------------------------------------------------------------------------
xcol  vdd vddl 0 col_in test_bus ramp az_h sel_col_h sel_col_b sel_tst_h sel_tst_b vb comp_out column
xload nc comp_out vddl_buf 0 sg13g2_buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save ramp pix_src comp_out vddl
tran 1n 56.5u 0 2n
wrdata model_mismatch.dat v(ramp) v(pix_src) v(comp_out) v(vddl)
.endc

.end
