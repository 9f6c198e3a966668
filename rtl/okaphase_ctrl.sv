// Latch register and decoder from WORD to the switch drivers of okaphase, and the
// attenuation code of the gain control (architecture, "Gain control", A3 and A4).
module okaphase_ctrl #(
    parameter int J = 3                // propagating stub cells
) (
    input  logic [4:0]  WORD,
    input  logic [3:0]  ATT,           // attenuation a = 0..15, 0.5 dB a step
    input  logic        EQ,            // high: a takes the phase state's equalising code too
    input  logic        STROBE,        // latch enable, WORD, ATT and EQ held from its fall
    input  logic        RST_N,         // clears to state 0 and a = 0, overrides STROBE
    output logic [13:0] SW1_N,         // to inverting drivers, so active low
    output logic [13:0] SW2_N,
    output logic        F11,
    output logic        F11_N,
    output logic        F22,
    output logic        F22_N,
    output logic [3:0]  AT,            // bit b high: the 0.5 x 2^b dB bit in its pad state
    output logic [3:0]  AT_N
);

  localparam int NCELL = 14;

  // eq_code(w): the equalising code E(w) of phase state w, generated from the sparams run at tt
  `include "gen/okaphase_eq_table.svh"

  // ATTENUATION CODE, ahead of the latches (design review P3): the sum and the clamp are
  // formed from the pins, so the latch-to-output paths stay as short as the decoder's.
  logic [4:0] sum;
  logic [3:0] a_next;

  always_comb begin
    sum    = {1'b0, ATT} + {1'b0, eq_code(WORD)};
    a_next = !EQ ? ATT : (sum[4] ? 4'd15 : sum[3:0]);
  end

  // REGISTER
  logic [4:0] w;
  logic [3:0] a;

  always_latch begin
    if (!RST_N) begin
      w <= 5'd0;
      a <= 4'd0;
    end else if (STROBE) begin
      w <= WORD;
      a <= a_next;
    end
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

  // ATTENUATOR BITS, each to an inverting driver pair as the fine bits
  assign AT   = a;
  assign AT_N = ~a;

endmodule
