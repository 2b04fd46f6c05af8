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
* Auto-zero is open, and the hold ties each gate to its own drain at DC
* while the preamp runs open loop across the CDS band.
vcmpb   cmp_vdd   0         {vdd}
icmpb   cmp_vb    0         2.5u
xcmpb   cmp_vb cmp_vb cmp_vdd cmp_vdd sg13_hv_pmos w=2u l=4u ng=1 m=1
vaz     cmp_az    0         0
vcol    col_src   0         {vcol}
rcol    col_src   cmp_col   2k noisy=0
vramp   ramp_src  0         dc {vramp} ac 1
rramp   ramp_src  cmp_ramp  200 noisy=0
cbusc   cmp_ramp  0         10p
xcmp    vdd vddl 0 cmp_col cmp_ramp cmp_az cmp_vb cmp_out comparator
.include benches/comparator_hold.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise

* An operating point that fails must stop the run. ngspice would otherwise
* fall back to a transient and leave a floating node wherever it stopped.
optran 1 1 1 0 0 0

* ramp slope and source current
tran 1n 3u
wrdata adc_noise_slope.dat v(ramp) v(int_rst_h) v(vdd) i(vhold)

* ---------------------------------------------------------------------------
* Spectra
* ---------------------------------------------------------------------------
* vdrive only stands as the input of the ramp and source runs, whose input
* referred densities go unused. With keepopinfo each noise run leaves its
* operating point, its spectra and its integrated noise, in that order, so
* the spectra are one plot back and the operating point two. The parts are
* the thermal noise of the kit switches and resistors at the run's output,
* taken in the integrator and comparator only, whose instance names stay
* those of the schematic.
option keepopinfo
set status = ( )
set hold = ( )
set balance = ( )

noise v(ramp) vdrive dec 20 1 10g 1
set status = ( $status $sim_status )
if $sim_status = 0
  setplot previous
  let part_reset_switch = onoise_n.xint.xmn8.nsg13_hv_nmos_idid
  let part_v0_rppd = "onoise_n.xint.xr0.nr1_body thermal noise"
  let part_v0_rhigh = "onoise_n.xint.xr1.nr1_body thermal noise"
  wrdata adc_noise_ramp.dat onoise_spectrum inoise_spectrum part_reset_switch part_v0_rppd part_v0_rhigh
  setplot previous
  let gate_error = max(abs(v(xcmp.g1) - v(xcmp.d1)), abs(v(xcmp.g2) - v(xcmp.d2)))
  let drain_error = abs(v(xcmp.d1) - v(xcmp.d2))
  set hold = ( $hold $&gate_error )
  set balance = ( $balance $&drain_error )
else
  echo Error: no DC operating point for the noise of v(ramp)
  set hold = ( $hold 1 )
  set balance = ( $balance 1 )
end

noise v(buf_out) vdrive dec 20 1 10g 1
set status = ( $status $sim_status )
if $sim_status = 0
  setplot previous
  wrdata adc_noise_buffer.dat onoise_spectrum inoise_spectrum
  setplot previous
  let gate_error = max(abs(v(xcmp.g1) - v(xcmp.d1)), abs(v(xcmp.g2) - v(xcmp.d2)))
  let drain_error = abs(v(xcmp.d1) - v(xcmp.d2))
  set hold = ( $hold $&gate_error )
  set balance = ( $balance $&drain_error )
else
  echo Error: no DC operating point for the noise of v(buf_out)
  set hold = ( $hold 1 )
  set balance = ( $balance 1 )
end

noise v(src_i) vdrive dec 20 1 10g 1
set status = ( $status $sim_status )
if $sim_status = 0
  setplot previous
  let part_reset_switch = onoise_n.xsrc.xmn8.nsg13_hv_nmos_idid
  let part_v0_rppd = "onoise_n.xsrc.xr0.nr1_body thermal noise"
  let part_v0_rhigh = "onoise_n.xsrc.xr1.nr1_body thermal noise"
  wrdata adc_noise_source.dat onoise_spectrum inoise_spectrum part_reset_switch part_v0_rppd part_v0_rhigh
  setplot previous
  let gate_error = max(abs(v(xcmp.g1) - v(xcmp.d1)), abs(v(xcmp.g2) - v(xcmp.d2)))
  let drain_error = abs(v(xcmp.d1) - v(xcmp.d2))
  set hold = ( $hold $&gate_error )
  set balance = ( $balance $&drain_error )
else
  echo Error: no DC operating point for the noise of v(src_i)
  set hold = ( $hold 1 )
  set balance = ( $balance 1 )
end

noise v(xcmp.d1) vramp dec 20 1 10g 1
set status = ( $status $sim_status )
if $sim_status = 0
  setplot previous
  wrdata adc_noise_comparator.dat onoise_spectrum inoise_spectrum
  setplot previous
  let gate_error = max(abs(v(xcmp.g1) - v(xcmp.d1)), abs(v(xcmp.g2) - v(xcmp.d2)))
  let drain_error = abs(v(xcmp.d1) - v(xcmp.d2))
  set hold = ( $hold $&gate_error )
  set balance = ( $balance $&drain_error )
else
  echo Error: no DC operating point for the noise of v(xcmp.d1)
  set hold = ( $hold 1 )
  set balance = ( $balance 1 )
end

* operating point of each run, in the order above
setplot new
compose run values 1 2 3 4
compose status values $status
compose hold values $hold
compose balance values $balance
wrdata adc_noise_op.dat status hold balance
.endc

.end
