// Self-checking testbench of the Antalon logic, with a front end that trips at the model's times.
`timescale 1ns / 1ps

module antalon_logic_bench;

  localparam realtime PERIOD = 250.0;
  localparam realtime TOLERANCE = 0.01;   // ns, because the RTL has no delays
  localparam int PRECHARGE_LOW = 16;
  localparam int PRECHARGE_HIGH = 192;
  localparam int AUTOZERO_LOW = 64;
  localparam int AUTOZERO_HIGH = 512;
  localparam int FULL = 4095;
  localparam int MAX_SENSORS = 64;

  typedef enum {PLAIN, RESTART, RANGE_CHANGE, CANCEL_AT_START, CANCEL_CHANGE, CANCEL_PULSE} disturbance_t;

  logic clk = 1'b1;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic range = 1'b0;
  logic cancel = 1'b0;
  logic trip;
  logic pre, fb, fbl, ref_high, chg, chgh, cmp, arm, shield_on, done, ovf;
  logic [11:0] count;

  antalon_logic dut (.*);
  antalon_front_end front_end (.chg, .chgh, .cmp, .arm, .trip);

  always #(PERIOD / 2) clk = ~clk;

  // FAILURE COUNT
  int failures = 0;

  task automatic expect_that(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  function automatic bit near(input realtime measured, input realtime expected);
    return measured > expected - TOLERANCE && measured < expected + TOLERANCE;
  endfunction

  // SENSOR TABLE
  bit      table_high [MAX_SENSORS];
  real     table_capacitance [MAX_SENSORS];   // pF, pin not included
  realtime table_crossing [MAX_SENSORS];      // ns from the charge start
  int      table_count [MAX_SENSORS];
  bit      table_ovf [MAX_SENSORS];
  int      table_neighbour [MAX_SENSORS];
  int      sensors = 0;

  task automatic read_table;
    string path, text, range_word;
    int file, fields, line = 0;
    real capacitance, crossing;
    int count_value, ovf_value, neighbour_value;
    if (!$value$plusargs("table=%s", path))
      $fatal(1, "no sensor table given (+table=FILE)");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "can't open the sensor table %s", path);
    while ($fgets(text, file)) begin
      line++;
      if (text.len() <= 1 || text[0] == "#")
        continue;
      fields = $sscanf(text, "%s %f %f %d %d %d", range_word, capacitance, crossing, count_value, ovf_value,
                       neighbour_value);
      if (fields != 6 || !(range_word == "low" || range_word == "high") || capacitance < 0.0 || crossing <= 0.0
          || count_value < 0 || count_value > FULL || ovf_value < 0 || ovf_value > 1 || neighbour_value < 0
          || neighbour_value > FULL)
        $fatal(1, "%s line %0d is not a sensor line: %s", path, line, text);
      if (sensors == MAX_SENSORS)
        $fatal(1, "%s holds more than %0d sensors", path, MAX_SENSORS);
      table_high[sensors] = range_word == "high";
      table_capacitance[sensors] = capacitance;
      table_crossing[sensors] = crossing;
      table_count[sensors] = count_value;
      table_ovf[sensors] = ovf_value;
      table_neighbour[sensors] = neighbour_value;
      sensors++;
    end
    $fclose(file);
    if (sensors == 0)
      $fatal(1, "%s holds no sensor", path);
  endtask

  function automatic int find(input bit high, input real capacitance);
    for (int index = 0; index < sensors; index++)
      if (table_high[index] == high && table_capacitance[index] > capacitance - 1e-6
          && table_capacitance[index] < capacitance + 1e-6)
        return index;
    return -1;
  endfunction

  function automatic string range_name(input bit high);
    string name;
    name = high ? "high" : "low";
    return name;
  endfunction

  function automatic string sensor_name(input int index);
    return $sformatf("%s %0g pF", range_name(table_high[index]), table_capacitance[index]);
  endfunction

  // EDGE RECORD OF ONE CONVERSION
  realtime pre_rise, pre_fall, fb_rise, fb_fall, fbl_rise, fbl_fall, chg_rise, chg_fall, arm_rise, arm_fall, done_rise;
  int pre_rises, fb_rises, fbl_rises, chg_rises, arm_rises, done_rises;
  int shield_moves;   // SHIELD_ON changes after the precharge began and before DONE
  logic clock_at_charge, clock_at_done, shield_at_charge;

  task automatic clear_record;
    pre_rise = -1.0;
    pre_fall = -1.0;
    fb_rise = -1.0;
    fb_fall = -1.0;
    fbl_rise = -1.0;
    fbl_fall = -1.0;
    chg_rise = -1.0;
    chg_fall = -1.0;
    arm_rise = -1.0;
    arm_fall = -1.0;
    done_rise = -1.0;
    pre_rises = 0;
    fb_rises = 0;
    fbl_rises = 0;
    chg_rises = 0;
    arm_rises = 0;
    done_rises = 0;
    shield_moves = 0;
  endtask

  always @(posedge pre) begin pre_rise = $realtime; pre_rises++; end
  always @(negedge pre) pre_fall = $realtime;
  always @(posedge fb) begin fb_rise = $realtime; fb_rises++; end
  always @(negedge fb) fb_fall = $realtime;
  always @(posedge fbl) begin fbl_rise = $realtime; fbl_rises++; end
  always @(negedge fbl) fbl_fall = $realtime;
  always @(posedge chg) begin chg_rise = $realtime; chg_rises++; clock_at_charge = clk; shield_at_charge = shield_on; end
  always @(negedge chg) chg_fall = $realtime;
  always @(posedge arm) begin arm_rise = $realtime; arm_rises++; end
  always @(negedge arm) arm_fall = $realtime;
  always @(posedge done) begin done_rise = $realtime; done_rises++; clock_at_done = clk; end
  always @(shield_on) if (pre_rises > 0 && $realtime > pre_rise + TOLERANCE && done_rises == 0) shield_moves++;

  // RULES AT EVERY OUTPUT CHANGE
  bit range_sampled = 1'b0;   // the range that the conversion in progress must keep
  bit mode_sampled = 1'b0;    // and its CANCEL level

  always @(pre or fb or fbl or ref_high or chg or chgh or cmp or arm or shield_on or done or ovf) begin
    #0.001;
    expect_that(ref_high === chg && cmp === chg, "REF and CMP follow CHG");
    expect_that(chgh === (chg & range_sampled), "CHGH is CHG on the high range and low on the low range");
    expect_that(!(pre && (fb || chg || arm)), "PRE overlaps FB or CHG");
    expect_that(!(fb && (chg || arm)), "FB overlaps CHG");
    expect_that(!(fbl && !fb), "FBL without FB");
    expect_that(!(arm && !chg), "ARM without CHG");
    expect_that(!(done && (pre || fb || fbl || chg || arm)), "a switch is closed while DONE");
    expect_that(!(ovf && !done), "OVF without DONE");
    expect_that(!((pre || fb || chg || arm) && shield_on !== mode_sampled), "SHIELD_ON moved in a conversion");
  end

  function automatic bit idle;
    return {pre, fb, fbl, ref_high, chg, chgh, cmp, arm, shield_on, done, ovf} === '0 && count === '0;
  endfunction

  // RESET
  task automatic reset_pulse;
    #11 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #23 rst_n = 1'b1;
    repeat (4) @(posedge clk);
  endtask

  // ONE CONVERSION
  // crossing_low and crossing_high are the front end's crossing times on each range, so that a
  // conversion run on the wrong range trips at the wrong time. long_precharge expects the high
  // range's precharge on either range, after a change of mode.
  task automatic convert(input string name, input bit high, input realtime crossing_low, input realtime crossing_high,
                         input int expected, input bit overflow, input int neighbour, input disturbance_t disturbance,
                         input bit long_precharge = 1'b0);
    int precharge, autozero, result, held_count;
    realtime crossing, last_edge, deadline, done_after;
    bit held_ovf;
    string accepted;

    precharge = (high || long_precharge) ? PRECHARGE_HIGH : PRECHARGE_LOW;
    autozero = high ? AUTOZERO_HIGH : AUTOZERO_LOW;
    crossing = high ? crossing_high : crossing_low;
    front_end.crossing_low = crossing_low;
    front_end.crossing_high = crossing_high;
    range_sampled = high;
    range = high;
    clear_record();
    @(posedge clk) last_edge = $realtime;
    if (disturbance == CANCEL_AT_START) begin
      #35 cancel = ~cancel;
      #2 start = 1'b1;
    end else
      #37 start = 1'b1;
    mode_sampled = cancel;
    deadline = last_edge + (precharge + autozero + FULL + 12) * PERIOD;

    // DISTURBANCES
    // START falls and rises again in precharge, auto-zero and charge, and stays high past DONE.
    case (disturbance)
      RESTART: begin
        #(5 * PERIOD) start = 1'b0;
        #(2 * PERIOD) start = 1'b1;
        #((precharge + autozero / 2 - 3) * PERIOD) start = 1'b0;
        #(2 * PERIOD) start = 1'b1;
        #((autozero / 2 + 1.5) * PERIOD) start = 1'b0;
        #(2 * PERIOD) start = 1'b1;
      end
      RANGE_CHANGE:
        #(4 * PERIOD) range = ~high;
      CANCEL_CHANGE:
        #(4 * PERIOD) cancel = ~cancel;
      CANCEL_PULSE: begin
        #(5 * PERIOD) cancel = ~cancel;
        #(5 * PERIOD) cancel = ~cancel;
      end
      default: ;
    endcase

    while (!(done === 1'b1 && done_rises > 0) && $realtime < deadline) begin
      @(posedge clk);
      #1;
    end
    if (done !== 1'b1) begin
      expect_that(1'b0, $sformatf("%s: no DONE within %0d periods of START", name, precharge + autozero + FULL + 12));
      start = 1'b0;
      reset_pulse();
      return;
    end

    // PHASES
    expect_that(pre_rises == 1 && near(pre_rise, last_edge + 3 * PERIOD),
                $sformatf("%s: one precharge, from the third rising edge after START", name));
    expect_that(near(pre_fall - pre_rise, precharge * PERIOD), $sformatf("%s: precharge of %0d cycles", name, precharge));
    expect_that(fb_rises == 1 && near(fb_rise - pre_fall, PERIOD), $sformatf("%s: one cycle of gap after precharge", name));
    expect_that(near(fb_fall - fb_rise, autozero * PERIOD), $sformatf("%s: auto-zero of %0d cycles", name, autozero));
    if (high) begin
      expect_that(fbl_rises == 1 && near(fbl_rise, fb_rise), $sformatf("%s: FBL closes with FB", name));
      expect_that(near(fb_fall - fbl_fall, PERIOD), $sformatf("%s: FBL opens one cycle before FB", name));
    end else
      expect_that(fbl_rises == 0, $sformatf("%s: FBL stays open on the low range", name));
    expect_that(chg_rises == 1 && near(chg_rise - fb_fall, PERIOD / 2) && clock_at_charge === 1'b0,
                $sformatf("%s: the charge starts on the falling edge half a cycle after FB opens", name));
    expect_that(arm_rises == 1 && near(arm_rise - chg_rise, PERIOD), $sformatf("%s: ARM one period after the charge starts", name));
    expect_that(shield_at_charge === mode_sampled && shield_moves == 0,
                $sformatf("%s: SHIELD_ON %0d through the conversion", name, mode_sampled));

    // RESULT
    result = count;
    if (overflow)
      done_after = crossing == 0.0 ? 3.5 : FULL + 2.5;
    else
      done_after = result + 2.5;
    expect_that(done_rises == 1 && clock_at_done === 1'b1 && near(done_rise - chg_rise, done_after * PERIOD),
                $sformatf("%s: DONE %0.2f periods after the charge start, expected %0.1f", name,
                          (done_rise - chg_rise) / PERIOD, done_after));
    expect_that(near(chg_fall, done_rise) && near(arm_fall, done_rise), $sformatf("%s: CHG and ARM open with DONE", name));
    accepted = $sformatf("%0d", expected);
    if (neighbour != expected)
      accepted = $sformatf("%0d or %0d", expected, neighbour);
    expect_that((count == expected || count == neighbour) && ovf === overflow,
                $sformatf("%s: COUNT %0d OVF %0d, expected %s and %0d", name, count, ovf, accepted, overflow));
    if (crossing < 0.0)
      $display("%s: COUNT %0d OVF %0d, expected %0d OVF %0d, no trip", name, count, ovf, expected, overflow);
    else
      $display("%s: COUNT %0d OVF %0d, expected %0d OVF %0d, trip %0.3f periods after the charge start", name, count,
               ovf, expected, overflow, crossing / PERIOD);

    // HOLD
    held_count = count;
    held_ovf = ovf;
    repeat (20) begin
      @(posedge clk);
      #1;
      expect_that(count == held_count && ovf === held_ovf && done === 1'b1, $sformatf("%s: result not held", name));
    end
    expect_that(pre_rises == 1, $sformatf("%s: a new precharge began without a START edge", name));
    expect_that(shield_on === cancel, $sformatf("%s: SHIELD_ON does not follow CANCEL after DONE", name));
    start = 1'b0;
  endtask

  task automatic convert_sensor(input int index, input disturbance_t disturbance, input string what,
                                input bit long_precharge = 1'b0);
    int other;
    realtime crossing_other;
    if (index < 0) begin
      expect_that(1'b0, $sformatf("%s: the sensor table has no line for this case", what));
      return;
    end
    other = find(!table_high[index], table_capacitance[index]);
    if (other < 0 && disturbance == RANGE_CHANGE) begin
      expect_that(1'b0, $sformatf("%s: the sensor table has no line for %0g pF on the other range", what,
                                  table_capacitance[index]));
      return;
    end
    crossing_other = other < 0 ? -1.0 : table_crossing[other];
    convert({sensor_name(index), what}, table_high[index],
            table_high[index] ? crossing_other : table_crossing[index],
            table_high[index] ? table_crossing[index] : crossing_other,
            table_count[index], table_ovf[index], table_neighbour[index], disturbance, long_precharge);
  endtask

  // RESET DURING A CONVERSION
  // The reset is asserted the given number of periods after START, or once DONE is high when that
  // number is negative, and released off the clock edges. The front end trips at arming in the
  // second case and never in the first.
  task automatic reset_during(input string name, input bit high, input real periods, input logic [9:0] state);
    range_sampled = high;
    mode_sampled = cancel;
    range = high;
    front_end.crossing_low = periods < 0.0 ? 0.0 : -1.0;
    front_end.crossing_high = periods < 0.0 ? 0.0 : -1.0;
    clear_record();
    @(posedge clk) #37 start = 1'b1;
    if (periods < 0.0)
      repeat (PRECHARGE_HIGH + AUTOZERO_HIGH + 12) begin
        @(posedge clk);
        #1;
        if (done === 1'b1 && done_rises > 0)
          break;
      end
    else
      #(periods * PERIOD);
    #3;
    expect_that({pre, fb, fbl, ref_high, chg, chgh, cmp, arm, done, ovf} === state,
                $sformatf("reset in %s: outputs %b when the reset comes, expected %b", name,
                          {pre, fb, fbl, ref_high, chg, chgh, cmp, arm, done, ovf}, state));
    rst_n = 1'b0;
    #0.001;
    expect_that(idle(), $sformatf("reset in %s: a switch is still closed or a flag set after reset", name));
    start = 1'b0;
    repeat (3) begin
      @(posedge clk);
      #1;
      expect_that(idle(), $sformatf("reset in %s: an output moved while RST_N is low", name));
    end
    #59 rst_n = 1'b1;
    repeat (6) begin
      @(posedge clk);
      #1;
      expect_that(idle(), $sformatf("reset in %s: an output moved after release with no START", name));
    end
  endtask

  // START HIGH THROUGH A RESET
  // START rises while RST_N is low and stays high after the release, which is no rising edge.
  task automatic start_high_through_reset;
    clear_record();
    @(posedge clk) #11 rst_n = 1'b0;
    #40 start = 1'b1;
    repeat (3) @(posedge clk);
    #23 rst_n = 1'b1;
    repeat (20) begin
      @(posedge clk);
      #1;
      expect_that(idle() && pre_rises == 0, "START high through reset: a conversion began without a rising edge");
    end
    start = 1'b0;
    repeat (4) @(posedge clk);
  endtask

  // CANCEL BETWEEN CONVERSIONS
  // SHIELD_ON must follow a change of CANCEL within the synchroniser's three edges.
  task automatic set_cancel(input bit level, input string what);
    @(posedge clk) #61 cancel = level;
    repeat (3) @(posedge clk);
    #1;
    expect_that(shield_on === level, $sformatf("SHIELD_ON does not follow CANCEL %0d %s", level, what));
  endtask

  // RESET IN CANCEL MODE
  // The reset switches the buffer off at once, and with CANCEL still high it comes back on after
  // the release.
  task automatic reset_in_cancel_mode;
    expect_that(shield_on === 1'b1 && cancel === 1'b1, "reset in cancel mode: SHIELD_ON low before the reset");
    @(posedge clk) #11 rst_n = 1'b0;
    #0.001;
    expect_that(idle(), "reset in cancel mode: an output is still high after reset");
    repeat (3) @(posedge clk);
    #23 rst_n = 1'b1;
    repeat (5) @(posedge clk);
    #1;
    expect_that(shield_on === 1'b1, "reset in cancel mode: SHIELD_ON does not follow CANCEL after the release");
  endtask

  // CASES
  initial begin
    read_table();
    fork
      begin
        #((sensors + 40) * 6000 * PERIOD);
        $display("time-out");
        $display("failures = %0d", failures + 1);
        $finish;
      end
    join_none

    #1060 rst_n = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    expect_that(idle(), "switches open and flags clear after reset");

    // SENSORS OF THE TABLE
    for (int index = 0; index < sensors; index++)
      convert_sensor(index, PLAIN, "");

    // TRIP AT ARMING AND NO TRIP
    convert("low, trip at arming", 1'b0, 0.0, -1.0, FULL, 1'b1, FULL, PLAIN);
    convert("high, trip at arming", 1'b1, -1.0, 0.0, FULL, 1'b1, FULL, PLAIN);
    convert("low, no trip", 1'b0, -1.0, -1.0, FULL, 1'b1, FULL, PLAIN);
    convert("high, no trip", 1'b1, -1.0, -1.0, FULL, 1'b1, FULL, PLAIN);

    // START WHILE RUNNING
    convert_sensor(find(1'b0, 22.0), RESTART, ", START again in every phase");
    convert_sensor(find(1'b1, 220.0), RESTART, ", START again in every phase");

    // RANGE CHANGED AFTER START
    convert_sensor(find(1'b0, 220.0), RANGE_CHANGE, ", RANGE high after START");
    convert_sensor(find(1'b1, 220.0), RANGE_CHANGE, ", RANGE low after START");

    // RESET DURING A CONVERSION
    // Each reset is followed by a whole conversion, which must be correct.
    reset_during("precharge", 1'b0, 8.4, 10'b1000000000);
    convert_sensor(find(1'b0, 22.0), PLAIN, " after reset in precharge");
    reset_during("auto-zero", 1'b1, 300.4, 10'b0110000000);
    convert_sensor(find(1'b1, 220.0), PLAIN, " after reset in auto-zero");
    reset_during("charge", 1'b1, PRECHARGE_HIGH + AUTOZERO_HIGH + 12.4, 10'b0001111100);
    convert_sensor(find(1'b1, 100.0), PLAIN, " after reset in charge");
    reset_during("done", 1'b0, -1.0, 10'b0000000011);
    convert_sensor(find(1'b0, 10.0), PLAIN, " after reset with DONE and OVF");

    // START HIGH THROUGH A RESET
    // The next conversion needs a new rising edge of START.
    start_high_through_reset();
    convert_sensor(find(1'b0, 22.0), PLAIN, " after START held high through reset");

    // CANCEL MODE
    // A conversion after a change of mode gets the long precharge, and the next one its own.
    set_cancel(1'b1, "between conversions");
    convert_sensor(find(1'b0, 22.0), PLAIN, ", first after CANCEL rose", 1'b1);
    convert_sensor(find(1'b0, 22.0), PLAIN, ", CANCEL held high");
    convert_sensor(find(1'b1, 220.0), PLAIN, ", CANCEL held high");
    convert_sensor(find(1'b0, 10.0), CANCEL_CHANGE, ", CANCEL low after START");
    convert_sensor(find(1'b0, 22.0), PLAIN, ", first after CANCEL fell", 1'b1);
    convert_sensor(find(1'b0, 22.0), PLAIN, ", CANCEL held low");
    convert_sensor(find(1'b0, 22.0), CANCEL_PULSE, ", CANCEL pulse while running");
    convert_sensor(find(1'b0, 22.0), PLAIN, " after a CANCEL pulse while running");
    convert_sensor(find(1'b0, 10.0), CANCEL_AT_START, ", CANCEL rising with START", 1'b1);
    convert_sensor(find(1'b0, 10.0), PLAIN, ", CANCEL held high");

    // CANCEL off and on again between two conversions
    set_cancel(1'b0, "between conversions");
    set_cancel(1'b1, "between conversions");
    convert_sensor(find(1'b0, 22.0), PLAIN, ", CANCEL off and on since the last", 1'b1);

    // CANCEL high through a reset
    reset_in_cancel_mode();
    convert_sensor(find(1'b0, 22.0), PLAIN, ", first after reset with CANCEL high", 1'b1);
    convert_sensor(find(1'b0, 22.0), PLAIN, ", CANCEL held high after reset");
    convert_sensor(find(1'b0, 22.0), CANCEL_AT_START, ", CANCEL falling with START", 1'b1);

    $display("sensors = %0d", sensors);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
