// Latch register and decoder from WORD to the switch drivers of okaphase.
module okaphase_ctrl #(
    parameter int J = 3                // propagating stub cells
) (
    input  logic [4:0]  WORD,
    input  logic        STROBE,        // latch enable, WORD held from its fall
    input  logic        RST_N,         // clears to state 0, overrides STROBE
    output logic [13:0] SW1_N,         // to inverting drivers, so active low
    output logic [13:0] SW2_N,
    output logic        F11,
    output logic        F11_N,
    output logic        F22,
    output logic        F22_N
);

  localparam int NCELL = 14;

  // REGISTER
  logic [4:0] w;

  always_latch begin
    if (!RST_N)
      w <= 5'd0;
    else if (STROBE)
      w <= WORD;
  end

  // DECODER
  logic [2:0] k;
  assign k = w[4:2];

  // SW1 on in the connection cell and the short cells, SW2 on everywhere else
  always_comb begin
    for (int i = 0; i < NCELL; i++) begin
      SW1_N[i] = !((i == int'(k)) || (i > int'(k) + J));
      SW2_N[i] = !(i != int'(k));
    end
  end

  // FINE BITS
  assign F11   = w[0];
  assign F11_N = !w[0];
  assign F22   = w[1];
  assign F22_N = !w[1];

endmodule
