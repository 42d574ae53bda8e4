// korva_seq: the access sequencer of korva-bank.
//
// One access is four phases of the 200 MHz clock, P1..P4, each one clock
// period; P1 starts on the rising CLK edge that samples REQ. Each control
// comes from one flop and one edge type (rising or falling CLK):
//
//   control    edge     read                 write
//   PRE_N      falling  high mid-P1..mid-P4  same
//   BOOST_EN   rising   P1..P3 (low in P4)   low
//   WL_EN      rising   P2                   P2..P3
//   WR_EN      rising   low                  P2..P3
//   SAE        falling  mid-P3..mid-P4       low
//
// REQ, WE, ADDR and DIN are sampled on the rising edge that starts P1, when
// READY is high (in P4 and when idle), so an access every four clocks runs
// back to back. The phase counter (two flops, in Gray code), the busy flag
// and the five control flops are the only flops on the free-running clock
// (8). ADDR and the stored WE load once per access and DIN only on writes,
// each bank through a kit latch-based clock gate (sg13g2_lgcp_1). Every flop
// takes the asynchronous reset RST_N: in reset the precharge is on (PRE_N
// low) and WL_EN, SAE, WR_EN and BOOST_EN are low; READY is high.
//
// The five controls each drive 16 loads plus wire and leave through kit
// buffers (see the output drivers below).
module korva_seq (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        REQ,
    input  logic        WE,
    input  logic [3:0]  ADDR,
    input  logic [15:0] DIN,
    output logic [3:0]  A,
    output logic [15:0] D,
    output logic        PRE_N,
    output logic        BOOST_EN,
    output logic        WL_EN,
    output logic        WR_EN,
    output logic        SAE,
    output logic        READY
);

  // ---- phase state: ph counts P1..P4 as 0..3 while busy ----------------
  // The state flops hold the phase in Gray code (P1 00, P2 01, P3 11, P4 10),
  // so that one of them toggles at each edge of an access (binary toggles
  // six times in four edges) and each phase decodes from two bits. It is 00
  // when idle and steps from P4 to 00, so an access, which starts only from
  // idle or P4, finds it at P1 without a term of start.
  logic [1:0] g;
  logic       busy;
  wire  [1:0] ph = {g[1], g[1] ^ g[0]};

  assign READY = !busy || (ph == 2'd3);
  wire start = READY && REQ;   // this rising edge starts P1 of an access

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      busy <= 1'b0;
      g    <= 2'b00;
    end else begin
      busy <= start || !READY;                // starts, or is in P1..P3
      g    <= busy ? {g[0], !g[1]} : 2'b00;   // next phase; P4 to 00 (P1)
    end
  end

  // ---- access registers, on gated clocks --------------------------------
  // ADDR and WE load once per access; DIN only on writes. Each clock gate
  // latches its enable while its clock is low, so the enable is the value of
  // start (and WE) just before the rising edge that starts P1. The DIN gate
  // runs off the access clock, which pulses once per access, so its latch
  // does not toggle at 200 MHz as a gate on CLK would (about 5 uA saved).
  logic       clk_acc, clk_din;
  logic       we_q;
  logic [3:0] addr_q;
  logic [15:0] din_q;

  sg13g2_lgcp_1 u_cg_acc (.GCLK(clk_acc), .CLK(CLK),     .GATE(start));
  sg13g2_lgcp_1 u_cg_din (.GCLK(clk_din), .CLK(clk_acc), .GATE(WE));

  always_ff @(posedge clk_acc or negedge RST_N) begin
    if (!RST_N) begin
      we_q   <= 1'b0;
      addr_q <= 4'd0;
    end else begin
      we_q   <= WE;
      addr_q <= ADDR;
    end
  end

  always_ff @(posedge clk_din or negedge RST_N) begin
    if (!RST_N) din_q <= 16'd0;
    else        din_q <= DIN;
  end

  assign A = addr_q;
  assign D = din_q;

  // ---- control flops ----------------------------------------------------
  // Rising-edge controls: the next value is that of the phase that the edge
  // starts. At the edge that starts P1 the stored WE is not loaded yet, so
  // BOOST_EN takes WE from the input there.
  logic boost_q, wl_q, wr_q;
  wire  next_p2 = busy && (ph == 2'd0);   // this edge starts P2
  wire  next_p3 = busy && (ph == 2'd1);   // this edge starts P3

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      boost_q <= 1'b0;
      wl_q    <= 1'b0;
      wr_q    <= 1'b0;
    end else begin
      boost_q <= (start && !WE) || ((next_p2 || next_p3) && !we_q);
      wl_q    <= next_p2 || (next_p3 && we_q);
      wr_q    <= (next_p2 || next_p3) && we_q;
    end
  end

  // Falling-edge controls: the falling edge in the middle of phase ph.
  logic pre_n_q, sae_q;

  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      pre_n_q <= 1'b0;
      sae_q   <= 1'b0;
    end else begin
      pre_n_q <= busy && (ph != 2'd3);           // off mid-P1, on again mid-P4
      sae_q   <= busy && !we_q && (ph == 2'd2);  // mid-P3 to mid-P4, reads
    end
  end

  // ---- output drivers: each control into 16 loads plus wire ---------------
  // BOOST_EN rises on the same edge that loads a new address. Two delay
  // cells hold it back until the decoder has dropped the previous row's
  // select, so that row's BOOST does not pulse: the address reaches the
  // row select through the access clock gate, a flop, the predecoder and
  // the NOR, longer than one delay cell at ss_cold and about equal to it at
  // tt; the second cell is the margin. PRE_N and SAE fall on the same edge
  // (mid-P4); a delay cell on PRE_N makes SAE fall first (SAE low no later
  // than PRE_N falls). It also delays PRE_N rising, which has 2.5 ns before
  // WL rises, and leaves the precharge time in P4 and P1 as it was.
  logic boost_d1, boost_d, pre_n_d;
  sg13g2_dlygate4sd3_1 u_dly_boost1 (.X(boost_d1), .A(boost_q));
  sg13g2_dlygate4sd3_1 u_dly_boost2 (.X(boost_d),  .A(boost_d1));
  sg13g2_dlygate4sd3_1 u_dly_pre_n  (.X(pre_n_d),  .A(pre_n_q));

  // Drivers sized for the core's loads (16 columns or 16 row drivers, and
  // about 150 um of wire): PRE_N, WR_EN, WL_EN and BOOST_EN take buf_2,
  // half buf_4's internal energy an edge; SAE, whose edge starts the sense
  // amplifiers' race, takes buf_4. The slowest 10-90% edge is WR_EN rising
  // (about 95 fF, from the charge it draws in the supply bench), 0.21 ns at
  // ff_hot and 0.37 ns at ss_cold and fs_hot, and its pairs hold by 1.78 ns
  // or more; SAE is at 10% 0.22 ns (ff_hot) to 0.36 ns (fs_hot) before PRE_N
  // falls through 90% (seq_phases at the five corners, schematic,
  // 2026-12-26).
  sg13g2_buf_2 u_drv_pre_n (.X(PRE_N),    .A(pre_n_d));
  sg13g2_buf_2 u_drv_boost (.X(BOOST_EN), .A(boost_d));
  sg13g2_buf_2 u_drv_wl    (.X(WL_EN),    .A(wl_q));
  sg13g2_buf_2 u_drv_wr    (.X(WR_EN),    .A(wr_q));
  sg13g2_buf_4 u_drv_sae   (.X(SAE),      .A(sae_q));

endmodule
