// Decoder bench testbench: okaphase_ctrl (RTL, or the mapped netlist with
// +define+GATE) against the configuration rule, for all 32 words.
//
// Defines: GATE (instantiate the mapped netlist, which has no parameter),
//          VIEW  (a string naming the view in the printed lines),
//          CTRL_J (J of the rule and of the RTL; 3 unless given).
//
// Per word w, in this order:
//   word   STROBE high, WORD = w: after settling, the 32 outputs equal the rule's
//          for w (the register is transparent, the state arrives from the rise).
//   hold   STROBE falls; WORD then goes to ~w while STROBE stays low: the outputs
//          still equal w's, and none of them moves in the window.
//   reset  STROBE low, WORD = 31: RST_N pulses low; the outputs go to state 0's
//          and stay there, without moving, after RST_N rises. Then RST_N low with
//          STROBE high and WORD = 31: state 0 (the clear overrides the enable).
// A failing output prints one line:
//   FAIL <check> view=<view> word=<w> output=<name> expected=<0|1> got=<value>
// and a line TB_END ... closes a run that reached its end.

`timescale 1ns / 1ps

`ifndef VIEW
`define VIEW "rtl"
`endif
`ifndef CTRL_J
`define CTRL_J 3
`endif

module decoder_tb;

  localparam int J = `CTRL_J;
  localparam int NCELL = 14;
  // Settling time after each input change. The mapped netlist runs with unit
  // (1 ns) delays per primitive; its deepest path is a few primitives.
  localparam time T = 50ns;

  logic [4:0] WORD;
  logic STROBE;
  logic RST_N;
  wire [13:0] SW1_N;
  wire [13:0] SW2_N;
  wire F11, F11_N, F22, F22_N;

`ifdef GATE
  okaphase_ctrl dut (
`else
  okaphase_ctrl #(.J(J)) dut (
`endif
      .WORD(WORD), .STROBE(STROBE), .RST_N(RST_N),
      .SW1_N(SW1_N), .SW2_N(SW2_N),
      .F11(F11), .F11_N(F11_N), .F22(F22), .F22_N(F22_N));

  // All 32 outputs in one vector: [13:0] SW1_N, [27:14] SW2_N, then F11, F11_N, F22, F22_N.
  wire [31:0] outs = {F22_N, F22, F11_N, F11, SW2_N, SW1_N};

  function automatic string out_name(input int b);
    if (b < 14) return $sformatf("SW1_N[%0d]", b);
    if (b < 28) return $sformatf("SW2_N[%0d]", b - 14);
    case (b)
      28: return "F11";
      29: return "F11_N";
      30: return "F22";
      default: return "F22_N";
    endcase
  endfunction

  // The configuration rule, from the cell modes of the architecture's state map:
  // cell i is the connection cell if i = k, propagates if i < k or
  // k < i <= k + J (the stub), and is short if i > k + J. SW1 (series) is on in
  // the connection and short modes, SW2 (shunt) in the propagation and short
  // modes. Each output is the complement of "switch on" (inverting drivers).
  // Fine bits: the 11.25 deg bit is w's bit 0, the 22.5 deg bit its bit 1.
  typedef enum int {CONNECTION, PROPAGATION, SHORT} mode_t;

  function automatic mode_t cell_mode(input int w, input int i);
    int k = w / 4;
    if (i == k) return CONNECTION;
    if (i < k) return PROPAGATION;
    if (i - k <= J) return PROPAGATION;
    return SHORT;
  endfunction

  function automatic logic [31:0] expected(input int w);
    logic [31:0] e;
    for (int i = 0; i < NCELL; i++) begin
      mode_t m = cell_mode(w, i);
      e[i]      = !(m == CONNECTION || m == SHORT);   // SW1_N[i]
      e[14 + i] = !(m == PROPAGATION || m == SHORT);  // SW2_N[i]
    end
    e[28] = (w % 2) == 1;           // F11
    e[29] = (w % 2) == 0;           // F11_N
    e[30] = ((w / 2) % 2) == 1;     // F22
    e[31] = ((w / 2) % 2) == 0;     // F22_N
    return e;
  endfunction

  int n_fail_lines = 0;
  int n_words_done = 0;

  task automatic check(input string what, input int w, input logic [31:0] e);
    for (int b = 0; b < 32; b++) begin
      if (outs[b] !== e[b]) begin
        $display("FAIL %s view=%s word=%0d output=%s expected=%b got=%b",
                 what, `VIEW, w, out_name(b), e[b], outs[b]);
        n_fail_lines++;
      end
    end
  endtask

  // Output-movement monitor: while a window is open, any change of any output
  // is a failure of that window's check.
  logic  window_open = 0;
  string window_what;
  int    window_word;
  logic [31:0] window_last;

  always @(outs) begin
    if (window_open) begin
      for (int b = 0; b < 32; b++) begin
        if (outs[b] !== window_last[b]) begin
          $display("FAIL %s view=%s word=%0d output=%s expected=%b got=%b (moved at %0t)",
                   window_what, `VIEW, window_word, out_name(b), window_last[b], outs[b], $time);
          n_fail_lines++;
        end
      end
      window_last = outs;
    end
  end

  task automatic open_window(input string what, input int w, input logic [31:0] e);
    window_what = what;
    window_word = w;
    window_last = e;
    window_open = 1;
  endtask

  task automatic close_window();
    window_open = 0;
  endtask

  initial begin
    // Sanity of the rule itself: one connection cell per state, SW2 off there only.
    for (int w = 0; w < 32; w++) begin
      int n_conn;
      n_conn = 0;
      for (int i = 0; i < NCELL; i++) if (cell_mode(w, i) == CONNECTION) n_conn++;
      if (n_conn != 1) begin
        $display("ERROR: rule gives %0d connection cells for word %0d", n_conn, w);
        $fatal(1);
      end
    end

    WORD = 5'd0;
    STROBE = 1'b0;
    RST_N = 1'b0;
    #T;
    RST_N = 1'b1;
    #T;

    for (int w = 0; w < 32; w++) begin
      // word: transparent load.
      WORD = w[4:0];
      #T;
      STROBE = 1'b1;
      #T;
      check("word", w, expected(w));

      // hold: STROBE falls, then WORD moves to its inverse while STROBE is low.
      STROBE = 1'b0;
      #T;
      check("hold", w, expected(w));
      open_window("hold", w, expected(w));
      WORD = ~w[4:0];
      #T;
      close_window();
      check("hold", w, expected(w));

      // reset with STROBE low and WORD = 31.
      WORD = 5'd31;
      #T;
      RST_N = 1'b0;
      #T;
      check("reset", w, expected(0));
      RST_N = 1'b1;
      open_window("reset", w, expected(0));
      #T;
      close_window();
      check("reset", w, expected(0));

      // reset overrides STROBE: RST_N low while STROBE is high, WORD = 31.
      RST_N = 1'b0;
      #T;
      STROBE = 1'b1;
      #T;
      check("reset", w, expected(0));
      STROBE = 1'b0;
      #T;
      RST_N = 1'b1;
      #T;
      check("reset", w, expected(0));

      n_words_done++;
    end

    $display("TB_END view=%s J=%0d words=%0d fail_lines=%0d", `VIEW, J, n_words_done, n_fail_lines);
    $finish;
  end

  // A run that hangs does not reach TB_END.
  initial begin
    #100us;
    $display("ERROR: time-out");
    $fatal(1);
  end

endmodule
