* decoded lines from the param code, each through 1 kohm

.param code=128
vcode code 0 {code}
bt14 t14_s 0 v={vdd*(floor((v(code)+0.5)/16) > 14)}
bt13 t13_s 0 v={vdd*(floor((v(code)+0.5)/16) > 13)}
bt12 t12_s 0 v={vdd*(floor((v(code)+0.5)/16) > 12)}
bt11 t11_s 0 v={vdd*(floor((v(code)+0.5)/16) > 11)}
bt10 t10_s 0 v={vdd*(floor((v(code)+0.5)/16) > 10)}
bt9 t9_s 0 v={vdd*(floor((v(code)+0.5)/16) > 9)}
bt8 t8_s 0 v={vdd*(floor((v(code)+0.5)/16) > 8)}
bt7 t7_s 0 v={vdd*(floor((v(code)+0.5)/16) > 7)}
bt6 t6_s 0 v={vdd*(floor((v(code)+0.5)/16) > 6)}
bt5 t5_s 0 v={vdd*(floor((v(code)+0.5)/16) > 5)}
bt4 t4_s 0 v={vdd*(floor((v(code)+0.5)/16) > 4)}
bt3 t3_s 0 v={vdd*(floor((v(code)+0.5)/16) > 3)}
bt2 t2_s 0 v={vdd*(floor((v(code)+0.5)/16) > 2)}
bt1 t1_s 0 v={vdd*(floor((v(code)+0.5)/16) > 1)}
bt0 t0_s 0 v={vdd*(floor((v(code)+0.5)/16) > 0)}
bb3 b3_s 0 v={vdd*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))}
bb2 b2_s 0 v={vdd*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))}
bb1 b1_s 0 v={vdd*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))}
bb0 b0_s 0 v={vdd*(floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2))}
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

