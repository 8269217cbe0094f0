module komtrim_logic (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic [7:0]  D,
  output logic [14:0] T,
  output logic [3:0]  B
);

  logic [7:0] code;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) code <= 8'd0;
    else        code <= D;

  // thermometer decoder
  always_comb
    for (int i = 0; i < 15; i++)
      T[i] = code[7:4] > i[3:0];

  // The binary lines take two buffer stages to match the decoder depth, so that no
  // line reaches the switch-driver latches before they close at the CLK rising edge.
  for (genvar i = 0; i < 4; i++) begin : binary
    logic stage;
    sky130_fd_sc_hd__buf_1 first (.A(code[i]), .X(stage));
    sky130_fd_sc_hd__buf_1 second (.A(stage), .X(B[i]));
  end

endmodule
