* ramp_stability: impedance at ramp_int of the ramp generator at three ramp levels
* ---------------------------------------------------------------------------
* ramp_stability.sp
* Ramp generator impedance at ramp_int for its pole damping
* ---------------------------------------------------------------------------

.include spice/ramp_gen.spice

* ---------------------------------------------------------------------------
* Supply, bias and reset held low
* ---------------------------------------------------------------------------
vsup   vdd     0        {vdd}
vsupl  vddl    0        {vddl}
ibias  vdd     ibias    10u

vrst   rst_src 0        0
rrst   rst_src int_rst_l 100
xlb    int_rst int_rst_l vddl 0 sg13g2_buf_1
xup    vdd vddl 0 int_rst int_rst_h int_rst_b upshift
cw_rst int_rst_h 0      50f

* ---------------------------------------------------------------------------
* Ramp generator and column bus
* ---------------------------------------------------------------------------
xramp  vdd 0 ibias int_rst_h ramp vb_col ramp_gen
cbus   ramp     0       10p

* The ramp has no DC operating point, so the inductor holds ramp_int at
* a level of the ramp and takes the ramp current. It is open above a few
* Hz, where the current probe reads the impedance of the node.
vlevel level    0       1.1
lhold  level    xramp.ramp_int 1e9
iprobe 0        xramp.ramp_int dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------
* Impedance at the bottom, middle and top of the ramp
* ---------------------------------------------------------------------------
alter vlevel dc = 0.5
ac dec 200 100k 1g
let z_re = real(v(xramp.ramp_int))
let z_im = imag(v(xramp.ramp_int))
wrdata ramp_z_0v50.dat z_re z_im

alter vlevel dc = 1.1
ac dec 200 100k 1g
let z_re = real(v(xramp.ramp_int))
let z_im = imag(v(xramp.ramp_int))
wrdata ramp_z_1v10.dat z_re z_im

alter vlevel dc = 1.7
ac dec 200 100k 1g
let z_re = real(v(xramp.ramp_int))
let z_im = imag(v(xramp.ramp_int))
wrdata ramp_z_1v70.dat z_re z_im
.endc

.end
