* buf_loop_low: ramp buffer loop gain at the lowest input, one AC run
* ---------------------------------------------------------------------------
* buf_loop_low.sp
* Ramp buffer phase margin at 0.4 V input
* ---------------------------------------------------------------------------

* The mismatch row runs this deck once per sample. The loop is broken at
* inn as in buf_loop.sp, and the margin is taken at 0.4 V, where buf_loop
* finds it lowest at every corner.

* ---------------------------------------------------------------------------
* Supplies, bias and input
* ---------------------------------------------------------------------------
vsup   vdd    0    {vdd}
vsupl  vddl   0    {vddl}
iib    ib     0    10u
vin    in_src 0    0.4
rin    in_src inp  1k

* ---------------------------------------------------------------------------
* Buffer with the loop broken at inn
* ---------------------------------------------------------------------------
xbuf   vdd 0 inp inn out ib ramp_buffer
lbrk   out    inn  1e9
cbrk   inn    src  1
vsrc   src    0    dc 0 ac 1
cload  out    0    {cload}

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Loop gain T = -v(out)/v(inn), margin at its unity crossing
* ---------------------------------------------------------------------------
ac dec 40 10 1g
let gain_db   = db(-v(out) / v(inn))
let phase_deg = 180 / pi * cph(-v(out) / v(inn))
let start_deg = phase_deg[0]
if abs(start_deg) > 10
  echo "loop gain phase is $&start_deg deg at 10 Hz"
  quit 1
end
meas ac ugf when gain_db=0 fall=1
meas ac phase_at_ugf find phase_deg at=ugf
let pm = 180 + phase_at_ugf
let ugf_mhz = ugf / 1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
.endc

.end
