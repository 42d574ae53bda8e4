// Reset test of rtl/korva_seq.sv, in Icarus: after reset every output is 0
// or 1. Any X or Z on an output bit counts that bit as unknown.
//
// Power-up, as the macro sees it: every flop and latch starts unknown, the
// inputs REQ, WE, ADDR and DIN are unknown, and RST_N goes low.
//   1. clock stopped (CLK low): the reset alone must set every output;
//   2. clock running, inputs still unknown, reset held (4 periods);
//   3. inputs at their idle values (REQ low), reset released in a low half
//      of the clock, 1 ns after the falling edge (8 idle periods);
//   4. a write and then a read, back to back (3 more periods of idle after).
// The outputs are sampled in the middle of every half clock period (and
// once in step 1). It prints
//   unknown_outputs = N   output bits (of 26) that were ever X or Z after
//                         RST_N first fell
//   samples = N, outputs = N
// and the first unknown bits. The clock gates, delay cells and output
// drivers are the kit's Verilog models (sg13g2_stdcell.v).
`timescale 1ns/10ps
module tb_korva_seq_reset;
  localparam real T = 5.0;           // 200 MHz
  localparam int  NOUT = 26;         // A 4, D 16, PRE_N, BOOST_EN, WL_EN, WR_EN, SAE, READY

  logic        CLK = 1'b0;
  logic        RST_N;                // unknown until it falls
  logic        REQ, WE;              // unknown until step 3
  logic [3:0]  ADDR;
  logic [15:0] DIN;
  wire  [3:0]  A;
  wire  [15:0] D;
  wire         PRE_N, BOOST_EN, WL_EN, WR_EN, SAE, READY;

  korva_seq dut (.CLK, .RST_N, .REQ, .WE, .ADDR, .DIN, .A, .D,
                 .PRE_N, .BOOST_EN, .WL_EN, .WR_EN, .SAE, .READY);

  wire [NOUT-1:0] outs = {A, D, PRE_N, BOOST_EN, WL_EN, WR_EN, SAE, READY};

  function automatic string bit_name(int i);
    if (i >= 22) return $sformatf("A[%0d]", i - 22);
    if (i >= 6)  return $sformatf("D[%0d]", i - 6);
    case (i)
      5: return "PRE_N";
      4: return "BOOST_EN";
      3: return "WL_EN";
      2: return "WR_EN";
      1: return "SAE";
      default: return "READY";
    endcase
  endfunction

  logic [NOUT-1:0] unknown = '0;     // each bit: ever X or Z in a sample
  int samples = 0, shown = 0;

  task automatic sample(string when);
    samples++;
    for (int i = 0; i < NOUT; i++)
      if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
        if (!unknown[i] && shown < 30) begin
          $display("UNKNOWN %s is %b at %0.2f ns (%s)", bit_name(i), outs[i], $realtime, when);
          shown++;
        end
        unknown[i] = 1'b1;
      end
  endtask

  // Samples in the middle of every half period once the clock runs.
  logic running = 1'b0;
  always @(CLK) if (running) begin
    #(T/4);
    sample(RST_N === 1'b1 ? "after release" : "in reset, clock running");
  end

  initial begin
    // 1. Power-up with the clock stopped.
    #0.5 RST_N = 1'b0;               // X to 0: an edge, as the flops' reset sees it
    #2.0 sample("in reset, clock stopped");
    // 2. The clock starts (first edge a rising one, 2.5 ns on).
    running = 1'b1;
    fork
      forever #(T/2) CLK = ~CLK;
    join_none
    repeat (4) @(posedge CLK);
    // 3. Inputs idle, then release in the low half of the fifth period,
    //    1 ns after the falling edge (flow/korva_seq.sdc: 0 to 1.5 ns).
    REQ = 1'b0; WE = 1'b0; ADDR = 4'd0; DIN = 16'd0;
    @(negedge CLK);
    #1.0 RST_N = 1'b1;
    repeat (8) @(posedge CLK);
    // 4. A write, then a read, back to back: inputs set 1 ns after the
    //    falling edge, sampled at the next rising edge.
    @(negedge CLK);
    #1.0 REQ = 1'b1; WE = 1'b1; ADDR = 4'd5; DIN = 16'h5a3c;
    @(negedge CLK);
    #1.0 REQ = 1'b0;
    repeat (3) @(negedge CLK);
    #1.0 REQ = 1'b1; WE = 1'b0; ADDR = 4'd5;
    @(negedge CLK);
    #1.0 REQ = 1'b0;
    repeat (7) @(posedge CLK);
    running = 1'b0;
    #(T/2);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("samples = %0d", samples);
    $display("outputs = %0d", NOUT);
    $finish;
  end
endmodule
