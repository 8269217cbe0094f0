* vi_loop: loop gain of the v2i and vcmref op-amp loops, each opened at its op-amp input

.param vdd=1.8
.include trims.inc

VDD VDD 0 {vdd}
vref vref_s 0 0.6
rref vref_s VREF 10k

* bias block with its other loads
xbias VDD 0 iref_b vbn vcn ib_tia ib_opv ib_opc komtrim_bias
viref iref iref_b 0
xtia_load ib_tia ib_tia VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
+ nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0 mult=1 m=1
xcmfb_load 0 vcm 0 0 sky130_fd_pr__nfet_03v3_nvt L=0.8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1

* v2i loop
xv2i VDD 0 VREF opout_v2i fb_v2i GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 iref komtrim_v2i
xopv VDD 0 inp_v2i VREF opout_v2i ib_opv komtrim_opamp
lbreak_v2i fb_v2i inp_v2i 1T
cbreak_v2i inp_v2i ac_v2i 1
vac_v2i ac_v2i 0 dc 0 ac 1

* vcmref loop
xvcm VDD 0 fb_vcm opout_vcm vcm komtrim_vcmref
xopc VDD 0 VREF inn_vcm opout_vcm ib_opc komtrim_opamp scale=3
lbreak_vcm fb_vcm inn_vcm 1T
cbreak_vcm inn_vcm ac_vcm 1
vac_vcm ac_vcm 0 dc 0 ac 0

.control
op
let iref_ua = i(viref)*1e6
let vcm_v = v(vcm)
print iref_ua vcm_v

* a failed measure keeps its preset value, so each figure is printed only when its measures ran
ac dec 20 100 1g
let loop_gain = -v(fb_v2i)/v(inp_v2i)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
let f_cross = -1
let phase_cross = 1000
meas ac f_cross when gain_db=0 fall=1
meas ac phase_cross find phase_deg at=f_cross
if (f_cross > 0) & (phase_cross < 900) & (abs(phase_deg[0]) < 90)
  let pm_deg = 180 + phase_cross
  let ugf_mhz = f_cross/1e6
  print pm_deg ugf_mhz
else
  echo "v2i loop: no unity-gain crossing or wrong loop sign"
end

alter @vac_v2i[acmag] = 0
alter @vac_vcm[acmag] = 1
ac dec 20 100 1g
let loop_gain = -v(fb_vcm)/v(inn_vcm)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
let f_cross = -1
let phase_cross = 1000
meas ac f_cross when gain_db=0 fall=1
meas ac phase_cross find phase_deg at=f_cross
if (f_cross > 0) & (phase_cross < 900) & (abs(phase_deg[0]) < 90)
  let pm_deg = 180 + phase_cross
  let ugf_mhz = f_cross/1e6
  print pm_deg ugf_mhz
else
  echo "vcmref loop: no unity-gain crossing or wrong loop sign"
end
.endc
.end
