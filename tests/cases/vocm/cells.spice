* test input for tests/test_vocm_tools.py: a shortened tia, VCM op-amp and tap string, written for the test
.subckt komtrim_tia a b c VSS VDD
Xmca c a VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=16 mult=1
Xrt1 a b VSS sky130_fd_pr__res_high_po_1p41 l=10 mult=1
Xrf1 a c VSS sky130_fd_pr__res_high_po_1p41 l=20 mult=1
.ends
.subckt komtrim_opamp inp inn out VDD VSS scale=1
Xm1 out inp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 mult={scale*2}
.ends
