* reference, common-mode reference and bias bank, loaded as in komtrim_analog, and one array cell
* of each size sinking into its own source at the summing-node voltage vsum

.include ../trims.inc

vdd VDD 0 {vdd}
vref vref_s 0 0.6
rref vref_s VREF 10k

xopv VDD 0 fb_v2i VREF opout_v2i ib_opv komtrim_opamp
xv2i VDD 0 VREF opout_v2i fb_v2i GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 iref komtrim_v2i
xopc VDD 0 VREF fb_vcm opout_vcm ib_opc komtrim_opamp scale=3
xvcm VDD 0 fb_vcm opout_vcm vcm komtrim_vcmref
xbias VDD 0 iref vbn vcn ib_tia ib_opv ib_opc komtrim_bias

* the tia's bias diode and CMFB reference gate
xtia_load ib_tia ib_tia VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
+ nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
xcmfb_load 0 vcm 0 0 sky130_fd_pr__nfet_03v3_nvt L=0.8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
cw_vbn vbn 0 40f
cw_vcn vcn 0 40f

* switches steer each cell to SUMP
vsw_s sw_s 0 {vdd}
rswp sw_s swp 1k
rswn sw0 0 1k

vsum vsum 0 {vsum}
vi16 vsum p16 0
vi8 vsum p8 0
vi4 vsum p4 0
vi2 vsum p2 0
vi1 vsum p1 0
vitrim vsum ptrim 0
xc16 0 vbn vcn swp sw0 p16 vsum komtrim_csc units=16
xc8 0 vbn vcn swp sw0 p8 vsum komtrim_csc units=8
xc4 0 vbn vcn swp sw0 p4 vsum komtrim_csc units=4
xc2 0 vbn vcn swp sw0 p2 vsum komtrim_csc units=2
xc1 0 vbn vcn swp sw0 p1 vsum komtrim_csc units=1
xotrim VDD 0 vbn vcn OTRIM5 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 ptrim vsum komtrim_otrim
