* ---------------------------------------------------------------------------
* column.spice
* One column: input multiplexer and comparator
* ---------------------------------------------------------------------------

.subckt column vdd vddl vss col_in test_bus ramp az_h sel_col_h sel_col_b
+ sel_tst_h sel_tst_b vb comp_out

xmux_col  col_in   col sel_col_h sel_col_b vdd vss test_switch
xmux_tst  test_bus col sel_tst_h sel_tst_b vdd vss test_switch
xcmp      vdd vddl vss col ramp az_h vb comp_out comparator

* estimated wire load of comp_out, which leaves the comparator for the
* column logic on a wire that no drawn block holds. The col node needs no
* estimate, because the multiplexer switches meet the comparator at its col
* strap, which the comparator's extraction holds.
cw_out   comp_out vss 5f

.ends column
