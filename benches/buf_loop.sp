* buf_loop: ramp buffer loop gain as a unity-gain follower
* ---------------------------------------------------------------------------
* buf_loop.sp
* Loop gain and idle current of the ramp buffer
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supply, bias and input
* ---------------------------------------------------------------------------
vsup   vdd    0    {vdd}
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

* loop gain, T = -v(out)/v(inn)
ac dec 40 10 1g
let out_re = real(v(out))
let out_im = imag(v(out))
let inn_re = real(v(inn))
let inn_im = imag(v(inn))
wrdata loop.dat out_re out_im inn_re inn_im
.endc

.end
