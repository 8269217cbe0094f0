* tia with its references and bias, feedback joined as in komtrim_analog, 2 pF loads; the array
* is replaced by sinks at the summing nodes: icm from each, and idiff moved from SUMN to SUMP

.include ../trims.inc

vdd VDD 0 {vdd}
vref vref_s 0 0.6
rref vref_s VREF 10k

xopv VDD 0 fb_v2i VREF opout_v2i ib_opv komtrim_opamp
xv2i VDD 0 VREF opout_v2i fb_v2i GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 iref komtrim_v2i
xopc VDD 0 VREF fb_vcm opout_vcm ib_opc komtrim_opamp scale=3
xvcm VDD 0 fb_vcm opout_vcm vcm komtrim_vcmref
xbias VDD 0 iref vbn vcn ib_tia ib_opv ib_opc komtrim_bias
cw_vbn vbn 0 40f
cw_vcn vcn 0 40f

xtia VDD 0 sump sumn OUTP OUTN fbp fbn vcm ib_tia komtrim_tia
vbreakp fbp OUTP 0
vbreakn fbn OUTN 0
cw_sump sump 0 60f
cw_sumn sumn 0 60f
cloadp OUTP 0 2p
cloadn OUTN 0 2p

isp sump 0 {icm}
isn sumn 0 {icm}
