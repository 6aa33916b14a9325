// Antalon logic with its pins gathered into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module antalon_logic_cosim (
  input  logic [5:0]  pins_in,   // clk rst_n start range cancel trip, from bit 0
  output logic [22:0] pins_out   // pre fb fbl ref chg chgh cmp arm shield_on count[11:0] done ovf, from bit 0
);

  antalon_logic core (
    .clk(pins_in[0]), .rst_n(pins_in[1]), .start(pins_in[2]), .range(pins_in[3]), .cancel(pins_in[4]),
    .trip(pins_in[5]), .pre(pins_out[0]), .fb(pins_out[1]), .fbl(pins_out[2]), .ref_high(pins_out[3]),
    .chg(pins_out[4]), .chgh(pins_out[5]), .cmp(pins_out[6]), .arm(pins_out[7]), .shield_on(pins_out[8]),
    .count(pins_out[20:9]), .done(pins_out[21]), .ovf(pins_out[22])
  );

endmodule
