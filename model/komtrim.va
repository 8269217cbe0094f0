`include "constants.vams"
`include "disciplines.vams"

// logic level of a pin, 0 to 1, against half the supply
`define LEVEL(pin) (0.5*(1 + tanh((V(pin, VSS) - 0.5*V(VDD, VSS))/vedge)))

// a latch as a node that follows its input through a conductance that the clock opens
// and closes; reset pulls it to the code-0 side
`define LATCH(q, d, open) I(q) <+ clatch*ddt(V(q)) - (gon*(open) + goff)*((d) - V(q)) + gon*reset*V(q);

// bit value of a latch node
`define BIT(q) (0.5*(1 + tanh((V(q) - 0.5)/0.05)))

// thermometer line i of the upper nibble
`define LINE(i) min(1.0, max(0.0, nibble - (i)))

module komtrim(VDD, VSS, VREF, CLK, RST_N, D7, D6, D5, D4, D3, D2, D1, D0,
               GTRIM4, GTRIM3, GTRIM2, GTRIM1, GTRIM0,
               OTRIM5, OTRIM4, OTRIM3, OTRIM2, OTRIM1, OTRIM0, OUTP, OUTN);
  inout VDD, VSS, VREF, CLK, RST_N, D7, D6, D5, D4, D3, D2, D1, D0;
  inout GTRIM4, GTRIM3, GTRIM2, GTRIM1, GTRIM0, OTRIM5, OTRIM4, OTRIM3, OTRIM2, OTRIM1, OTRIM0;
  inout OUTP, OUTN;
  electrical VDD, VSS, VREF, CLK, RST_N, D7, D6, D5, D4, D3, D2, D1, D0;
  electrical GTRIM4, GTRIM3, GTRIM2, GTRIM1, GTRIM0, OTRIM5, OTRIM4, OTRIM3, OTRIM2, OTRIM1, OTRIM0;
  electrical OUTP, OUTN;

  // code register, master and slave, and the switch-driver latches
  electrical m7, m6, m5, m4, m3, m2, m1, m0;
  electrical s7, s6, s5, s4, s3, s2, s1, s0;
  electrical l7, l6, l5, l4, l3, l2, l1, l0;
  // differential output
  electrical vod;

  // reference and array, at VREF = vref_nominal and GTRIM 16
  parameter real vref_nominal = 0.6;
  parameter real iunit = 0.5e-6 from (0:inf);
  parameter real gain_step = 0.0025;
  parameter real wt0 = 16, wt1 = 16, wt2 = 16, wt3 = 16, wt4 = 16, wt5 = 16, wt6 = 16, wt7 = 16;
  parameter real wt8 = 16, wt9 = 16, wt10 = 16, wt11 = 16, wt12 = 16, wt13 = 16, wt14 = 16;
  parameter real wb3 = 8, wb2 = 4, wb1 = 2, wb0 = 1;
  parameter real otrim_step = 1 from [0:inf);

  // transimpedance stage: Vod = vos + r1 di + r2 di^2 + r3 di^3, di = I(SUMP) - I(SUMN)
  parameter real r1 = 4.6875e3 from (0:inf);
  parameter real r2 = 0;
  parameter real r3 = 0;
  parameter real vos = 0;
  parameter real vcm_ratio = 1.5;
  parameter real voc_error = 0;
  parameter real tau = 12e-9 from (0:inf);
  parameter real slew_rate = 8e6 from (0:inf);

  // edges and latches
  parameter real vedge = 0.02 from (0:inf);
  parameter real clatch = 1e-15 from (0:inf);
  parameter real gon = 1e-5 from (0:inf);
  parameter real goff = 1e-14 from (0:inf);

  real clock_low, clock_high, reset;
  real nibble, binary, gtrim, otrim_magnitude, otrim_sign, gain;
  real units_p, units_n, units_all, isum_p, isum_n, di, vtarget, vcm;
  real cnode;

  analog begin
    clock_high = `LEVEL(CLK);
    clock_low = 1 - clock_high;
    reset = 1 - `LEVEL(RST_N);

    // register: master open while CLK is low, slave while it is high
    `LATCH(m7, `LEVEL(D7), clock_low)
    `LATCH(m6, `LEVEL(D6), clock_low)
    `LATCH(m5, `LEVEL(D5), clock_low)
    `LATCH(m4, `LEVEL(D4), clock_low)
    `LATCH(m3, `LEVEL(D3), clock_low)
    `LATCH(m2, `LEVEL(D2), clock_low)
    `LATCH(m1, `LEVEL(D1), clock_low)
    `LATCH(m0, `LEVEL(D0), clock_low)
    `LATCH(s7, `BIT(m7), clock_high)
    `LATCH(s6, `BIT(m6), clock_high)
    `LATCH(s5, `BIT(m5), clock_high)
    `LATCH(s4, `BIT(m4), clock_high)
    `LATCH(s3, `BIT(m3), clock_high)
    `LATCH(s2, `BIT(m2), clock_high)
    `LATCH(s1, `BIT(m1), clock_high)
    `LATCH(s0, `BIT(m0), clock_high)

    // switch drivers: open while CLK is low
    `LATCH(l7, `BIT(s7), clock_low)
    `LATCH(l6, `BIT(s6), clock_low)
    `LATCH(l5, `BIT(s5), clock_low)
    `LATCH(l4, `BIT(s4), clock_low)
    `LATCH(l3, `BIT(s3), clock_low)
    `LATCH(l2, `BIT(s2), clock_low)
    `LATCH(l1, `BIT(s1), clock_low)
    `LATCH(l0, `BIT(s0), clock_low)

    // units steered to SUMP
    nibble = 8*`BIT(l7) + 4*`BIT(l6) + 2*`BIT(l5) + `BIT(l4);
    binary = wb3*`BIT(l3) + wb2*`BIT(l2) + wb1*`BIT(l1) + wb0*`BIT(l0);
    units_p = wt0*`LINE(0) + wt1*`LINE(1) + wt2*`LINE(2) + wt3*`LINE(3) + wt4*`LINE(4)
            + wt5*`LINE(5) + wt6*`LINE(6) + wt7*`LINE(7) + wt8*`LINE(8) + wt9*`LINE(9)
            + wt10*`LINE(10) + wt11*`LINE(11) + wt12*`LINE(12) + wt13*`LINE(13) + wt14*`LINE(14)
            + binary;
    units_all = wt0 + wt1 + wt2 + wt3 + wt4 + wt5 + wt6 + wt7 + wt8 + wt9 + wt10 + wt11 + wt12 + wt13 + wt14
              + wb3 + wb2 + wb1 + wb0;
    units_n = units_all - units_p;

    // reference current from VREF and the gain trim
    gtrim = 16*`LEVEL(GTRIM4) + 8*`LEVEL(GTRIM3) + 4*`LEVEL(GTRIM2) + 2*`LEVEL(GTRIM1) + `LEVEL(GTRIM0);
    gain = (1 + gain_step*(gtrim - 16))*V(VREF, VSS)/vref_nominal;

    // offset trim, sign low sinks from SUMP
    otrim_magnitude = 16*`LEVEL(OTRIM4) + 8*`LEVEL(OTRIM3) + 4*`LEVEL(OTRIM2) + 2*`LEVEL(OTRIM1) + `LEVEL(OTRIM0);
    otrim_sign = 1 - 2*`LEVEL(OTRIM5);

    isum_p = iunit*gain*(units_p + 0.5*otrim_step*otrim_magnitude*(1 + otrim_sign));
    isum_n = iunit*gain*(units_n + 0.5*otrim_step*otrim_magnitude*(1 - otrim_sign));
    di = isum_p - isum_n;
    vtarget = vos + r1*di + r2*di*di + r3*di*di*di;

    // first-order settling, slew_rate limited
    cnode = 1e-12;
    I(vod) <+ cnode*ddt(V(vod)) - cnode*slew_rate*tanh((vtarget - V(vod))/(slew_rate*tau));

    vcm = vcm_ratio*V(VREF, VSS) + voc_error;
    V(OUTP, VSS) <+ vcm + 0.5*V(vod);
    V(OUTN, VSS) <+ vcm - 0.5*V(vod);
  end
endmodule
