// okaphase_ctrl: control logic of the okaphase phase shifter.
//
// A 5-bit latch register with asynchronous clear, then the decoder from the
// latched word w to the switch gates (architecture, "Macro ports" and "State map").
//
//   STROBE  latch enable: the register follows WORD while STROBE is high and
//           holds from its falling edge (WORD's setup and hold are to that edge).
//   RST_N   low clears the register to state 0; it overrides STROBE.
//
// Decoder, k = w[4:2] (coarse state), cells i = 0..13:
//   SW1 of cell i is on iff i == k or i > k + J  (connection cell, short cells)
//   SW2 of cell i is on iff i != k
// Each output drives an inverting switch driver, so the outputs are the
// complement of "switch on": SW1_N[i] = !SW1_on(i), SW2_N[i] = !SW2_on(i).
// Fine bits: F11 = w[0], F22 = w[1], each with its complement. The bypass
// switch (on at bit 0) is driven through an inverter from F11 / F22, the
// shunt-C switch (on at bit 1) through an inverter from F11_N / F22_N.
//
// J is the number of propagating stub cells after the connection cell
// (decision D1 of the plan: J = 3, a quarter-wave stub). Cells past 13 do
// not exist, so for a large k + J no cell is short.
module okaphase_ctrl #(
    parameter int J = 3
) (
    input  logic [4:0]  WORD,
    input  logic        STROBE,
    input  logic        RST_N,
    output logic [13:0] SW1_N,
    output logic [13:0] SW2_N,
    output logic        F11,
    output logic        F11_N,
    output logic        F22,
    output logic        F22_N
);

  localparam int NCELL = 14;

  // Latch register: transparent while STROBE is high, cleared while RST_N is low.
  logic [4:0] w;

  always_latch begin
    if (!RST_N)
      w <= 5'd0;
    else if (STROBE)
      w <= WORD;
  end

  // Decoder.
  logic [2:0] k;
  assign k = w[4:2];

  always_comb begin
    for (int i = 0; i < NCELL; i++) begin
      SW1_N[i] = !((i == int'(k)) || (i > int'(k) + J));
      SW2_N[i] = !(i != int'(k));
    end
  end

  assign F11   = w[0];
  assign F11_N = !w[0];
  assign F22   = w[1];
  assign F22_N = !w[1];

endmodule
