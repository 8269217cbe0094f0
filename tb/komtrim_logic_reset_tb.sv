`timescale 1ns / 1ps

module komtrim_logic_reset_tb;

  logic        CLK = 1'bx;
  logic        RST_N = 1'bx;
  logic [7:0]  D = 8'bx;
  wire  [14:0] T;
  wire  [3:0]  B;
  wire  [14:0] thermometer;
  wire  [3:0]  binary;
  real         vod;

  komtrim_logic dut (.CLK, .RST_N, .D, .T, .B);
  komtrim_analog_model analog (.CLK, .RST_N, .T, .B, .thermometer, .binary, .vod);

  int unknowns = 0;
  int samples = 0;

  // bits are tested one by one with ===, because Icarus 13 gives $isunknown of a concatenation as 1
  task automatic sample(string when);
    int found;
    found = 0;
    for (int i = 0; i < 15; i++) begin
      if (T[i] !== 1'b0 && T[i] !== 1'b1) found++;
      if (thermometer[i] !== 1'b0 && thermometer[i] !== 1'b1) found++;
    end
    for (int i = 0; i < 4; i++) begin
      if (B[i] !== 1'b0 && B[i] !== 1'b1) found++;
      if (binary[i] !== 1'b0 && binary[i] !== 1'b1) found++;
    end
    if (vod != vod) found++;
    samples++;
    unknowns += found;
    if (found)
      $display("UNKNOWN at %0t ns, %s: T %b, B %b, latches %b %b, Vod %f", $realtime, when, T, B,
               thermometer, binary, vod);
  endtask

  // The register and the latches start unknown. The checks run while reset is held, with CLK
  // and D unknown, low, high and moving, and once more after its release before any rising edge.
  initial begin
    #10ns;
    RST_N = 1'b0;
    #2ns sample("reset asserted, CLK and D unknown");
    #10ns CLK = 1'b1;
    #2ns sample("CLK high");
    #10ns CLK = 1'b0;
    #2ns sample("CLK low");
    #10ns D = 8'hff;
    #2ns sample("D high");
    repeat (4) begin
      #10ns CLK = 1'b1;
      #2ns sample("clock running");
      #10ns CLK = 1'b0;
      D = ~D;
      #2ns sample("clock running");
    end
    #10ns CLK = 1'bx;
    D = 8'bx;
    #2ns sample("CLK unknown again");
    #10ns CLK = 1'b1;
    #2ns sample("CLK high");
    #10ns RST_N = 1'b1;
    #2ns sample("reset released with CLK high");
    #10ns CLK = 1'b0;
    D = 8'h5a;
    #2ns sample("first falling edge after release");

    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
