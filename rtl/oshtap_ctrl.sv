// Control logic of the reference: tap decoder, chopper clock, reset synchroniser, quick-start
// timer and code-step window. The decoder ignores reset, so DC benches that hold rst_n low still
// see the chosen tap, and chop passes clk itself while hold is high. After the synchronised reset
// releases, fast is high for 32 clk periods, and step is high from any change of code until the
// second clk edge after it. en low holds the divider and the synchroniser in reset.
module oshtap_ctrl (
    input  logic       clk,
    input  logic       hold,
    input  logic       rst_n,
    input  logic       en,
    input  logic       core_ok,
    input  logic [2:0] code,
    output logic       chop,
    output logic       fast,
    output logic       step,
    output logic [7:0] sel
);

  // tap decoder
  always_comb begin
    sel = '0;
    sel[code] = 1'b1;
  end

  // chopper divider
  // Only hold and en reset the divider, so the clamp keeps chopping through a logic reset.
  logic divider_reset;
  logic phase;

  assign divider_reset = hold | ~en;

  always_ff @(posedge clk or posedge divider_reset) begin
    if (divider_reset) phase <= 1'b0;
    else phase <= ~phase;
  end

  assign chop = hold ? clk : phase;

  // reset synchroniser
  logic reset_n_async;
  logic [1:0] sync;
  logic reset_n;

  assign reset_n_async = rst_n & core_ok & en;

  always_ff @(posedge clk or negedge reset_n_async) begin
    if (!reset_n_async) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};
  end

  assign reset_n = sync[1];

  // quick-start timer
  // The count stops at 32 by its carry-in, which maps to fewer cells than an enable on every
  // flip-flop.
  logic [5:0] count;
  logic [5:0] carry;
  logic done;

  assign done = count[5];

  always_comb begin
    carry[0] = ~done;
    for (int k = 0; k < 5; k++) carry[k+1] = count[k] & carry[k];
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) count <= '0;
    else count <= count ^ carry;
  end

  assign fast = reset_n & ~done;

  // code-step window
  // The copy of code is cleared by the raw reset, so it has loaded code on the edges before the
  // synchronised release, and a release with an unchanged code makes no step. The compare is
  // gated by the raw reset as well, which reaches it ahead of the copy's clear, to keep step from
  // glitching when reset is asserted. A change of code that arrives a few tenths of a nanosecond
  // before a clk edge can be taken by the copy and missed by the stretch, and step then ends at
  // that edge.
  logic [2:0] code_seen;
  logic changed;
  logic stretch;

  always_ff @(posedge clk or negedge reset_n_async) begin
    if (!reset_n_async) code_seen <= '0;
    else code_seen <= code;
  end

  assign changed = reset_n_async & reset_n & (code != code_seen);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) stretch <= 1'b0;
    else stretch <= changed;
  end

  assign step = changed | stretch;

endmodule
