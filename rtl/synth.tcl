yosys -import

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $lib
read_slang rtl/komtrim_logic.sv --top komtrim_logic
hierarchy -check -top komtrim_logic
synth -top komtrim_logic -flatten
dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
stat -liberty $lib
check -assert
write_verilog -noattr build/logic/komtrim_logic.v
write_json build/logic/komtrim_logic.json
