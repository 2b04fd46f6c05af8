kloramp model_band: comparator preamp gain at its balance point
* ---------------------------------------------------------------------------
* model_band.sp
* Preamp band of the comparator for the model
* ---------------------------------------------------------------------------

.param vcol   = 1.0
.param vramp  = 0.575

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
vsup    vdd       0         {vdd}
vsupl   vddl      0         {vddl}
icmpb   cmp_vb    0         2.5u
xcmpb   cmp_vb cmp_vb vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1

* ---------------------------------------------------------------------------
* Comparator at its balance point
* ---------------------------------------------------------------------------
* Auto-zero is open, and the hold ties each gate to its own drain at DC, so
* the preamp runs open loop across its band.
vaz     cmp_az    0         0
vcol    col_src   0         {vcol}
rcol    col_src   cmp_col   2k
vramp   ramp_src  0         dc {vramp} ac 1
rramp   ramp_src  cmp_ramp  200
cbus    cmp_ramp  0         10p
xcmp    vdd vddl 0 cmp_col cmp_ramp cmp_az cmp_vb cmp_out comparator
.include benches/comparator_hold.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 0 0

* ---------------------------------------------------------------------------
* Gain from the ramp input to d1
* ---------------------------------------------------------------------------
ac dec 20 1k 10g
let gain = abs(v(xcmp.d1))
wrdata model_band.dat gain
.endc

.end
