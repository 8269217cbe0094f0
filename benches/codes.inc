* decoded lines from the voltage of node code, each through 1 kohm
* Between integer codes each line moves linearly, so a code swept in time gives no jumps.

bt14 t14_s 0 v={vdd*min(1, max(0, v(code) - 239))}
bt13 t13_s 0 v={vdd*min(1, max(0, v(code) - 223))}
bt12 t12_s 0 v={vdd*min(1, max(0, v(code) - 207))}
bt11 t11_s 0 v={vdd*min(1, max(0, v(code) - 191))}
bt10 t10_s 0 v={vdd*min(1, max(0, v(code) - 175))}
bt9 t9_s 0 v={vdd*min(1, max(0, v(code) - 159))}
bt8 t8_s 0 v={vdd*min(1, max(0, v(code) - 143))}
bt7 t7_s 0 v={vdd*min(1, max(0, v(code) - 127))}
bt6 t6_s 0 v={vdd*min(1, max(0, v(code) - 111))}
bt5 t5_s 0 v={vdd*min(1, max(0, v(code) - 95))}
bt4 t4_s 0 v={vdd*min(1, max(0, v(code) - 79))}
bt3 t3_s 0 v={vdd*min(1, max(0, v(code) - 63))}
bt2 t2_s 0 v={vdd*min(1, max(0, v(code) - 47))}
bt1 t1_s 0 v={vdd*min(1, max(0, v(code) - 31))}
bt0 t0_s 0 v={vdd*min(1, max(0, v(code) - 15))}
bb3 b3_s 0 v={vdd*((floor((floor(v(code)))/8) - 2*floor((floor(v(code)))/16)) + (v(code)-floor(v(code)))*((floor((floor(v(code))+1)/8) - 2*floor((floor(v(code))+1)/16)) - (floor((floor(v(code)))/8) - 2*floor((floor(v(code)))/16))))}
bb2 b2_s 0 v={vdd*((floor((floor(v(code)))/4) - 2*floor((floor(v(code)))/8)) + (v(code)-floor(v(code)))*((floor((floor(v(code))+1)/4) - 2*floor((floor(v(code))+1)/8)) - (floor((floor(v(code)))/4) - 2*floor((floor(v(code)))/8))))}
bb1 b1_s 0 v={vdd*((floor((floor(v(code)))/2) - 2*floor((floor(v(code)))/4)) + (v(code)-floor(v(code)))*((floor((floor(v(code))+1)/2) - 2*floor((floor(v(code))+1)/4)) - (floor((floor(v(code)))/2) - 2*floor((floor(v(code)))/4))))}
bb0 b0_s 0 v={vdd*((floor((floor(v(code)))/1) - 2*floor((floor(v(code)))/2)) + (v(code)-floor(v(code)))*((floor((floor(v(code))+1)/1) - 2*floor((floor(v(code))+1)/2)) - (floor((floor(v(code)))/1) - 2*floor((floor(v(code)))/2))))}
rt14 t14_s T14 1k
rt13 t13_s T13 1k
rt12 t12_s T12 1k
rt11 t11_s T11 1k
rt10 t10_s T10 1k
rt9 t9_s T9 1k
rt8 t8_s T8 1k
rt7 t7_s T7 1k
rt6 t6_s T6 1k
rt5 t5_s T5 1k
rt4 t4_s T4 1k
rt3 t3_s T3 1k
rt2 t2_s T2 1k
rt1 t1_s T1 1k
rt0 t0_s T0 1k
rb3 b3_s B3 1k
rb2 b2_s B2 1k
rb1 b1_s B1 1k
rb0 b0_s B0 1k
