# global_connect skips instances marked do not touch, which would leave the binary buffers
# without supply pins, so the mark is lifted while they are connected
set buffers [get_cells -filter "ref_name == sky130_fd_sc_hd__buf_1" binary*]
unset_dont_touch $buffers
global_connect
set_dont_touch $buffers
