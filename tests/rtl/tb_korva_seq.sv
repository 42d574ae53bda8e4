// Self-check of rtl/korva_seq.sv against the phase table, in Icarus.
//
// A fixed-seed random stream of requests (reads, writes, back-to-back and
// with idle gaps, and an asynchronous reset in mid-access) drives the
// sequencer with a 200 MHz clock. A reference model, written from the phase
// table and not from the RTL, predicts every output in the middle of every
// half clock period; each comparison is a check. It prints
//   checks = N
//   failures = N
//   accesses = N
// and the first mismatches. The clock gates and output buffers are the kit's
// Verilog models (sg13g2_stdcell.v).
`timescale 1ns/10ps
module tb_korva_seq;
  localparam real T = 5.0;           // 200 MHz
  localparam int  CYCLES = 2000;
  localparam int  SEED = 1;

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
  int          checks = 0, failures = 0, accesses = 0, writes = 0;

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
      if (e_ready(cycle - 1, 1) && REQ) begin
        c0 = cycle;
        m_we = WE;
        m_addr = ADDR;
        if (WE) m_din = DIN;
        accesses++;
        if (WE) writes++;
      end
    end
  end

  // ---- checks in the middle of each half period ------------------------------
  always @(posedge CLK) begin
    #(T/4);
    if (RST_N) check_all(cycle, 0); else check_reset();
  end
  always @(negedge CLK) begin
    #(T/4);
    if (RST_N) check_all(cycle, 1); else check_reset();
  end

  // ---- reset: at power-up, and once asynchronously in mid-access -------------
  initial begin
    #0.1 RST_N = 1'b0;                 // an edge, as the flops' reset sees it
    #(3.2 * T) RST_N = 1'b1;           // released in a low half, away from edges
    // mid-run: wait for a read or write in its P2, then assert in the high half
    wait (cycle >= CYCLES / 2);
    @(posedge WL_EN);
    #(0.3 * T);
    RST_N = 1'b0;
    c0 = -100; m_we = 1'b0; m_addr = 4'd0; m_din = 16'd0;
    #0.1 check_reset();
    #(2 * T) RST_N = 1'b1;
    wait (cycle >= CYCLES);
    #(T/2);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("accesses = %0d", accesses);
    $display("writes = %0d", writes);
    $finish;
  end
endmodule
