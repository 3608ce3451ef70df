// Bias trim control of the power-amplifier driver.
`timescale 1ns/1ps

module jiaseg_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trim_en,
  input  logic [1:0] seg_sel,
  input  logic [7:0] code_in,
  input  logic       cmp_out,    // 1: replica current below target
  output logic [7:0] dac_code,
  output logic [3:0] seg_en,
  output logic       sense_en,
  output logic       cmp_clk,    // high: comparator evaluates
  output logic [7:0] code_out,
  output logic       trim_done,
  output logic       trim_fault  // result at either end of the range
);

  logic       launched;    // search started in this trim window
  logic       busy;        // comparator decisions pending
  logic       finishing;   // last decision taken, result not yet stored
  logic [7:0] search;
  logic [7:0] trial;       // one-hot bit under test

  // SEARCH SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      launched   <= 1'b0;
      busy       <= 1'b0;
      finishing  <= 1'b0;
      search     <= 8'h00;
      trial      <= 8'h00;
      code_out   <= 8'h00;
      trim_done  <= 1'b0;
      trim_fault <= 1'b0;
    end else if (!trim_en) begin
      launched  <= 1'b0;
      busy      <= 1'b0;
      finishing <= 1'b0;
    end else if (!launched) begin
      launched   <= 1'b1;
      busy       <= 1'b1;
      search     <= 8'h80;
      trial      <= 8'h80;
      trim_done  <= 1'b0;
      trim_fault <= 1'b0;
    end else if (busy) begin
      search <= (cmp_out ? search : search & ~trial) | (trial >> 1);
      trial  <= trial >> 1;
      if (trial[0]) begin
        busy      <= 1'b0;
        finishing <= 1'b1;
      end
    end else if (finishing) begin
      finishing  <= 1'b0;
      code_out   <= search;
      trim_done  <= 1'b1;
      trim_fault <= (search == 8'h00) || (search == 8'hff);
    end
  end

  // COMPARATOR STROBE
  // Gate the strobe with the inverted clock and a flop that changes only on the rising
  // edge, so busy settles while ~clk is low and the strobe carries no glitch.
  assign cmp_clk = busy & ~clk;

  // OUTPUT DECODE
  assign dac_code = trim_en ? search : code_in;
  assign sense_en = trim_en;

  always_comb begin
    case (seg_sel)
      2'b00:   seg_en = 4'b0001;
      2'b01:   seg_en = 4'b0011;
      default: seg_en = 4'b1111;
    endcase
  end

endmodule
