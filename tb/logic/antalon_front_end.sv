// Behavioural stand-in of the analog front end, whose latch sets at a given crossing time.
`timescale 1ns / 1ps

module antalon_front_end (
  input  logic chg,
  input  logic chgh,
  input  logic cmp,
  input  logic arm,
  output logic trip
);

  // CROSSING TIMES
  // In ns from the charge start on each range. A negative time never crosses, and zero crosses as
  // the charge starts, so that the latch sets as soon as it is armed.
  realtime crossing_low = -1.0;
  realtime crossing_high = -1.0;

  logic crossed = 1'b0;
  int charge = 0;   // charges begun, so that a crossing from an aborted charge is dropped

  initial trip = 1'b0;

  // The range is read 1 ps after CHG rises because CHGH rises in the same time step.
  task automatic schedule_crossing(input int number, input realtime began);
    realtime delay;
    #0.001;
    delay = chgh ? crossing_high : crossing_low;
    if (delay < 0.0)
      return;
    if (began + delay > $realtime)
      #(began + delay - $realtime);
    if (number == charge && chg === 1'b1)
      crossed = 1'b1;
  endtask

  always @(posedge chg) begin
    charge++;
    fork
      schedule_crossing(charge, $realtime);
    join_none
  end

  always @(negedge chg) crossed = 1'b0;

  // LATCH
  // ARM low clears it, and the comparator sets it only while CMP enables the output inverter.
  always @(arm or crossed or cmp)
    if (arm !== 1'b1)
      trip = 1'b0;
    else if (crossed && cmp === 1'b1)
      trip = 1'b1;

endmodule
