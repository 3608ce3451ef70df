// Packed-port shell of the trim logic for co-simulation.
`timescale 1ns/1ps
module jiaseg_trim_cosim (
  input  logic [13:0] inputs,
  output logic [23:0] outputs
);
  jiaseg_trim logic_core (
    .clk(inputs[13]), .rst_n(inputs[12]), .trim_en(inputs[11]), .seg_sel(inputs[10:9]),
    .code_in(inputs[8:1]), .cmp_out(inputs[0]),
    .dac_code(outputs[23:16]), .seg_en(outputs[15:12]), .sense_en(outputs[11]), .cmp_clk(outputs[10]),
    .code_out(outputs[9:2]), .trim_done(outputs[1]), .trim_fault(outputs[0]));
endmodule
