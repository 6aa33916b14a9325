// Runs the logic on a bench's own pin schedule and prints every change of the front end's controls.
`timescale 1ns / 1ps

module antalon_sequence_tb;

  // BRIDGE TIMING
  // The bench clock crosses VDD/2 1 ns into each 2 ns edge, and the cosim input bridges add 0.2 ns.
  localparam realtime PERIOD = 250.0;
  localparam realtime RISE_SEEN = 1.2;
  localparam realtime FALL_SEEN = 126.2;

  // The pins start unknown, so that the events at time zero assert the reset as an edge.
  logic clk = 1'b0, rst_n, start, range, cancel, trip;
  logic pre, fb, fbl, ref_high, chg, chgh, cmp, arm, shield_on, done, ovf;
  logic [11:0] count;

  antalon_logic logic_core (
    .clk, .rst_n, .start, .range, .cancel, .trip, .pre, .fb, .fbl, .ref_high, .chg, .chgh, .cmp,
    .arm, .shield_on, .count, .done, .ovf
  );

  string events_path, trips_path, out_path;
  realtime delays[$];   // trip delay of each charge, ns
  int charges = 0;
  logic crossed = 1'b0;
  realtime stop_time;
  integer out;

  // CLOCK
  initial begin
    #(RISE_SEEN);
    forever begin
      clk = 1'b1;
      #(FALL_SEEN - RISE_SEEN) clk = 1'b0;
      #(PERIOD - FALL_SEEN + RISE_SEEN);
    end
  end

  // PIN EVENTS
  // One line a bridge event, "time_ns pin level", in time order, and one trip delay in ns a line.
  initial begin
    integer file, found, level;
    realtime at, delay;
    string pin;
    if (!$value$plusargs("events=%s", events_path) || !$value$plusargs("trips=%s", trips_path) ||
        !$value$plusargs("out=%s", out_path) || !$value$plusargs("stop=%f", stop_time)) begin
      $display("sequence: +events, +trips, +out and +stop are required");
      $finish(1);
    end
    file = $fopen(trips_path, "r");
    if (file == 0) begin
      $display("sequence: can't open %s", trips_path);
      $finish(1);
    end
    while (!$feof(file)) begin
      found = $fscanf(file, "%f\n", delay);
      if (found != 1) begin
        $display("sequence: unparsed trip line in %s", trips_path);
        $finish(1);
      end
      delays.push_back(delay);
    end
    $fclose(file);

    out = $fopen(out_path, "w");
    file = $fopen(events_path, "r");
    if (file == 0 || out == 0) begin
      $display("sequence: can't open %s or %s", events_path, out_path);
      $finish(1);
    end
    while (!$feof(file)) begin
      found = $fscanf(file, "%f %s %d\n", at, pin, level);
      if (found != 3) begin
        $display("sequence: unparsed event line in %s", events_path);
        $finish(1);
      end
      if (at < $realtime) begin
        $display("sequence: events out of time order at %0.3f ns", at);
        $finish(1);
      end
      #(at - $realtime);
      if (pin == "rst_n")
        rst_n = level[0];
      else if (pin == "start")
        start = level[0];
      else if (pin == "range")
        range = level[0];
      else if (pin == "cancel")
        cancel = level[0];
      else begin
        $display("sequence: unknown pin %s", pin);
        $finish(1);
      end
    end
    $fclose(file);
  end

  // TRIP STAND-IN
  // The k-th charge's latch sets the k-th delay after CHG rises, once armed; ARM low clears it.
  task automatic cross_after(input int number);
    if (number > delays.size()) begin
      $display("sequence: charge %0d at %0.3f ns has no trip delay", number, $realtime);
      $finish(1);
    end
    #(delays[number - 1]);
    if (number == charges && chg === 1'b1)
      crossed = 1'b1;
  endtask

  always @(posedge chg) begin
    charges++;
    fork
      cross_after(charges);
    join_none
  end

  always @(negedge chg) crossed = 1'b0;

  initial trip = 1'b0;

  always @(arm or crossed or cmp)
    if (arm !== 1'b1)
      trip = 1'b0;
    else if (crossed && cmp === 1'b1)
      trip = 1'b1;

  // RECORD
  always @(pre) $fdisplay(out, "%0.3f pre %b", $realtime, pre);
  always @(fb) $fdisplay(out, "%0.3f fb %b", $realtime, fb);
  always @(fbl) $fdisplay(out, "%0.3f fbl %b", $realtime, fbl);
  always @(ref_high) $fdisplay(out, "%0.3f ref %b", $realtime, ref_high);
  always @(chg) $fdisplay(out, "%0.3f chg %b", $realtime, chg);
  always @(chgh) $fdisplay(out, "%0.3f chgh %b", $realtime, chgh);
  always @(cmp) $fdisplay(out, "%0.3f cmp %b", $realtime, cmp);
  always @(arm) $fdisplay(out, "%0.3f arm %b", $realtime, arm);
  always @(shield_on) $fdisplay(out, "%0.3f shield_on %b", $realtime, shield_on);
  always @(done) $fdisplay(out, "%0.3f done %b", $realtime, done);
  always @(ovf) $fdisplay(out, "%0.3f ovf %b", $realtime, ovf);
  always @(trip) $fdisplay(out, "%0.3f trip %b", $realtime, trip);

  initial begin
    wait (stop_time > 0.0);
    #(stop_time);
    $fdisplay(out, "%0.3f end %0d", $realtime, charges);
    $fclose(out);
    $finish;
  end

endmodule
