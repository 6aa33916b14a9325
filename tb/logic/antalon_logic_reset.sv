// Reset test of the Antalon logic: no output may be unknown from the first reset assertion on.
`timescale 1ns / 1ps

module antalon_logic_reset;

  localparam realtime PERIOD = 250.0;
  localparam int LIMIT = 2000;   // periods for the first conversion, about 850 at 220 pF on the high range

  logic clk = 1'b1;
  logic rst_n = 1'bx;   // unknown until the first assertion, as at power-up
  logic start = 1'b0;
  logic range = 1'b1;
  logic cancel = 1'b1;
  logic trip;
  logic pre, fb, fbl, ref_high, chg, chgh, cmp, arm, shield_on, done, ovf;
  logic [11:0] count;

  antalon_logic dut (.*);
  antalon_front_end front_end (.chg, .chgh, .cmp, .arm, .trip);

  always #(PERIOD / 2) clk = ~clk;

  // SAMPLES
  bit watching = 1'b0;
  int unknown_outputs = 0;
  int samples = 0;

  task automatic sample(input string where);
    logic [22:0] outputs;
    outputs = {pre, fb, fbl, ref_high, chg, chgh, cmp, arm, shield_on, count, done, ovf};
    samples++;
    if ($isunknown(outputs)) begin
      unknown_outputs++;
      $display("unknown at %0.3f ns (%s): pre %b fb %b fbl %b ref %b chg %b chgh %b cmp %b arm %b shield_on %b count %b done %b ovf %b",
               $realtime, where, pre, fb, fbl, ref_high, chg, chgh, cmp, arm, shield_on, count, done, ovf);
    end
  endtask

  function automatic int count_unknown(input logic [22:0] outputs);
    int unknown = 0;
    foreach (outputs[bit_index])
      unknown += $isunknown(outputs[bit_index]);
    return unknown;
  endfunction

  always @(clk)
    if (watching)
      sample("clock edge");

  always @(pre or fb or fbl or ref_high or chg or chgh or cmp or arm or shield_on or count or done or ovf)
    if (watching)
      sample("output change");

  // FIRST RESET AND CONVERSION
  // RST_N falls before the first rising clock edge, so that no flop has left X before the reset,
  // and the outputs are sampled from 1 ps after it falls, since the flops clear in the same time step.
  initial begin
    front_end.crossing_high = 135.2 * PERIOD;
    #99;
    $display("unknown_before_reset = %0d", count_unknown({pre, fb, fbl, ref_high, chg, chgh, cmp, arm, shield_on, count, done,
                                                          ovf}));
    #1 rst_n = 1'b0;
    #0.001 watching = 1'b1;
    sample("reset asserted");
    #(4 * PERIOD + 61) rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #37 start = 1'b1;
    repeat (LIMIT) begin
      @(posedge clk);
      if (done === 1'b1)
        break;
    end
    if (done !== 1'b1) begin
      $display("time-out: no DONE within %0d periods of START", LIMIT);
      $finish;
    end
    repeat (4) @(posedge clk);
    watching = 1'b0;
    $display("count %0d ovf %b after the first conversion", count, ovf);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
