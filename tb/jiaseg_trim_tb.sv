`timescale 1ns/1ps

module jiaseg_trim_tb;

  localparam int Quarter = 125;         // quarter of the 2 MHz clock period, ns
  localparam int SearchEdges = 10;
  localparam int EdgeLimit = 16;

  logic       clk;
  logic       rst_n;
  logic       trim_en;
  logic [1:0] seg_sel;
  logic [7:0] code_in;
  logic       cmp_out;
  logic [7:0] dac_code;
  logic [3:0] seg_en;
  logic       sense_en;
  logic       cmp_clk;
  logic [7:0] code_out;
  logic       trim_done;
  logic       trim_fault;

  int  failures;
  int  unknown_outputs;
  int  strobes;
  int  target;                          // first code whose replica current reaches the target
  bit  reference_present;

  // Target 256 is a replica that never reaches the target, so the search ends at full scale.
  int  targets[] = '{0, 1, 2, 100, 127, 128, 129, 254, 255, 256};

  jiaseg_trim dut (.*);

  // COMPARATOR MODEL
  always @(posedge cmp_clk) begin
    strobes++;
    cmp_out <= reference_present && (int'(dac_code) < target);
  end

  // HELPERS
  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  // One full clock period; returns in the middle of the low phase, away from both edges.
  task automatic tick();
    #(Quarter) clk = 1'b1;
    #(2 * Quarter) clk = 1'b0;
    #(Quarter);
  endtask

  function automatic logic [7:0] expected_code(input int goal, input bit present);
    if (!present || goal <= 0)
      return 8'd0;
    return (goal > 255) ? 8'd255 : 8'(goal - 1);
  endfunction

  task automatic run_search(input int goal, input bit present);
    int          edges;
    int          first_strobe;
    logic [7:0]  expected;

    target = goal;
    reference_present = present;
    expected = expected_code(goal, present);
    first_strobe = strobes;
    trim_en = 1'b1;

    // The previous result stays valid until the first edge of this search.
    edges = 0;
    do begin
      tick();
      edges++;
      check(sense_en === 1'b1, "sense_en high in trim mode");
      if (edges < SearchEdges - 1)
        check(cmp_clk === 1'b1, "cmp_clk high in the low phase of a decision cycle");
      if (edges == 1)
        check(trim_done === 1'b0, "trim_done cleared when a search starts");
    end while (!trim_done && edges < EdgeLimit);

    check(edges == SearchEdges, $sformatf("search length %0d edges for target %0d", edges, goal));
    check(strobes - first_strobe == 8, $sformatf("%0d strobes for target %0d", strobes - first_strobe, goal));
    check(code_out === expected, $sformatf("code_out %0d, expected %0d for target %0d", code_out, expected, goal));
    check(trim_fault === (expected == 8'd0 || expected == 8'd255), $sformatf("trim_fault for target %0d", goal));
    check(dac_code === expected, "dac_code holds the result in trim mode");

    repeat (2) begin
      check(cmp_clk === 1'b0, "cmp_clk low after the search");
      tick();
    end
    check(trim_done === 1'b1 && code_out === expected, "result held while trim_en stays high");
    check(strobes - first_strobe == 8, "no strobe after the search");

    trim_en = 1'b0;
    #(Quarter);
    check(dac_code === code_in, "dac_code follows code_in after trim");
    check(sense_en === 1'b0, "sense_en low after trim");
    tick();
    check(trim_done === 1'b1 && code_out === expected && trim_fault === (expected == 8'd0 || expected == 8'd255),
          "result held in mission mode");
  endtask

  // SEQUENCE
  initial begin
    failures = 0;
    unknown_outputs = 0;
    strobes = 0;
    target = 0;
    reference_present = 1'b1;

    clk = 1'b0;
    rst_n = 1'b1;
    trim_en = 1'b0;
    seg_sel = 2'b11;
    code_in = 8'h5a;
    cmp_out = 1'b0;

    // RESET
    // Drop reset after time zero so the flops see the edge whatever the process order.
    #1 rst_n = 1'b0;
    #(Quarter);
    unknown_outputs += $isunknown(dac_code);
    unknown_outputs += $isunknown(seg_en);
    unknown_outputs += $isunknown(sense_en);
    unknown_outputs += $isunknown(cmp_clk);
    unknown_outputs += $isunknown(code_out);
    unknown_outputs += $isunknown(trim_done);
    unknown_outputs += $isunknown(trim_fault);
    $display("unknown_outputs = %0d", unknown_outputs);
    failures += unknown_outputs;
    check(trim_done === 1'b0 && trim_fault === 1'b0 && code_out === 8'h00, "reset values");

    rst_n = 1'b1;
    tick();

    // MISSION MODE
    for (int i = 0; i < 8; i++) begin
      code_in = 8'h01 << i;
      #1;
      check(dac_code === code_in, $sformatf("dac_code mux for code_in %02h", code_in));
    end
    code_in = 8'hc3;
    repeat (3) begin
      tick();
      check(cmp_clk === 1'b0 && sense_en === 1'b0 && trim_done === 1'b0, "idle in mission mode");
    end

    // SEGMENT DECODE
    for (int mode = 0; mode < 2; mode++) begin
      trim_en = 1'(mode);
      for (int sel = 0; sel < 4; sel++) begin
        seg_sel = 2'(sel);
        #1;
        check(seg_en === ((sel == 0) ? 4'b0001 : (sel == 1) ? 4'b0011 : 4'b1111),
              $sformatf("seg_en for seg_sel %0d, trim_en %0d", sel, mode));
      end
    end
    trim_en = 1'b0;
    seg_sel = 2'b11;
    tick();

    // SEARCHES
    foreach (targets[k])
      run_search(targets[k], 1'b1);

    // MISSING REFERENCE
    run_search(128, 1'b0);

    // STOPPED CLOCK
    target = 77;
    reference_present = 1'b1;
    trim_en = 1'b1;
    repeat (4) tick();
    repeat (40) begin
      #(4 * Quarter);
      check(trim_done === 1'b0, "trim_done low with the clock stopped");
    end
    repeat (6) tick();
    check(trim_done === 1'b1 && code_out === 8'd76, "search completes after the clock resumes");
    trim_en = 1'b0;
    tick();

    // ABORTED SEARCH
    trim_en = 1'b1;
    repeat (3) tick();
    trim_en = 1'b0;
    tick();
    check(trim_done === 1'b0 && cmp_clk === 1'b0, "aborted search leaves no result");
    check(dac_code === code_in, "dac_code follows code_in after an aborted search");

    // RESET DURING SEARCH
    run_search(200, 1'b1);
    trim_en = 1'b1;
    repeat (3) tick();
    rst_n = 1'b0;
    #(Quarter);
    check(trim_done === 1'b0 && code_out === 8'h00 && cmp_clk === 1'b0 && dac_code === 8'h00,
          "reset clears a running search");
    trim_en = 1'b0;
    rst_n = 1'b1;
    tick();

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
