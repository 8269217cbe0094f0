`timescale 1ns / 1ps

module komtrim_logic_tb;

  localparam realtime HALF = 50ns;
  localparam realtime SETTLE = 5ns;
  localparam realtime LATE = 45ns;
  localparam real LSB = 4.6875e-3;
  localparam real TOLERANCE = 1e-9;
  localparam int REPORTED = 30;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b1;
  logic [7:0]  D = 8'd0;
  wire  [14:0] T;
  wire  [3:0]  B;
  wire  [14:0] thermometer;
  wire  [3:0]  binary;
  real         vod;

  komtrim_logic dut (.CLK, .RST_N, .D, .T, .B);
  komtrim_analog_model analog (.CLK, .RST_N, .T, .B, .thermometer, .binary, .vod);

  int checks = 0;
  int failures = 0;
  int registered = 0;
  int switched = 0;
  bit held = 0;
  realtime rise = 0, fall = 0, line_change = 0, vod_change = 0, asserted = 0;

  // 10 MHz clock on a fixed grid
  // The edge time is stored by this process before CLK moves, so that a process woken by the
  // edge never reads the previous one.
  initial forever begin
    #HALF;
    if (!held) begin
      if (CLK) fall = $realtime;
      else     rise = $realtime;
      CLK = ~CLK;
    end
  end

  always @(T or B) line_change = $realtime;
  always @(vod) vod_change = $realtime;

  function automatic real ideal(int code);
    return (code - 127.5) * LSB;
  endfunction

  function automatic logic [14:0] decoded(int code);
    for (int i = 0; i < 15; i++)
      decoded[i] = (code >> 4) > i;
  endfunction

  task automatic at_time(realtime moment);
    #(moment - $realtime);
  endtask

  task automatic check(bit pass, string what);
    checks++;
    if (!pass) begin
      failures++;
      if (failures <= REPORTED)
        $display("FAIL at %0t ns: %s", $realtime, what);
    end
  endtask

  task automatic check_lines(int code, string when);
    logic [14:0] expected;
    logic [7:0] value;
    expected = decoded(code);
    value = code;
    for (int i = 0; i < 15; i++)
      check(T[i] === expected[i], $sformatf("%s, code %0d: T%0d is %b", when, code, i, T[i]));
    for (int i = 0; i < 4; i++)
      check(B[i] === value[i], $sformatf("%s, code %0d: B%0d is %b", when, code, i, B[i]));
  endtask

  task automatic check_switches(int code, string when);
    logic [14:0] expected;
    logic [7:0] value;
    expected = decoded(code);
    value = code;
    for (int i = 0; i < 15; i++)
      check(thermometer[i] === expected[i],
            $sformatf("%s, code %0d: latch of T%0d holds %b", when, code, i, thermometer[i]));
    for (int i = 0; i < 4; i++)
      check(binary[i] === value[i],
            $sformatf("%s, code %0d: latch of B%0d holds %b", when, code, i, binary[i]));
  endtask

  // a NaN from an unknown switch fails both comparisons
  task automatic check_vod(int code, string when);
    check(vod > ideal(code) - TOLERANCE && vod < ideal(code) + TOLERANCE,
          $sformatf("%s: Vod is %.6f V, code %0d gives %.6f V", when, vod, code, ideal(code)));
  endtask

  task automatic check_reset(string when);
    check_lines(0, when);
    check_switches(0, when);
    check_vod(0, when);
    check(line_change <= asserted + 2ns, $sformatf("%s: lines moved %0t ns after reset", when, line_change - asserted));
  endtask

  // One clock period: D moves while CLK is low and again while it is high. The lines must move
  // only at the rising edge and Vod only at the falling edge after it. Starts while CLK is low,
  // at most 10 ns after the falling edge.
  task automatic apply(int code);
    realtime start;
    bit lines_move, vod_moves;
    start = $realtime;
    lines_move = decoded(code) != decoded(registered) || code[3:0] != registered[3:0];
    vod_moves = code != switched;

    D = code;
    at_time(fall + LATE);
    check_lines(registered, "CLK low, D moved");
    check(line_change < start, $sformatf("code %0d: lines moved at %0t ns with CLK low", code, line_change));
    check_vod(switched, "CLK low, D moved");

    @(posedge CLK);
    at_time(rise + SETTLE);
    check_lines(code, "after the rising edge");
    if (lines_move)
      check(line_change >= rise, $sformatf("code %0d: lines moved at %0t ns, before the rising edge", code, line_change));
    else
      check(line_change < start, $sformatf("code %0d: lines moved at %0t ns for the same code", code, line_change));
    check_vod(switched, "CLK high, latches closed");
    check(vod_change < rise, $sformatf("code %0d: Vod moved at %0t ns, at the rising edge", code, vod_change));

    D = ~code;
    at_time(rise + LATE);
    check_lines(code, "CLK high, D moved");
    check(line_change <= rise + SETTLE, $sformatf("code %0d: lines moved at %0t ns with CLK high", code, line_change));
    check_vod(switched, "before the falling edge");
    check(vod_change < rise, $sformatf("code %0d: Vod moved at %0t ns with CLK high", code, vod_change));

    @(negedge CLK);
    at_time(fall + SETTLE);
    check_switches(code, "after the falling edge");
    check_vod(code, "after the falling edge");
    if (vod_moves)
      check(vod_change == fall, $sformatf("code %0d: Vod moved at %0t ns, falling edge at %0t ns", code, vod_change, fall));
    else
      check(vod_change < rise, $sformatf("code %0d: Vod moved at %0t ns for the same code", code, vod_change));

    registered = code;
    switched = code;
  endtask

  task automatic assert_reset(string when);
    RST_N = 1'b0;
    asserted = $realtime;
    #2ns;
    check_reset(when);
  endtask

  task automatic release_reset(string when);
    RST_N = 1'b1;
    #2ns;
    check_reset(when);
  endtask

  // reset asserted and released with CLK low, clock running
  task automatic reset_clock_low(int code);
    at_time(fall + 15ns);
    assert_reset($sformatf("from code %0d, asserted with CLK low", code));
    D = code;
    repeat (2) begin
      @(posedge CLK);
      at_time(rise + SETTLE);
      check_reset("CLK high in reset");
      D = ~code;
      @(negedge CLK);
      at_time(fall + SETTLE);
      check_reset("CLK low in reset");
      D = code;
    end
    release_reset("released with CLK low");
  endtask

  // reset asserted and released with CLK held high
  task automatic reset_clock_held(int code);
    D = code;
    @(posedge CLK);
    held = 1;
    at_time(rise + 20ns);
    assert_reset($sformatf("from code %0d, asserted with CLK held high", code));
    D = ~code;
    #100ns;
    check_reset("CLK held high in reset, D moved");
    release_reset("released with CLK held high");
    D = code;
    #100ns;
    check_reset("CLK held high after release");
    held = 0;
    @(negedge CLK);
    at_time(fall + SETTLE);
    check_reset("first falling edge after release");
  endtask

  // reset asserted and released with CLK high, clock running
  task automatic reset_clock_high(int code);
    D = code;
    @(posedge CLK);
    at_time(rise + 20ns);
    assert_reset($sformatf("from code %0d, asserted with CLK high", code));
    @(negedge CLK);
    at_time(fall + SETTLE);
    check_reset("CLK low in reset");
    D = ~code;
    @(posedge CLK);
    at_time(rise + 20ns);
    release_reset("released with CLK high");
    @(negedge CLK);
    at_time(fall + SETTLE);
    check_reset("falling edge after release");
  endtask

  initial begin
    #10ns;
    assert_reset("power-up");
    #20ns;
    release_reset("power-up release");
    @(negedge CLK);
    #1ns;

    // every code, each after its complement
    for (int code = 0; code < 256; code++) begin
      apply(255 - code);
      apply(code);
    end

    // reset from every code
    for (int code = 0; code < 256; code++) begin
      apply(code);
      case (code % 3)
        0: reset_clock_low(code);
        1: reset_clock_held(code);
        2: reset_clock_high(code);
      endcase
      registered = 0;
      switched = 0;
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1ms;
    $display("FAIL: the bench did not finish within 1 ms");
    $finish;
  end

endmodule
