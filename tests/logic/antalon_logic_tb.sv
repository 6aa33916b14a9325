// Directed testbench of the Antalon logic.
`timescale 1ns / 1ps

module antalon_logic_tb;

  localparam real PERIOD = 250.0;

  logic clk = 1'b1;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic range = 1'b0;
  logic cancel = 1'b0;
  logic trip = 1'b0;
  logic pre, fb, fbl, ref_high, chg, chgh, cmp, arm, shield_on, done, ovf;
  logic [11:0] count;

  antalon_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;

  // Times are compared to within 1 ns, so that the bench also serves a netlist with cell delays
  function automatic bit near(input realtime measured, input realtime expected);
    return measured > expected - 1.0 && measured < expected + 1.0;
  endfunction

  task automatic expect_true(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // EDGE TIMES
  realtime pre_rise, pre_fall, fb_rise, fb_fall, fbl_rise, fbl_fall, chg_rise, arm_rise, done_rise;
  int fbl_pulses, pre_pulses;
  bit chgh_at_charge;

  always @(posedge pre) begin pre_rise = $realtime; pre_pulses++; end
  always @(negedge pre) pre_fall = $realtime;
  always @(posedge fb) fb_rise = $realtime;
  always @(negedge fb) fb_fall = $realtime;
  always @(posedge fbl) begin fbl_rise = $realtime; fbl_pulses++; end
  always @(negedge fbl) fbl_fall = $realtime;
  always @(posedge arm) arm_rise = $realtime;
  always @(posedge done) done_rise = $realtime;
  always @(posedge chg) begin
    chg_rise = $realtime;
    #1 chgh_at_charge = chgh;
  end

  // COMPARATOR STAND-IN
  // trip_delay > 0 sets the latch that many periods after the charge starts, trip_delay < 0 sets
  // it as soon as it is armed, and trip_delay = 0 never sets it.
  real trip_delay = 0.0;

  always @(posedge chg)
    if (trip_delay > 0.0) begin
      #(trip_delay * PERIOD);
      if (arm) trip = 1'b1;
    end else if (trip_delay < 0.0) begin
      @(posedge arm);
      #1 trip = 1'b1;
    end

  always @(negedge arm) #5 trip = 1'b0;

  // SWITCH OVERLAP AND DONE STATE
  always @(chg or ref_high or cmp or chgh or arm or done or pre or fb or fbl) begin
    #0.1;
    expect_true(ref_high === chg && cmp === chg, "REF and CMP follow CHG");
    expect_true(!(chgh && !chg), "CHGH only with CHG");
    expect_true(!(pre && (fb || chg)), "PRE overlaps FB or CHG");
    expect_true(!(fb && chg), "FB overlaps CHG");
    expect_true(!(fbl && !fb), "FBL without FB");
    expect_true(!(done && (chg || arm || pre || fb)), "a switch is closed while DONE");
  end

  // ONE CONVERSION
  task automatic convert(input bit high, input real delay, input int expected, input bit overflow,
                         input string name);
    int precharge = high ? 192 : 16;
    int autozero = high ? 512 : 64;
    int fbl_before;
    trip_delay = delay;
    range = high;
    fbl_before = fbl_pulses;
    @(posedge clk) #37 start = 1'b1;
    @(posedge done);
    #20;
    expect_true(near(pre_fall - pre_rise, precharge * PERIOD), $sformatf("%s: precharge length", name));
    expect_true(near(fb_rise - pre_fall, PERIOD), $sformatf("%s: gap after precharge", name));
    expect_true(near(fb_fall - fb_rise, autozero * PERIOD), $sformatf("%s: auto-zero length", name));
    if (high) begin
      expect_true(fbl_pulses == fbl_before + 1 && near(fbl_rise, fb_rise), $sformatf("%s: FBL rises with FB", name));
      expect_true(near(fb_fall - fbl_fall, PERIOD), $sformatf("%s: FBL opens one cycle before FB", name));
    end else
      expect_true(fbl_pulses == fbl_before, $sformatf("%s: FBL stays open on the low range", name));
    expect_true(near(chg_rise - fb_fall, PERIOD / 2), $sformatf("%s: charge starts half a cycle after FB opens", name));
    expect_true(chgh_at_charge == high, $sformatf("%s: CHGH follows RANGE", name));
    expect_true(near(arm_rise - chg_rise, PERIOD), $sformatf("%s: ARM one period after the charge starts", name));
    expect_true(count == expected && ovf == overflow,
                $sformatf("%s: COUNT %0d OVF %0d, expected %0d and %0d", name, count, ovf, expected, overflow));
    $display("%s: count %0d ovf %0d, %0.2f periods from charge to done", name, count, ovf,
             (done_rise - chg_rise) / PERIOD);
    start = 1'b0;
    range = ~high;

    // RESULT HOLD
    repeat (20) @(posedge clk);
    expect_true(count == expected && ovf == overflow && done, $sformatf("%s: result not held", name));
  endtask

  initial begin
    // RESET
    #1060 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    expect_true(!$isunknown({pre, fb, fbl, ref_high, chg, chgh, cmp, arm, shield_on, count, done, ovf}),
                "an output is unknown after reset");
    expect_true({pre, fb, fbl, chg, arm, shield_on, done, ovf} == 0, "switches open and flags clear after reset");

    // NORMAL CONVERSIONS
    // COUNT is the number of whole periods from the charge start to the trip
    convert(1'b0, 10.3, 10, 1'b0, "low 10.3");
    convert(1'b0, 10.7, 10, 1'b0, "low 10.7");
    convert(1'b0, 11.1, 11, 1'b0, "low 11.1");
    convert(1'b0, 129.8, 129, 1'b0, "low 22 pF");
    convert(1'b1, 135.2, 135, 1'b0, "high 220 pF");
    convert(1'b0, 2.2, 2, 1'b0, "low shortest");

    // ARMING WINDOW AND OVERFLOW
    convert(1'b0, 1.2, 4095, 1'b1, "trip before first edge after arm");
    convert(1'b0, 1.8, 4095, 1'b1, "trip before the second falling edge");
    convert(1'b1, -1.0, 4095, 1'b1, "trip at arming");
    convert(1'b0, 0.0, 4095, 1'b1, "no trip");

    // START WHILE RUNNING
    fork
      convert(1'b0, 40.4, 40, 1'b0, "restart ignored");
      begin
        #(40 * PERIOD) start = 1'b0;
        #(5 * PERIOD) start = 1'b1;
        #(20 * PERIOD) start = 1'b0;
        #(5 * PERIOD) start = 1'b1;
      end
    join
    expect_true(pre_pulses == 11, "a START while running began a new precharge");

    // ASYNCHRONOUS RESET
    @(posedge clk) #37 start = 1'b1;
    #(30 * PERIOD) rst_n = 1'b0;
    #1;
    expect_true({pre, fb, fbl, chg, arm, done, ovf} == 0 && count == 0, "reset does not clear at once");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #2e6;
    $display("time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
