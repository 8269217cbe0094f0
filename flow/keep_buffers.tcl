set buffers [get_cells -filter "ref_name == sky130_fd_sc_hd__buf_1" binary*]
if { [llength $buffers] != 8 } {
  error "[llength $buffers] binary buffers after synthesis, 8 expected"
}
set_dont_touch $buffers
