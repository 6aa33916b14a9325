// Antalon logic: synchronisers, sequencer and counter.
module antalon_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        range,
  input  logic        cancel,
  input  logic        trip,
  output logic        pre,
  output logic        fb,
  output logic        fbl,
  output logic        ref_high,  // pin REF, a keyword in SystemVerilog
  output logic        chg,
  output logic        chgh,
  output logic        cmp,
  output logic        arm,
  output logic        shield_on,
  output logic [11:0] count,
  output logic        done,
  output logic        ovf
);

  // RESET SYNCHRONISER
  logic reset_meta, reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      {reset_meta, reset_n} <= 2'b00;
    else
      {reset_meta, reset_n} <= {1'b1, reset_meta};

  // START AND CANCEL SYNCHRONISERS
  // The START flops reset high, so that a START held high through a reset is not taken as a rising
  // edge: START must be seen low before it can begin a conversion.
  logic start_meta, start_sync, start_last;
  logic cancel_meta, cancel_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      {start_meta, start_sync, start_last} <= 3'b111;
      {cancel_meta, cancel_sync} <= 2'b00;
    end else begin
      {start_meta, start_sync, start_last} <= {start, start_meta, start_sync};
      {cancel_meta, cancel_sync} <= {cancel, cancel_meta};
    end

  // TRIP SYNCHRONISER
  // The first flop samples the latch on the falling edge, as the charge starts, so that COUNT is the
  // number of whole periods from the charge start to the trip. It has half a period to settle.
  logic trip_meta, trip_sync;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n)
      trip_meta <= 1'b0;
    else
      trip_meta <= trip;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)
      trip_sync <= 1'b0;
    else
      trip_sync <= trip_meta;

  // SEQUENCER AND COUNTER
  logic        load, enable, full, near_full;
  logic [11:0] preset;

  antalon_seq sequencer (
    .clk, .rst_n(reset_n), .start(start_sync & ~start_last), .range, .cancel(cancel_sync),
    .trip(trip_sync), .count, .full, .near_full, .load, .preset, .enable,
    .pre, .fb, .fbl, .ref_high, .chg, .chgh, .cmp, .arm, .shield_on, .done, .ovf
  );

  antalon_counter counter (
    .clk, .rst_n(reset_n), .load, .preset, .enable, .count, .full, .near_full
  );

endmodule
