// Testbench of okaphase_ctrl against the configuration rule and the attenuation rule, every
// control word: 32 WORD x 16 ATT x 2 EQ.

`timescale 1ns / 1ps

`ifndef VIEW
`define VIEW "rtl"
`endif
`ifndef CTRL_J
`define CTRL_J 3
`endif
`ifndef EQ_HEX
`define EQ_HEX "rtl/gen/okaphase_eq_table.hex"
`endif

module decoder_tb;

  localparam int J = `CTRL_J;
  localparam int NCELL = 14;
  localparam int NOUT = 40;
  // Settling time after each input change. The mapped netlist runs with unit
  // (1 ns) delays per primitive; its deepest path is a few primitives.
  localparam time T = 50ns;

  logic [4:0] WORD;
  logic [3:0] ATT;
  logic EQ;
  logic STROBE;
  logic RST_N;
  wire [13:0] SW1_N;
  wire [13:0] SW2_N;
  wire F11, F11_N, F22, F22_N;
  wire [3:0] AT, AT_N;

`ifdef GATE
  okaphase_ctrl dut (
`else
  okaphase_ctrl #(.J(J)) dut (
`endif
      .WORD(WORD), .ATT(ATT), .EQ(EQ), .STROBE(STROBE), .RST_N(RST_N),
      .SW1_N(SW1_N), .SW2_N(SW2_N),
      .F11(F11), .F11_N(F11_N), .F22(F22), .F22_N(F22_N),
      .AT(AT), .AT_N(AT_N));

  // All 40 outputs in one vector: [13:0] SW1_N, [27:14] SW2_N, then F11, F11_N, F22, F22_N
  // (the phase outputs, [31:0]), then [35:32] AT and [39:36] AT_N (the attenuator's).
  wire [NOUT-1:0] outs = {AT_N, AT, F22_N, F22, F11_N, F11, SW2_N, SW1_N};

  function automatic string out_name(input int b);
    if (b < 14) return $sformatf("SW1_N[%0d]", b);
    if (b < 28) return $sformatf("SW2_N[%0d]", b - 14);
    if (b >= 36) return $sformatf("AT_N[%0d]", b - 36);
    if (b >= 32) return $sformatf("AT[%0d]", b - 32);
    case (b)
      28: return "F11";
      29: return "F11_N";
      30: return "F22";
      default: return "F22_N";
    endcase
  endfunction

  // EQUALISING TABLE E(w), from the generated hex file
  logic [3:0] etab [0:31];

  // CONFIGURATION RULE
  // SW1 on in connection and short cells, SW2 in propagation and short cells
  typedef enum int {CONNECTION, PROPAGATION, SHORT} mode_t;

  function automatic mode_t cell_mode(input int w, input int i);
    int k = w / 4;
    if (i == k) return CONNECTION;
    if (i < k) return PROPAGATION;
    if (i - k <= J) return PROPAGATION;
    return SHORT;
  endfunction

  // ATTENUATION RULE: a = EQ ? min(15, ATT + E(w)) : ATT
  function automatic int att_rule(input int w, input int att, input int eq);
    int s;
    if (eq == 0) return att;
    s = att + int'(etab[w]);
    return (s > 15) ? 15 : s;
  endfunction

  function automatic logic [NOUT-1:0] expected(input int w, input int att, input int eq);
    logic [NOUT-1:0] e;
    int a;
    for (int i = 0; i < NCELL; i++) begin
      mode_t m = cell_mode(w, i);
      e[i]      = !(m == CONNECTION || m == SHORT);   // SW1_N[i]
      e[14 + i] = !(m == PROPAGATION || m == SHORT);  // SW2_N[i]
    end
    e[28] = (w % 2) == 1;           // F11
    e[29] = (w % 2) == 0;           // F11_N
    e[30] = ((w / 2) % 2) == 1;     // F22
    e[31] = ((w / 2) % 2) == 0;     // F22_N
    a = att_rule(w, att, eq);
    for (int b = 0; b < 4; b++) begin
      e[32 + b] = ((a >> b) & 1) == 1;   // AT[b]
      e[36 + b] = ((a >> b) & 1) == 0;   // AT_N[b]
    end
    return e;
  endfunction

  int n_fail_lines = 0;
  int n_words_done = 0;
  int n_triples_done = 0;

  task automatic fail_line(input string what, input int w, input int att, input int eq,
                           input int b, input logic e, input logic g, input string extra);
    $display("FAIL %s view=%s word=%0d att=%0d eq=%0d output=%s expected=%b got=%b%s",
             what, `VIEW, w, att, eq, out_name(b), e, g, extra);
    n_fail_lines++;
  endtask

  // check "load": the phase outputs count under "word", the attenuator's under "att"
  task automatic check(input string what, input int w, input int att, input int eq,
                       input logic [NOUT-1:0] e);
    for (int b = 0; b < NOUT; b++) begin
      if (outs[b] !== e[b]) begin
        if (what == "load")
          fail_line(b < 32 ? "word" : "att", w, att, eq, b, e[b], outs[b], "");
        else
          fail_line(what, w, att, eq, b, e[b], outs[b], "");
      end
    end
  endtask

  // OUTPUT MONITOR
  // Any output change while a window is open fails that window's check.
  logic  window_open = 0;
  string window_what;
  int    window_word, window_att, window_eq;
  logic [NOUT-1:0] window_last;

  always @(outs) begin
    if (window_open) begin
      for (int b = 0; b < NOUT; b++) begin
        if (outs[b] !== window_last[b])
          fail_line(window_what, window_word, window_att, window_eq, b, window_last[b], outs[b],
                    $sformatf(" (moved at %0t)", $time));
      end
      window_last = outs;
    end
  end

  task automatic open_window(input string what, input int w, input int att, input int eq,
                             input logic [NOUT-1:0] e);
    window_what = what;
    window_word = w;
    window_att = att;
    window_eq = eq;
    window_last = e;
    window_open = 1;
  endtask

  task automatic close_window();
    window_open = 0;
  endtask

  initial begin
    // The table: 32 codes, every one read.
    for (int w = 0; w < 32; w++) etab[w] = 4'bx;
    $readmemh(`EQ_HEX, etab);
    for (int w = 0; w < 32; w++) begin
      if ($isunknown(etab[w])) begin
        $display("ERROR: %s gives no code for state %0d", `EQ_HEX, w);
        $fatal(1);
      end
    end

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
    ATT = 4'd0;
    EQ = 1'b0;
    STROBE = 1'b0;
    RST_N = 1'b0;
    #T;
    RST_N = 1'b1;
    #T;

    for (int w = 0; w < 32; w++) begin
      for (int eq = 0; eq < 2; eq++) begin
        for (int att = 0; att < 16; att++) begin
          logic [NOUT-1:0] e;
          e = expected(w, att, eq);

          // load: transparent while STROBE is high.
          WORD = w[4:0];
          ATT = att[3:0];
          EQ = eq[0];
          #T;
          STROBE = 1'b1;
          #T;
          check("load", w, att, eq, e);

          // hold: STROBE falls, then WORD, ATT and EQ move to their inverses while STROBE is low.
          STROBE = 1'b0;
          #T;
          check("hold", w, att, eq, e);
          open_window("hold", w, att, eq, e);
          WORD = ~w[4:0];
          ATT = ~att[3:0];
          EQ = ~eq[0];
          #T;
          close_window();
          check("hold", w, att, eq, e);

          // reset with STROBE low and WORD = 31, ATT = 15, EQ = 1: state 0 and a = 0.
          WORD = 5'd31;
          ATT = 4'd15;
          EQ = 1'b1;
          #T;
          RST_N = 1'b0;
          #T;
          check("reset", w, att, eq, expected(0, 0, 0));
          RST_N = 1'b1;
          open_window("reset", w, att, eq, expected(0, 0, 0));
          #T;
          close_window();
          check("reset", w, att, eq, expected(0, 0, 0));

          // reset overrides STROBE: RST_N low while STROBE is high, the inputs at their largest.
          RST_N = 1'b0;
          #T;
          STROBE = 1'b1;
          #T;
          check("reset", w, att, eq, expected(0, 0, 0));
          STROBE = 1'b0;
          #T;
          RST_N = 1'b1;
          #T;
          check("reset", w, att, eq, expected(0, 0, 0));

          n_triples_done++;
        end
      end
      n_words_done++;
    end

    $display("TB_END view=%s J=%0d words=%0d triples=%0d fail_lines=%0d", `VIEW, J, n_words_done,
             n_triples_done, n_fail_lines);
    $finish;
  end

  // A run that hangs does not reach TB_END (1024 control words of 13 steps, 0.67 ms).
  initial begin
    #2ms;
    $display("ERROR: time-out");
    $fatal(1);
  end

endmodule
