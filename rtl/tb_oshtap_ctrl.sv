`timescale 1ns / 1ps

module tb_oshtap_ctrl;

  localparam real PERIOD = 2000.0;

  logic clk = 1'b0;
  logic hold;
  logic rst_n;
  logic en;
  logic core_ok;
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
      .en(en),
      .core_ok(core_ok),
      .code(code),
      .chop(chop),
      .fast(fast),
      .step(step),
      .sel(sel)
  );

  // clock with a settable duty cycle, first rising edge at half a period
  real duty = 0.5;

  always begin
    #((1.0 - duty) * PERIOD) clk = 1'b1;
    #(duty * PERIOD) clk = 1'b0;
  end

  // edge counts and times of the outputs under test
  int chop_changes = 0;
  realtime chop_changed_at = 0;
  int step_rises = 0;
  int step_falls = 0;
  realtime step_rose_at = 0;
  realtime step_fell_at = 0;

  always @(chop) begin
    chop_changes++;
    chop_changed_at = $realtime;
  end

  always @(posedge step) begin
    step_rises++;
    step_rose_at = $realtime;
  end

  always @(negedge step) begin
    step_falls++;
    step_fell_at = $realtime;
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ns: %s (code=%0d sel=%b fast=%b step=%b chop=%b hold=%b)", $time, what, code,
             sel, fast, step, chop, hold);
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
    if ($isunknown(chop)) unknown_outputs++;
    if ($isunknown(step)) unknown_outputs++;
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

  // Every rising clk edge must change chop exactly once and soon after the edge, so each phase
  // lasts one clk period whatever the duty cycle. Sampled a tenth of a period after the edge,
  // which is inside the shorter clk phase at 30 and 70 % duty.
  task automatic check_divider(input string what, input int periods);
    int changes;
    realtime edge_at;
    logic previous;
    @(posedge clk);
    #(PERIOD / 10);
    previous = chop;
    changes = chop_changes;
    repeat (periods) begin
      @(posedge clk);
      edge_at = $realtime;
      #(PERIOD / 10);
      if (chop_changes - changes != 1)
        fail($sformatf("%s: chop changed %0d times in one clk period", what, chop_changes - changes));
      else if (chop_changed_at < edge_at || chop_changed_at > edge_at + 50.0)
        fail($sformatf("%s: chop changed %0.1f ns after the clk edge", what, chop_changed_at - edge_at));
      if (chop !== ~previous) fail($sformatf("%s: chop did not toggle", what));
      previous = chop;
      changes = chop_changes;
    end
  endtask

  // While hold is high chop is clk, sampled away from the edges of either phase.
  task automatic check_chop_follows_clk(input string what, input int periods);
    repeat (periods) begin
      @(posedge clk);
      #(duty * PERIOD / 2);
      if (chop !== 1'b1) fail($sformatf("%s: chop is not high with clk high", what));
      @(negedge clk);
      #((1.0 - duty) * PERIOD / 2);
      if (chop !== 1'b0) fail($sformatf("%s: chop is not low with clk low", what));
    end
  endtask

  // waits for the middle of the next high (or low) phase of clk
  task automatic wait_mid_phase(input bit in_high_phase);
    if (in_high_phase) begin
      @(posedge clk);
      #(duty * PERIOD / 2);
    end else begin
      @(negedge clk);
      #((1.0 - duty) * PERIOD / 2);
    end
  endtask

  // hold falls half way through a clk phase: chop is phase A (low) at once and until the next
  // rising edge, which brings phase B
  task automatic release_hold(input string what, input bit in_high_phase);
    int changes;
    realtime edge_at;
    wait_mid_phase(in_high_phase);
    hold = 1'b0;
    #20;
    if (chop !== 1'b0) fail($sformatf("%s: chop is not in phase A once hold falls", what));
    changes = chop_changes;
    @(posedge clk);
    edge_at = $realtime;
    #(PERIOD / 10);
    if (chop !== 1'b1) fail($sformatf("%s: chop is not in phase B after the first clk edge", what));
    if (chop_changes - changes != 1 || chop_changed_at < edge_at)
      fail($sformatf("%s: chop left phase A before the first clk edge", what));
  endtask

  // hold rises half way through one clk phase and falls in the other, with the divider running
  // before and after
  task automatic cycle_hold(input string what, input bit in_high_phase);
    wait_mid_phase(in_high_phase);
    hold = 1'b1;
    #20;
    if (chop !== in_high_phase) fail($sformatf("%s: chop is not clk once hold rises", what));
    check_chop_follows_clk($sformatf("hold high at %s", what), 4);
    release_hold($sformatf("hold released at %s", what), !in_high_phase);
    check_divider($sformatf("%s after hold", what), 10);
  endtask

  // Changes code at OFFSET after a rising clk edge and checks that step rises at once and
  // falls at the second rising edge after the change, so its length is one to two periods.
  task automatic check_step(input string what, input logic [2:0] next_code, input real offset);
    int rises;
    realtime changed_at;
    realtime second_edge;
    rises = step_rises;
    @(posedge clk);
    #(offset);
    code = next_code;
    changed_at = $realtime;
    #20;
    if (step !== 1'b1) fail($sformatf("%s: step did not rise at once", what));
    @(posedge clk);
    @(posedge clk);
    second_edge = $realtime;
    #(PERIOD / 10);
    if (step !== 1'b0) fail($sformatf("%s: step is still high after the second clk edge", what));
    else if (step_fell_at < second_edge || step_fell_at > second_edge + 50.0)
      fail($sformatf("%s: step fell %0.1f ns from the second clk edge", what, step_fell_at - second_edge));
    else if (step_fell_at - changed_at < PERIOD || step_fell_at - changed_at > 2.0 * PERIOD + 50.0)
      fail($sformatf("%s: step lasted %0.1f ns", what, step_fell_at - changed_at));
    if (step_rises - rises != 1) fail($sformatf("%s: step rose %0d times", what, step_rises - rises));
  endtask

  // With en low chop, fast and step stay low while clk runs.
  task automatic check_powered_down(input string what, input int periods);
    repeat (periods) begin
      @(posedge clk);
      #(PERIOD / 4);
      if (chop !== 1'b0) fail($sformatf("%s: chop is not low", what));
      if (fast !== 1'b0) fail($sformatf("%s: fast is not low", what));
      if (step !== 1'b0) fail($sformatf("%s: step is not low", what));
    end
  endtask

  // en rises half way through a low clk phase: the divider leaves phase A at the first rising
  // edge, a whole quick start follows, and no step pulses
  task automatic release_en(input string what);
    int rises;
    rises = step_rises;
    wait_mid_phase(1'b0);
    en = 1'b1;
    #20;
    if (chop !== 1'b0) fail($sformatf("%s: chop is not in phase A once en rises", what));
    fork
      measure_quick_start(high_periods, edges_to_rise);
      begin
        @(posedge clk);
        #(PERIOD / 10);
        if (chop !== 1'b1) fail($sformatf("%s: chop is not in phase B after the first clk edge", what));
        check_divider(what, 20);
      end
    join
    check_quick_start(what, edges_to_rise, high_periods);
    if (step_rises != rises) fail($sformatf("%s: step pulsed at the release", what));
  endtask

  // no step pulse over PERIODS clk periods
  task automatic check_no_step(input string what, input int periods);
    int rises;
    rises = step_rises;
    repeat (periods) begin
      @(negedge clk);
      if (step !== 1'b0) fail($sformatf("%s: step is high", what));
    end
    if (step_rises != rises) fail($sformatf("%s: step pulsed %0d times", what, step_rises - rises));
  endtask

  initial begin
    // Reset held by en low, which resets the divider as well, with hold low. The inputs leave
    // unknown at 1 ns, and every output is checked once before the first clk edge, where the
    // analog benches solve their operating points, and once after a few edges.
    #1;
    hold = 1'b0;
    en = 1'b0;
    rst_n = 1'b0;
    core_ok = 1'b0;
    #(PERIOD / 4);
    check_unknown();
    if (fast !== 1'b0 || step !== 1'b0 || chop !== 1'b0) fail("outputs not reset before the first clk edge");
    if (sel !== 8'b1) fail("sel is not one-hot for code 0 before the first clk edge");
    #(3.05 * PERIOD - 1);
    check_unknown();
    if (fast !== 1'b0) fail("fast is not low with en low");
    if (step !== 1'b0) fail("step is not low with en low");
    if (chop !== 1'b0) fail("chop is not low with en low");
    check_decoder("en low");
    check_powered_down("en low", 3);

    // hold high: chop is clk, with en low and with en high in reset
    hold = 1'b1;
    check_chop_follows_clk("en low, hold high", 2);
    en = 1'b1;
    #(PERIOD / 4);
    check_unknown();
    if (fast !== 1'b0) fail("fast is not low in reset");
    if (step !== 1'b0) fail("step is not low in reset");
    check_chop_follows_clk("in reset with hold high", 2);
    check_decoder("in reset");
    if (fast !== 1'b0) fail("fast rose in reset");
    if (step !== 1'b0) fail("step rose on a code change in reset");

    // core_ok alone does not release
    core_ok = 1'b1;
    #(4 * PERIOD);
    if (fast !== 1'b0) fail("fast rose with rst_n low");
    if (step !== 1'b0) fail("step rose with rst_n low");

    // release, away from a clk edge, with code changed in reset
    #(PERIOD / 4);
    rst_n = 1'b1;
    measure_quick_start(high_periods, edges_to_rise);
    check_quick_start("first release", edges_to_rise, high_periods);
    if (step_rises != 0) fail("step pulsed at the first release");

    // stays low, decoder follows code
    repeat (100) begin
      @(negedge clk);
      if (fast !== 1'b0) fail("fast rose again without a reset");
    end
    check_decoder("running");
    check_chop_follows_clk("running with hold high", 3);

    // divider
    release_hold("first release of hold", 1'b0);
    check_divider("50 % duty", 20);

    duty = 0.3;
    repeat (3) @(posedge clk);
    check_divider("30 % duty", 20);

    duty = 0.7;
    repeat (3) @(posedge clk);
    check_divider("70 % duty", 20);

    // hold toggled while running, at both duty ends
    cycle_hold("70 % duty", 1'b0);
    duty = 0.3;
    repeat (3) @(posedge clk);
    cycle_hold("30 % duty", 1'b1);

    duty = 0.5;
    repeat (3) @(posedge clk);

    // rst_n and core_ok do not stop the divider
    fork
      check_divider("rst_n low", 6);
      begin
        @(negedge clk);
        rst_n = 1'b0;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
      end
    join
    fork
      check_divider("core_ok low", 6);
      begin
        @(negedge clk);
        core_ok = 1'b0;
        repeat (4) @(negedge clk);
        core_ok = 1'b1;
      end
    join
    repeat (40) @(posedge clk);

    // step window, code changed early and late in a clk period
    check_step("change after a rising edge", 3'd5, PERIOD / 10);
    check_no_step("after a step", 4);
    check_step("change before a rising edge", 3'd2, 0.9 * PERIOD);
    check_no_step("after a step", 4);
    check_step("change in the high phase at 50 % duty", 3'd6, 0.3 * PERIOD);
    duty = 0.3;
    repeat (3) @(posedge clk);
    check_step("change in the low phase at 30 % duty", 3'd1, 0.5 * PERIOD);
    duty = 0.7;
    repeat (3) @(posedge clk);
    check_step("change in the high phase at 70 % duty", 3'd0, 0.5 * PERIOD);
    duty = 0.5;
    repeat (3) @(posedge clk);
    check_no_step("after the duty changes", 4);

    // a second change inside a step window stretches it to the second edge after that change
    begin
      int rises;
      realtime second_edge;
      rises = step_rises;
      @(posedge clk);
      #(PERIOD / 4);
      code = 3'd3;
      @(posedge clk);
      #(PERIOD / 2);
      if (step !== 1'b1) fail("step fell one period after a change");
      code = 3'd4;
      @(posedge clk);
      #(PERIOD / 10);
      if (step !== 1'b1) fail("step fell one edge after a second change");
      @(posedge clk);
      second_edge = $realtime;
      #(PERIOD / 10);
      if (step !== 1'b0) fail("step is still high two edges after a second change");
      if (step_rises - rises != 1) fail($sformatf("step rose %0d times on two close changes", step_rises - rises));
      if (step_fell_at < second_edge) fail("step fell before the second edge after a second change");
    end
    check_no_step("after two changes", 4);

    // code changed while rst_n is low: no step in reset and none at release
    begin
      int rises;
      rises = step_rises;
      @(negedge clk);
      rst_n = 1'b0;
      repeat (2) @(negedge clk);
      code = 3'd7;
      #20;
      if (step !== 1'b0) fail("step rose on a code change with rst_n low");
      repeat (2) @(negedge clk);
      code = 3'd2;
      repeat (2) @(negedge clk);
      rst_n = 1'b1;
      measure_quick_start(high_periods, edges_to_rise);
      check_quick_start("code changed with rst_n low", edges_to_rise, high_periods);
      if (step_rises != rises) fail("step pulsed in reset or at its release");
    end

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
    if (step !== 1'b0) fail("step rose on a code change with core_ok low");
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

    // code changes while the quick start runs: sel and step follow at once, fast runs on
    @(negedge clk);
    rst_n = 1'b0;
    code = 3'd0;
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
          if (step !== 1'b1) fail($sformatf("quick start: step is not high when code went to %0d", k));
          @(negedge clk);
        end
        if (step !== 1'b1) fail("quick start: step fell one period after the last change");
        @(negedge clk);
        if (step !== 1'b0) fail("quick start: step is high two periods after the last change");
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

    // en low while running, with a code change meanwhile, then en high again
    repeat (40) @(posedge clk);
    wait_mid_phase(1'b1);
    en = 1'b0;
    #20;
    if (chop !== 1'b0 || fast !== 1'b0 || step !== 1'b0) fail("outputs not low at once with en low while running");
    check_powered_down("en low while running", 4);
    code = 3'd5;
    #20;
    if (sel !== 8'(1 << 5)) fail("sel does not follow code with en low");
    check_powered_down("code changed with en low", 4);
    release_en("en returned while running");

    // en low in the middle of a quick start
    enter_quick_start(10);
    en = 1'b0;
    #20;
    if (fast !== 1'b0) fail("fast did not fall at once with en low");
    check_powered_down("en low in a quick start", 4);
    release_en("en returned in a quick start");

    // en low inside a step window ends it at once, and the release makes no step
    repeat (4) @(posedge clk);
    #(PERIOD / 10);
    code = 3'd6;
    #20;
    if (step !== 1'b1) fail("step did not rise on a change before en fell");
    #(PERIOD / 4);
    en = 1'b0;
    #20;
    if (step !== 1'b0) fail("step did not fall at once with en low");
    check_powered_down("en low in a step window", 4);
    release_en("en returned after a step window");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
