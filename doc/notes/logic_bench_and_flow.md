# Logic bench and flow traps

## Binary buffers without supplies

The two sky130_fd_sc_hd__buf_1 instances on each binary line are marked do not touch before the
floorplan, because the stock flow removes buffers there and again before timing-driven global
placement. OpenROAD's global_connect skips instances so marked (warning ODB-0383), so the first
run left the VPWR, VGND, VPB and VNB pins of all 8 buffers unconnected in 6_final.odb. Its slack
and its route gave no sign of it. The mark is now lifted in a POST_PDN_TCL hook
(`flow/connect_buffers.tcl`) while global_connect runs, and set again after it.
`flow/report.tcl` counts the buffers and their unconnected pins at the end of the flow, and the
flow bench fails unless there are 8 buffers with no unconnected pin. ODB-0383 is still printed
by the platform's own pdn.tcl, before the hook runs.

## Unknown checks in Icarus 13

`$isunknown` of a concatenation returned 1 in Icarus 13 whatever its bits were (`{a, b}` and even
`{a}` with every bit at 0). The first behavioural model of the switches therefore gave a NaN Vod
at every code. The model now tests each vector on its own, and the reset test compares each bit
with `===`.

## Reset from time zero

A reset that is low from time zero gives no negedge event, so the register's always_ff never runs
and the register stays unknown although RST_N is low. The reset test therefore starts with RST_N
unknown and drives it low at 10 ns, which is an edge for the RTL and for the kit's dfrtp model.

## Corners in OpenSTA

The OpenROAD on this machine has replaced the `-corner` option of report_worst_slack and
report_checks with scenes (`report_checks -scenes slow`). The per-corner slack is read with
`sta::worst_slack_scene`, one call for each corner in CORNERS.
