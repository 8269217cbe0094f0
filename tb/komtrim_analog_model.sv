`timescale 1ns / 1ps

module komtrim_swdrv_model (
  input  logic CLK,
  input  logic RST_N,
  input  logic D,
  output logic Q
);

  always_latch
    if (!RST_N)    Q = 1'b0;
    else if (!CLK) Q = D;

endmodule

module komtrim_analog_model (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic [14:0] T,
  input  logic [3:0]  B,
  output wire  [14:0] thermometer,
  output wire  [3:0]  binary,
  output real         vod
);

  localparam real LSB = 4.6875e-3;

  for (genvar i = 0; i < 15; i++) begin : thermometer_driver
    komtrim_swdrv_model latch (.CLK(CLK), .RST_N(RST_N), .D(T[i]), .Q(thermometer[i]));
  end

  for (genvar i = 0; i < 4; i++) begin : binary_driver
    komtrim_swdrv_model latch (.CLK(CLK), .RST_N(RST_N), .D(B[i]), .Q(binary[i]));
  end

  // an unknown switch gives a NaN, so that every Vod check on it fails
  always @(thermometer or binary)
    if ($isunknown(thermometer) || $isunknown(binary))
      vod = 0.0 / 0.0;
    else
      vod = (16 * $countones(thermometer) + binary - 127.5) * LSB;

endmodule
