`timescale 1ns / 1ps

module core_model #(
    parameter real BIAS_SETTLE_NS = 1000.0,
    parameter real ACQUIRE_NS = 30.0,
    parameter real HOLD_SETTLE_NS = 80.0
) (
    input  logic clk,
    input  logic bias_en,
    output logic bias_settled,
    output logic held_settled
);

  int bias_start = 0;
  int bias_timer = 0;
  realtime bias_settled_at = 0.0;

  int hold_edge = 0;
  int hold_timer = 0;
  realtime track_start = 0.0;

  initial begin
    bias_settled = 1'b0;
    held_settled = 1'b0;
  end

  // bias start-up
  // any fall of bias_en, a 2 ns runt included, turns the bias off, so the next rise starts
  // the whole start-up again
  always @(bias_en) begin
    bias_start++;
    bias_settled = 1'b0;
    if (bias_en === 1'b1) bias_timer <= #(BIAS_SETTLE_NS) bias_start;
  end

  always @(bias_timer) begin
    if (bias_timer == bias_start && bias_en === 1'b1) begin
      bias_settled = 1'b1;
      bias_settled_at = $realtime;
    end
  end

  // held output
  always @(posedge clk) track_start = $realtime;

  always @(negedge clk) begin
    hold_edge++;
    held_settled = 1'b0;
    if (bias_settled && $realtime - max_time(track_start, bias_settled_at) >= ACQUIRE_NS)
      hold_timer <= #(HOLD_SETTLE_NS) hold_edge;
  end

  always @(hold_timer) begin
    if (hold_timer == hold_edge && bias_settled) held_settled = 1'b1;
  end

  always @(negedge bias_settled) begin
    hold_edge++;
    held_settled = 1'b0;
  end

  function automatic realtime max_time(input realtime first, input realtime second);
    return first > second ? first : second;
  endfunction

endmodule
