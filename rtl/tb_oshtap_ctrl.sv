`timescale 1ns / 1ps

module tb_oshtap_ctrl;

  localparam real PERIOD = 2000.0;

  logic clk = 1'b0;
  logic hold = 1'b0;
  logic rst_n = 1'b0;
  logic core_ok = 1'b0;
  logic [2:0] code = 3'd0;
  logic chop;
  logic fast;
  logic step;
  logic [7:0] sel;

  int failures = 0;
  int unknown_outputs = 0;

  oshtap_ctrl dut (
      .clk(clk),
      .hold(hold),
      .rst_n(rst_n),
      .core_ok(core_ok),
      .code(code),
      .chop(chop),
      .fast(fast),
      .step(step),
      .sel(sel)
  );

  always #(PERIOD / 2) clk = ~clk;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ns: %s (code=%0d sel=%b fast=%b)", $time, what, code, sel, fast);
  endtask

  task automatic check_decoder(input string phase);
    for (int k = 0; k < 8; k++) begin
      code = 3'(k);
      #10;
      if (sel !== 8'(1 << k)) fail($sformatf("%s: sel is not one-hot for code %0d", phase, k));
    end
  endtask

  task automatic check_unknown();
    if ($isunknown(fast)) unknown_outputs++;
    for (int k = 0; k < 8; k++) if ($isunknown(sel[k])) unknown_outputs++;
  endtask

  // a short rst_n pulse, then PERIODS clk periods into the quick start that follows
  task automatic enter_quick_start(input int periods);
    @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (periods + 2) @(posedge clk);
    #(PERIOD / 4);
    if (fast !== 1'b1) fail($sformatf("fast not high %0d periods into a quick start", periods));
  endtask

  // Counts clk periods with fast high, sampling a quarter period after each rising edge
  // so that a gate-level netlist with cell delays passes the same checks.
  task automatic measure_quick_start(output int high_periods, output int edges_to_rise);
    high_periods = 0;
    edges_to_rise = 0;
    while (!fast && edges_to_rise < 10) begin
      @(posedge clk);
      #(PERIOD / 4);
      edges_to_rise++;
    end
    while (fast && high_periods < 100) begin
      @(posedge clk);
      #(PERIOD / 4);
      high_periods++;
    end
  endtask

  int high_periods;
  int edges_to_rise;

  task automatic check_quick_start(input string after, input int rise, input int high);
    $display("%s: fast rose at clk edge %0d, high for %0d periods", after, rise, high);
    if (rise != 2) fail($sformatf("%s: fast rose %0d edges after release, not 2", after, rise));
    if (high != 32) fail($sformatf("%s: fast was high for %0d periods, not 32", after, high));
  endtask

  initial begin
    // reset held
    #(3.3 * PERIOD);
    check_unknown();
    if (fast !== 1'b0) fail("fast is not low in reset");
    check_decoder("in reset");
    if (fast !== 1'b0) fail("fast rose in reset");

    // core_ok alone does not release
    core_ok = 1'b1;
    #(4 * PERIOD);
    if (fast !== 1'b0) fail("fast rose with rst_n low");

    // release, away from a clk edge
    #(PERIOD / 4);
    rst_n = 1'b1;
    measure_quick_start(high_periods, edges_to_rise);
    check_quick_start("first release", edges_to_rise, high_periods);

    // stays low, decoder follows code
    repeat (100) begin
      @(negedge clk);
      if (fast !== 1'b0) fail("fast rose again without a reset");
    end
    check_decoder("running");

    // rst_n low and high again while running restarts the timer behind the synchroniser
    @(negedge clk);
    rst_n = 1'b0;
    repeat (3) @(negedge clk);
    if (fast !== 1'b0) fail("fast rose with rst_n low while running");
    rst_n = 1'b1;
    measure_quick_start(high_periods, edges_to_rise);
    check_quick_start("rst_n toggled while running", edges_to_rise, high_periods);

    // core_ok drops while running and returns: a whole quick start again
    repeat (20) @(negedge clk);
    core_ok = 1'b0;
    repeat (3) @(negedge clk);
    if (fast !== 1'b0) fail("fast rose with core_ok low while running");
    core_ok = 1'b1;
    measure_quick_start(high_periods, edges_to_rise);
    check_quick_start("core_ok returned while running", edges_to_rise, high_periods);

    // core_ok drops in the middle of a quick start: reset at once, then a whole quick start again
    enter_quick_start(10);
    core_ok = 1'b0;
    #20;
    if (fast !== 1'b0) fail("fast did not fall at once with core_ok low");
    repeat (3) @(posedge clk);
    #1;
    if (fast !== 1'b0) fail("fast rose with core_ok low");
    check_decoder("core_ok low");
    @(negedge clk);
    core_ok = 1'b1;
    measure_quick_start(high_periods, edges_to_rise);
    check_quick_start("core_ok returned in a quick start", edges_to_rise, high_periods);

    // rst_n low in the middle of a quick start clears fast at once
    enter_quick_start(6);
    rst_n = 1'b0;
    #20;
    if (fast !== 1'b0) fail("fast did not fall at once with rst_n low");
    #(2 * PERIOD);
    rst_n = 1'b1;
    measure_quick_start(high_periods, edges_to_rise);
    check_quick_start("rst_n pulse in a quick start", edges_to_rise, high_periods);

    // code changes while the quick start runs: sel follows at once, fast runs on
    @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    fork
      measure_quick_start(high_periods, edges_to_rise);
      begin
        repeat (6) @(negedge clk);
        for (int k = 7; k >= 0; k--) begin
          code = 3'(k);
          #10;
          if (sel !== 8'(1 << k)) fail($sformatf("quick start: sel is not one-hot for code %0d", k));
          if (fast !== 1'b1) fail($sformatf("quick start: fast fell when code went to %0d", k));
          @(negedge clk);
        end
      end
    join
    check_quick_start("code changed in a quick start", edges_to_rise, high_periods);

    // a reset pulse shorter than a clk period still restarts the timer
    repeat (40) @(posedge clk);
    #(PERIOD / 3);
    rst_n = 1'b0;
    #(PERIOD / 5);
    rst_n = 1'b1;
    measure_quick_start(high_periods, edges_to_rise);
    if (high_periods != 32) fail($sformatf("after a short pulse: fast high for %0d periods", high_periods));

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
