* buf_loop: ramp buffer loop gain as a unity-gain follower at three inputs
* ---------------------------------------------------------------------------
* buf_loop.sp
* Ramp buffer loop gain at three inputs and idle current
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies, bias and input
* ---------------------------------------------------------------------------
* The buffer has no logic supply. vddl is set only so that the deck reads
* both supplies of the corner.
vsup   vdd    0    {vdd}
vsupl  vddl   0    {vddl}
iib    ib     0    10u
vin    in_src 0    1.0
rin    in_src inp  1k

* ---------------------------------------------------------------------------
* Buffer with the loop broken at inn
* ---------------------------------------------------------------------------
* The inductor closes the loop at DC so the SRE branch sits at its in-use
* bias, and the capacitor drives inn from the AC source above a few Hz.
xbuf   vdd 0 inp inn out ib ramp_buffer
lbrk   out    inn  1e9
cbrk   inn    src  1
vsrc   src    0    dc 0 ac 1
cload  out    0    {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* idle current
tran 5n 1u
let iq = -i(vsup)
wrdata idle.dat iq

* ---------------------------------------------------------------------------
* Loop gain, T = -v(out)/v(inn), at the ends and middle of the ramp
* ---------------------------------------------------------------------------
alter vin dc = 0.4
ac dec 40 10 1g
let out_re = real(v(out))
let out_im = imag(v(out))
let inn_re = real(v(inn))
let inn_im = imag(v(inn))
wrdata loop_0v40.dat out_re out_im inn_re inn_im

alter vin dc = 1.0
ac dec 40 10 1g
let out_re = real(v(out))
let out_im = imag(v(out))
let inn_re = real(v(inn))
let inn_im = imag(v(inn))
wrdata loop_1v00.dat out_re out_im inn_re inn_im

alter vin dc = 1.75
ac dec 40 10 1g
let out_re = real(v(out))
let out_im = imag(v(out))
let inn_re = real(v(inn))
let inn_im = imag(v(inn))
wrdata loop_1v75.dat out_re out_im inn_re inn_im
.endc

.end
