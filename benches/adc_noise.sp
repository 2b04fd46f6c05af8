adc_noise.sp
* ---------------------------------------------------------------------------
* adc_noise.sp
* Temporal noise after CDS from small-signal runs
* ---------------------------------------------------------------------------

* The reset is held at DC for the noise runs and released at trel in the
* transient, which only measures the ramp slope.
.param trel   = 1u
.param tedge  = 2n
.param iref   = 10u
.param vcol   = 1.0
.param vramp  = 0.575

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vsup    vdd       0         {vdd}
vsupl   vddl      0         {vddl}

* ---------------------------------------------------------------------------
* Ramp path with the reset closed
* ---------------------------------------------------------------------------
ibias   vdd       ibias     {iref}
vrst    rst_src   0         pwl(0 {vdd} {trel} {vdd} {trel + tedge} 0)
rrst    rst_src   int_rst_h 100
xint    vdd 0 ibias int_rst_h ramp_int v0 ib_buf vb_col ramp_integrator
xbuf    vdd 0 ramp_int ramp ramp ib_buf ramp_buffer

* estimated wire loads
cw_int  ramp_int  0         20f
cw_v0   v0        0         30f
cw_ib   ib_buf    0         20f
cw_vb   vb_col    0         50f
cbus    ramp      0         10p

* ---------------------------------------------------------------------------
* Buffer alone, driven from a quiet source
* ---------------------------------------------------------------------------
* The drive resistor is made silent so that only the buffer shows at its
* output. The bias sink is ideal and silent too.
vdrive  drive_src 0         dc 0.45 ac 1
rdrive  drive_src drive     100 noisy=0
ibuf    buf_ib    0         {iref}
xbufa   vdd 0 drive buf_out buf_out buf_ib ramp_buffer
cbufa   buf_out   0         10p

* ---------------------------------------------------------------------------
* Ramp source into a held node
* ---------------------------------------------------------------------------
* vhold shorts C_int as the closed reset does, but carries the source
* current alone. hsense turns that current into a voltage, 1 V per A.
isrc    vdd       src_bias  {iref}
xsrc    vdd 0 src_bias 0 src_int src_v0 vdd src_vb ramp_integrator
vhold   src_int   src_v0    0
hsense  src_i     0         vhold 1

* ---------------------------------------------------------------------------
* Comparator at its balance point
* ---------------------------------------------------------------------------
* az_h is set in the control block just above the balance level of the
* gates. Each switch is then a resistance of 1e10 to 1e11 Ohm that keeps the
* gates at balance at DC, while the preamp runs open loop above a few Hz.
vcmpb   cmp_vdd   0         {vdd}
icmpb   cmp_vb    0         2.5u
xcmpb   cmp_vb cmp_vb cmp_vdd cmp_vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
vaz     cmp_az    0         {vdd}
vcol    col_src   0         {vcol}
rcol    col_src   cmp_col   2k noisy=0
vramp   ramp_src  0         dc {vramp} ac 1
rramp   ramp_src  cmp_ramp  200 noisy=0
cbusc   cmp_ramp  0         10p
xcmp    vdd vddl 0 cmp_col cmp_ramp cmp_az cmp_vb cmp_out comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ramp slope and source current
tran 1n 3u
wrdata adc_noise_slope.dat v(ramp) v(int_rst_h) v(vdd) i(vhold)

* comparator balance
* The gates are first settled with the switches fully on. az_h is then
* lowered to just above the gate level, and raised in steps until the DC
* solution again holds the preamp at balance, because below that the
* switches leak less than gmin and the solution is lost.
op
let gate = v(xcmp.g1)
set gate = $&gate
set offset = 0.15
repeat 12
  let level = $gate + $offset
  alter vaz dc = level
  op
  let unbalance = abs(v(xcmp.d1) - v(xcmp.d2))
  if unbalance < 1m
    break
  end
  let next = $offset + 0.05
  set offset = $&next
end
echo az_h above gate level $offset V
print unbalance v(xcmp.g1) v(xcmp.d1)
if unbalance > 1m
  echo Error: comparator preamp off balance
end

* spectra
* vdrive only stands as the input of the ramp and source runs, whose input
* referred densities go unused.
noise v(ramp) vdrive dec 20 1 10g
setplot previous
wrdata adc_noise_ramp.dat onoise_spectrum inoise_spectrum

noise v(buf_out) vdrive dec 20 1 10g
setplot previous
wrdata adc_noise_buffer.dat onoise_spectrum inoise_spectrum

noise v(src_i) vdrive dec 20 1 10g
setplot previous
wrdata adc_noise_source.dat onoise_spectrum inoise_spectrum

noise v(xcmp.d1) vramp dec 20 1 10g
setplot previous
wrdata adc_noise_comparator.dat onoise_spectrum inoise_spectrum
.endc

.end
