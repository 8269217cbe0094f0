* trim pins from the params gtrim and otrim (signed), each through 1 kohm

.param gtrim=16 otrim=0
.param otrim_mag={abs(otrim)}

* gain trim, binary
vg4 g4_s 0 {vdd*(floor(gtrim/16) - 2*floor(gtrim/32))}
vg3 g3_s 0 {vdd*(floor(gtrim/8) - 2*floor(gtrim/16))}
vg2 g2_s 0 {vdd*(floor(gtrim/4) - 2*floor(gtrim/8))}
vg1 g1_s 0 {vdd*(floor(gtrim/2) - 2*floor(gtrim/4))}
vg0 g0_s 0 {vdd*(gtrim - 2*floor(gtrim/2))}
rg4 g4_s GTRIM4 1k
rg3 g3_s GTRIM3 1k
rg2 g2_s GTRIM2 1k
rg1 g1_s GTRIM1 1k
rg0 g0_s GTRIM0 1k

* offset trim, sign and magnitude (sign high sinks from SUMN)
vo5 o5_s 0 {vdd*(otrim < 0)}
vo4 o4_s 0 {vdd*(floor(otrim_mag/16) - 2*floor(otrim_mag/32))}
vo3 o3_s 0 {vdd*(floor(otrim_mag/8) - 2*floor(otrim_mag/16))}
vo2 o2_s 0 {vdd*(floor(otrim_mag/4) - 2*floor(otrim_mag/8))}
vo1 o1_s 0 {vdd*(floor(otrim_mag/2) - 2*floor(otrim_mag/4))}
vo0 o0_s 0 {vdd*(otrim_mag - 2*floor(otrim_mag/2))}
ro5 o5_s OTRIM5 1k
ro4 o4_s OTRIM4 1k
ro3 o3_s OTRIM3 1k
ro2 o2_s OTRIM2 1k
ro1 o1_s OTRIM1 1k
ro0 o0_s OTRIM0 1k
