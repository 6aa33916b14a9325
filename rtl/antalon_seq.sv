// Conversion sequencer: precharge, auto-zero, charge and done.
module antalon_seq (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,      // one-cycle pulse from the START synchroniser
  input  logic        range,
  input  logic        cancel,     // synchronised CANCEL
  input  logic        trip,       // synchronised latch output
  input  logic [11:0] count,
  input  logic        full,
  input  logic        near_full,
  output logic        load,
  output logic [11:0] preset,
  output logic        enable,
  output logic        pre,
  output logic        fb,
  output logic        fbl,
  output logic        ref_high,  // pin REF, a keyword in SystemVerilog
  output logic        chg,
  output logic        chgh,
  output logic        cmp,
  output logic        arm,
  output logic        shield_on,
  output logic        done,
  output logic        ovf
);

  // PHASE PRESETS
  // Every phase counts up to 4095, so a phase of N cycles loads 4096 - N.
  localparam logic [11:0] PRECHARGE_LOW  = 12'd4080;  // 16 cycles
  localparam logic [11:0] PRECHARGE_HIGH = 12'd3904;  // 192 cycles
  localparam logic [11:0] AUTOZERO_LOW   = 12'd4032;  // 64 cycles
  localparam logic [11:0] AUTOZERO_HIGH  = 12'd3584;  // 512 cycles
  localparam logic [11:0] FULL           = 12'd4095;  // charge start and overflow

  logic range_held;
  logic precharge, settle, autozero, autozero_large, release_gap, charging;
  logic late;      // past the arming window
  logic drive;     // falling-edge copy of the charge phase
  logic armed;

  // PHASE DECODE
  logic running, begin_conversion, stop, overflow;

  assign running = precharge | settle | autozero | release_gap | charging;
  assign begin_conversion = start & ~running;

  // A trip seen before the counter passes 1 was already there when the latch was armed.
  assign stop = charging & (trip | (late & full));
  assign overflow = charging & (late ? full : trip);

  // SHIELD has to slew to VCM into its load before auto-zero, so the first conversion after a
  // change of mode gets the high range's precharge on either range.
  logic mode_moved;   // shield_on changed since the last conversion began
  logic mode_change;

  assign mode_change = mode_moved | (cancel != shield_on);

  // COUNTER CONTROL
  always_comb begin
    load = 1'b1;
    preset = FULL;
    if (begin_conversion)
      preset = (range | mode_change) ? PRECHARGE_HIGH : PRECHARGE_LOW;
    else if (settle)
      preset = range_held ? AUTOZERO_HIGH : AUTOZERO_LOW;
    else if (!(autozero & full) && !overflow)
      load = 1'b0;
  end

  assign enable = precharge | autozero | (charging & ~stop);

  // RISING-EDGE STATE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      range_held <= 1'b0;
      precharge <= 1'b0;
      settle <= 1'b0;
      autozero <= 1'b0;
      autozero_large <= 1'b0;
      release_gap <= 1'b0;
      charging <= 1'b0;
      late <= 1'b0;
      done <= 1'b0;
      ovf <= 1'b0;
    end else begin
      if (begin_conversion)
        range_held <= range;
      precharge <= begin_conversion | (precharge & ~full);
      settle <= precharge & full;
      autozero <= settle | (autozero & ~full);
      autozero_large <= (settle & range_held) | (autozero_large & ~near_full);
      release_gap <= autozero & full;
      charging <= release_gap | (charging & ~stop);
      if (release_gap)
        late <= 1'b0;
      else if (charging && count == 12'd1)
        late <= 1'b1;
      done <= stop | (done & ~begin_conversion);
      ovf <= overflow | (ovf & ~begin_conversion);
    end

  // CANCEL MODE
  // The buffer follows CANCEL between conversions and keeps the mode sampled at the start of one.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      shield_on <= 1'b0;
      mode_moved <= 1'b0;
    end else begin
      if (!running)
        shield_on <= cancel;
      if (begin_conversion)
        mode_moved <= 1'b0;
      else if (!running && cancel != shield_on)
        mode_moved <= 1'b1;
    end

  // FALLING-EDGE CHARGE CONTROL
  // The charge starts half a cycle into the release gap and the latch is armed one cycle later.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      drive <= 1'b0;
      armed <= 1'b0;
    end else begin
      drive <= release_gap | charging;
      armed <= drive & charging;
    end

  // OUTPUTS
  // DONE gates the falling-edge flops so that the charge ends on the stopping edge. Both flops
  // have fallen half a cycle before the earliest next START can clear DONE, so no glitch results.
  assign pre = precharge;
  assign fb = autozero;
  assign fbl = autozero_large;
  assign ref_high = drive & ~done;
  assign chg = drive & ~done;
  assign cmp = drive & ~done;
  assign chgh = drive & ~done & range_held;
  assign arm = armed & ~done;

endmodule
