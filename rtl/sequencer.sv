`timescale 1ns / 1ps

module sequencer #(
    parameter int SETTLE_CYCLES = 6
) (
    input  logic clk,
    input  logic en,
    output logic bias_en,
    output logic ready
);

  localparam int CountWidth = $clog2(SETTLE_CYCLES + 1);
  localparam logic [CountWidth-1:0] LastCount = CountWidth'(SETTLE_CYCLES - 1);

  logic [1:0] sync;
  logic [CountWidth-1:0] count;
  logic count_done;

  // every flop takes the rising edge, which ends a hold phase, so ready rises while the
  // dac still holds a sample that has had the whole hold phase to settle

  // enable synchroniser
  always_ff @(posedge clk or negedge en) begin
    if (!en) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};
  end

  assign bias_en = sync[1];

  // bias settling count
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      count <= '0;
      count_done <= 1'b0;
    end else if (!bias_en) begin
      count <= '0;
      count_done <= 1'b0;
    end else if (!count_done) begin
      count <= count + 1'b1;
      count_done <= (count == LastCount);
    end
  end

  // count_done is a flop of its own, because a decode of count can glitch while several of
  // its bits change at once
  assign ready = bias_en & count_done;

endmodule
