// Self-check of rtl/korva_seq.sv against the phase table, in Icarus.
//
// A fixed-seed random stream of requests (reads, writes, back-to-back and
// with idle gaps) drives the sequencer with a 200 MHz clock, and an
// asynchronous reset cuts eight accesses short: a read and a write in each
// of P1 to P4, one of the two in the high and the other in the low half of
// the phase. Two kinds of check:
//
//   the phase table: a reference model, written from the table and not from
//   the RTL, predicts every output in the middle of every half clock period
//   (and the reset values while RST_N is low);
//   the pairs: the architecture's list of pairs (section Phases), each
//   checked at every edge of the controls it names and, as a level, in the
//   middle of every half clock period.
//
// Every comparison is a check. It prints
//   checks = N        all checks (the table and the pairs)
//   failures = N      all failed checks
//   pair_checks = N, pair_failures = N   the pairs alone
//   accesses = N, writes = N, resets = N
// and the first mismatches. The clock gates, delay cells and output drivers
// are the kit's Verilog models (sg13g2_stdcell.v), which have no delay.
//
// Order of edges: "A before B" means A's edge comes at an earlier time than
// B's. The zero-delay models put edges of one clock edge at one time, so a
// pair that the design orders within one clock edge (SAE low no later than
// PRE_N falls) is held as "no later than". An asynchronous reset clears every
// flop in one step, so edges at the instant RST_N falls count as in order;
// the values after that step are checked all the same.
`timescale 1ns/10ps
module tb_korva_seq;
  localparam real T = 5.0;           // 200 MHz
  localparam int  CYCLES = 2000;
  localparam int  SEED = 1;
  localparam real SETTLE = 0.01;     // one time step: the edge's values have settled

  logic        CLK = 1'b0, RST_N = 1'b1, REQ = 1'b0, WE = 1'b0;
  logic [3:0]  ADDR = 4'd0;
  logic [15:0] DIN = 16'd0;
  wire  [3:0]  A;
  wire  [15:0] D;
  wire         PRE_N, BOOST_EN, WL_EN, WR_EN, SAE, READY;

  korva_seq dut (.CLK, .RST_N, .REQ, .WE, .ADDR, .DIN, .A, .D,
                 .PRE_N, .BOOST_EN, .WL_EN, .WR_EN, .SAE, .READY);

  always #(T/2) CLK = ~CLK;

  // ---- reference model --------------------------------------------------
  // The access in flight started on the rising edge of cycle c0 (P1 is cycle
  // c0, P4 is c0+3); half is 0 while CLK is high, 1 while it is low.
  int          cycle = 0;            // counts rising edges after reset
  int          c0 = -100;            // start cycle of the last access
  logic        m_we = 1'b0;
  logic [3:0]  m_addr = 4'd0;
  logic [15:0] m_din = 16'd0;
  int          checks = 0, failures = 0, accesses = 0, writes = 0, resets = 0;
  int          pair_checks = 0, pair_failures = 0;

  function automatic logic in_access(int c);
    return c >= c0 && c <= c0 + 3;
  endfunction

  // Phase index 1..4 of cycle c within the access, 0 outside.
  function automatic int phase(int c);
    return in_access(c) ? c - c0 + 1 : 0;
  endfunction

  // Expected controls in cycle c, half h.
  function automatic logic e_pre_n(int c, int h);
    int p = phase(c);
    return (p == 1 && h == 1) || p == 2 || p == 3 || (p == 4 && h == 0);
  endfunction
  function automatic logic e_boost(int c, int h);
    int p = phase(c);
    return !m_we && (p >= 1 && p <= 3);
  endfunction
  function automatic logic e_wl(int c, int h);
    int p = phase(c);
    return m_we ? (p == 2 || p == 3) : (p == 2);
  endfunction
  function automatic logic e_wr(int c, int h);
    int p = phase(c);
    return m_we && (p == 2 || p == 3);
  endfunction
  function automatic logic e_sae(int c, int h);
    int p = phase(c);
    return !m_we && ((p == 3 && h == 1) || (p == 4 && h == 0));
  endfunction
  function automatic logic e_ready(int c, int h);
    int p = phase(c);
    return p == 0 || p == 4;
  endfunction

  task automatic check(string what, logic got, logic want, int c, int h);
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= 20)
        $display("MISMATCH %s cycle %0d half %0d (phase %0d, %s): got %b want %b",
                 what, c, h, phase(c), m_we ? "write" : "read", got, want);
    end
  endtask

  task automatic check_all(int c, int h);
    check("PRE_N", PRE_N, e_pre_n(c, h), c, h);
    check("BOOST_EN", BOOST_EN, e_boost(c, h), c, h);
    check("WL_EN", WL_EN, e_wl(c, h), c, h);
    check("WR_EN", WR_EN, e_wr(c, h), c, h);
    check("SAE", SAE, e_sae(c, h), c, h);
    check("READY", READY, e_ready(c, h), c, h);
    checks++;
    if (A !== m_addr) begin
      failures++;
      if (failures <= 20) $display("MISMATCH A cycle %0d: got %h want %h", c, A, m_addr);
    end
    checks++;
    if (D !== m_din) begin
      failures++;
      if (failures <= 20) $display("MISMATCH D cycle %0d: got %h want %h", c, D, m_din);
    end
  endtask

  // In reset every output is known: precharge on, the rest off, READY high.
  task automatic check_reset();
    check("PRE_N in reset", PRE_N, 1'b0, cycle, 9);
    check("BOOST_EN in reset", BOOST_EN, 1'b0, cycle, 9);
    check("WL_EN in reset", WL_EN, 1'b0, cycle, 9);
    check("WR_EN in reset", WR_EN, 1'b0, cycle, 9);
    check("SAE in reset", SAE, 1'b0, cycle, 9);
    check("READY in reset", READY, 1'b1, cycle, 9);
    checks++;
    if (A !== 4'd0 || D !== 16'd0) begin
      failures++;
      $display("MISMATCH A/D in reset: %h %h", A, D);
    end
  endtask

  // ---- the architecture's pairs -------------------------------------------
  // The time of each control's last rising and falling edge, and of RST_N's
  // last fall. An edge to or from X counts as an edge.
  realtime t_pre_rise = -1, t_pre_fall = -1, t_wl_rise = -1, t_wl_fall = -1;
  realtime t_wr_rise = -1, t_wr_fall = -1, t_boost_rise = -1, t_boost_fall = -1;
  realtime t_sae_rise = -1, t_sae_fall = -1, t_rst_fall = -1;
  always @(posedge PRE_N)    t_pre_rise   = $realtime;
  always @(negedge PRE_N)    t_pre_fall   = $realtime;
  always @(posedge WL_EN)    t_wl_rise    = $realtime;
  always @(negedge WL_EN)    t_wl_fall    = $realtime;
  always @(posedge WR_EN)    t_wr_rise    = $realtime;
  always @(negedge WR_EN)    t_wr_fall    = $realtime;
  always @(posedge BOOST_EN) t_boost_rise = $realtime;
  always @(negedge BOOST_EN) t_boost_fall = $realtime;
  always @(posedge SAE)      t_sae_rise   = $realtime;
  always @(negedge SAE)      t_sae_fall   = $realtime;
  always @(negedge RST_N)    t_rst_fall   = $realtime;

  // t_first comes strictly before t_then, or both are the reset's own step.
  function automatic logic in_order(realtime t_first, realtime t_then);
    return t_first < t_then || (t_first == t_then && t_then == t_rst_fall);
  endfunction

  task automatic pair(string what, logic ok);
    checks++;
    pair_checks++;
    if (ok !== 1'b1) begin
      failures++;
      pair_failures++;
      if (failures <= 20)
        $display("PAIR %s at %0.2f ns (cycle %0d, phase %0d, %s): PRE_N %b BOOST_EN %b WL_EN %b WR_EN %b SAE %b A %h",
                 what, $realtime, cycle, phase(cycle), m_we ? "write" : "read",
                 PRE_N, BOOST_EN, WL_EN, WR_EN, SAE, A);
    end
  endtask

  // Wordline pulses of the access in flight (its address is checked as each
  // pulse rises).
  int   acc_wl = 0;
  logic acc_open = 1'b0;

  // At every edge of a control named by a pair, once its time step is over.
  always @(posedge WL_EN) begin
    #(SETTLE);
    pair("PRE_N high before WL rises", PRE_N === 1'b1 && t_pre_rise < t_wl_rise);
    if (!m_we)
      pair("VROW at VDD (BOOST_EN high) before WL rises, reads",
           BOOST_EN === 1'b1 && t_boost_rise < t_wl_rise);
    pair("the wordline is the addressed one", A === m_addr);
    acc_wl++;
  end
  always @(negedge PRE_N) begin
    #(SETTLE);
    pair("WL low before PRE_N falls", WL_EN === 1'b0 && in_order(t_wl_fall, t_pre_fall));
    pair("WR_EN never with precharge (WR_EN low before PRE_N falls)",
         WR_EN === 1'b0 && in_order(t_wr_fall, t_pre_fall));
    pair("SAE low no later than PRE_N falls", SAE === 1'b0 && t_sae_fall <= t_pre_fall);
  end
  always @(posedge WR_EN) begin
    #(SETTLE);
    pair("WR_EN never with precharge (PRE_N high before WR_EN rises)",
         PRE_N === 1'b1 && t_pre_rise < t_wr_rise);
  end
  always @(negedge BOOST_EN) begin
    #(SETTLE);
    pair("WL low before BOOST ends", WL_EN === 1'b0 && in_order(t_wl_fall, t_boost_fall));
  end
  always @(posedge SAE) begin
    #(SETTLE);
    pair("SAE after WL falls", WL_EN === 1'b0 && t_wl_fall < t_sae_rise);
  end
  always @(A) begin
    #(SETTLE);
    pair("one wordline: A holds while WL is high",
         WL_EN === 1'b0 && in_order(t_wl_fall, $realtime - SETTLE));
  end

  // The same pairs as levels, in the middle of every half clock period.
  task automatic pair_levels();
    pair("level: WL never with precharge", !(WL_EN === 1'b1 && PRE_N !== 1'b1));
    pair("level: WR_EN never with precharge", !(WR_EN === 1'b1 && PRE_N !== 1'b1));
    pair("level: read WL only on a boosted row", !(WL_EN === 1'b1 && !m_we && BOOST_EN !== 1'b1));
    pair("level: SAE never with WL", !(SAE === 1'b1 && WL_EN !== 1'b0));
    pair("level: SAE never with precharge", !(SAE === 1'b1 && PRE_N !== 1'b1));
    pair("level: WL carries the access's address", !(WL_EN === 1'b1 && A !== m_addr));
  endtask

  // Exactly one wordline pulse in each access that ran to its end.
  task automatic close_access();
    if (acc_open) pair("exactly one wordline pulse per access", acc_wl == 1);
    acc_open = 1'b0;
    acc_wl = 0;
  endtask

  // ---- stimulus ------------------------------------------------------------
  // Inputs change 1 ns after the falling edge, so they are steady at the next
  // rising edge; now and then an idle gap of 1 to 6 cycles.
  int seed = SEED;
  int gap_left = 0;

  always @(negedge CLK) begin
    #1.0;
    if (gap_left > 0) begin
      gap_left--;
      REQ = 1'b0;
    end else begin
      REQ = 1'b1;
      if (($urandom(seed) % 4) == 0) gap_left = 1 + $urandom(seed) % 6;
    end
    WE   = $urandom(seed) % 2;
    ADDR = $urandom(seed);
    DIN  = $urandom(seed);
  end

  // ---- the model follows the rising edges ------------------------------------
  always @(posedge CLK) begin
    if (RST_N) begin
      cycle++;
      if (acc_open && cycle >= c0 + 4) close_access();
      if (e_ready(cycle - 1, 1) && REQ) begin
        c0 = cycle;
        m_we = WE;
        m_addr = ADDR;
        if (WE) m_din = DIN;
        accesses++;
        if (WE) writes++;
        acc_open = 1'b1;
        acc_wl = 0;
      end
    end
  end

  // ---- checks in the middle of each half period ------------------------------
  always @(posedge CLK) begin
    #(T/4);
    if (RST_N) begin
      check_all(cycle, 0);
      pair_levels();
    end else check_reset();
  end
  always @(negedge CLK) begin
    #(T/4);
    if (RST_N) begin
      check_all(cycle, 1);
      pair_levels();
    end else check_reset();
  end

  // ---- reset: at power-up, and asynchronously in mid-access ------------------
  // Asserted 0.15 T after a clock edge (before that half's check); released
  // two periods or more later, 0.15 T after a falling edge, as the flow's
  // constraints have it (flow/korva_seq.sdc: 0 to 1.5 ns after the falling
  // edge).
  task automatic reset_in(int p, logic we, int h);
    forever begin
      @(CLK);
      #(SETTLE);                       // the model has taken this edge
      if (RST_N && phase(cycle) == p && m_we == we && (CLK ? 0 : 1) == h) break;
    end
    #(0.15 * T - SETTLE);
    RST_N = 1'b0;
    resets++;
    c0 = -100; m_we = 1'b0; m_addr = 4'd0; m_din = 16'd0;
    acc_open = 1'b0; acc_wl = 0;
    #(SETTLE) check_reset();
    #(2 * T);
    @(negedge CLK);
    #(0.15 * T) RST_N = 1'b1;
  endtask

  initial begin
    #0.1 RST_N = 1'b0;                 // an edge, as the flops' reset sees it
    #(3.2 * T) RST_N = 1'b1;           // released in a low half, away from edges
    // Mid-run: a read and a write cut short in each phase, the read in the
    // high half of P1 and P3 and the low half of P2 and P4, the write the
    // other way round.
    for (int k = 0; k < 8; k++) begin
      wait (cycle >= (k + 1) * CYCLES / 10);
      reset_in(k % 4 + 1, k / 4, (k + k / 4) % 2);
    end
    wait (cycle >= CYCLES);
    #(T/2);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("pair_checks = %0d", pair_checks);
    $display("pair_failures = %0d", pair_failures);
    $display("accesses = %0d", accesses);
    $display("writes = %0d", writes);
    $display("resets = %0d", resets);
    $finish;
  end
endmodule
