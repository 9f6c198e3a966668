// Testbench of okaphase_ctrl against the configuration rule, all 32 words.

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

  // OUTPUT MONITOR
  // Any output change while a window is open fails that window's check.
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
