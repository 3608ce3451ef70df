// Packed-port shell of the trim logic for co-simulation.
`timescale 1ns/1ps
module jiaseg_trim_cosim (
  input  logic [15:0] inputs,
  output logic [23:0] outputs
);
  logic [23:0] product;

  jiaseg_trim logic_core (
    .clk(inputs[13]), .rst_n(inputs[12]), .trim_en(inputs[11]), .seg_sel(inputs[10:9]),
    .code_in(inputs[8:1]), .cmp_out(inputs[0]),
    .dac_code(product[23:16]), .seg_en(product[15:12]), .sense_en(product[11]), .cmp_clk(product[10]),
    .code_out(product[9:2]), .trim_done(product[1]), .trim_fault(product[0]));

  // PRIMING
  // d_cosim never initialises its record of the outputs it last sent and drops a change that
  // equals that record, so the first 1 of an output can be lost. While prime (inputs[15]) is high,
  // every output follows prime_level (inputs[14]), which the tester takes high twice during reset.
  // The second high and the low after it always reach the SPICE nodes.
  assign outputs = inputs[15] ? {24{inputs[14]}} : product;
endmodule
