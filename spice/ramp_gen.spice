* ---------------------------------------------------------------------------
* ramp_gen.spice
* Shared ramp generator: integrator and buffer
* ---------------------------------------------------------------------------

.subckt ramp_gen vdd vss ibias int_rst_h ramp vb_col

xint  vdd vss ibias int_rst_h ramp_int v0 ib_buf vb_col ramp_integrator
xbuf  vdd vss ramp_int ramp ramp ib_buf ramp_buffer

* estimated wire loads
cw_int   ramp_int vss 20f
cw_v0    v0       vss 30f
cw_ib    ib_buf   vss 20f
cw_vb    vb_col   vss 50f

.ends ramp_gen
