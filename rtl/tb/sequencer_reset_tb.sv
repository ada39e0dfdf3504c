`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam int SettleCycles = 6;
  localparam int CountWidth = $clog2(SettleCycles + 1);
  localparam real HalfPeriod = 100.0;
  localparam real ResponseTime = 1.0;
  localparam real SeenDelay = 0.001;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic clock_run = 1'b1;
  wire bias_en, ready;

  sequencer #(.SETTLE_CYCLES(SettleCycles)) dut (.clk, .en, .bias_en, .ready);

  int seed = 1;
  int trials = 400;
  int trial = 0;
  int completed = 0;
  int unknown = 0;
  int uncleared = 0;
  int samples = 0;
  int runts = 0;
  string state_name;

  `include "stimulus.svh"

  // reset point
  // Icarus applies the asynchronous clear on an edge only, so a trial's checks start at the
  // first rising clk edge with en low or at the first fall of en, whichever comes first
  bit reset_seen = 1'b0;

  always @(posedge clk) begin
    if (en === 1'b0) reset_seen = 1'b1;
  end

  always @(negedge en) reset_seen = 1'b1;

  // rising clk edges since bias_en last changed, as the counter sees them
  int bias_edges = 0;

  always @(posedge clk) begin
    if (bias_en === 1'b1 && bias_edges < SettleCycles) bias_edges++;
  end

  always @(bias_en) bias_edges = 0;

  // checks
  logic en_strobe, clk_strobe, bias_en_seen, ready_seen;

  always @(en) en_strobe <= #(ResponseTime) en;
  always @(clk) clk_strobe <= #(ResponseTime) clk;
  always @(bias_en) bias_en_seen <= #(SeenDelay) bias_en;
  always @(ready) ready_seen <= #(SeenDelay) ready;

  // trials in which the forced state reached an output before the reset point
  int forced_trials = 0;
  int last_forced_trial = -1;

  always @(en_strobe, clk_strobe, bias_en_seen, ready_seen) begin
    if (reset_seen) check_outputs();
    else if (bias_en !== 1'b0 || ready !== 1'b0) begin
      if (last_forced_trial != trial) forced_trials++;
      last_forced_trial = trial;
    end
  end

  task automatic report(input string what, input logic seen);
    $display("reset failure at %0.3f ns in trial %0d (%s): %s, seen %b", $realtime, trial,
             state_name, what, seen);
  endtask

  task automatic check_output(input string name, input logic seen);
    if (seen !== 1'b0 && seen !== 1'b1) begin
      unknown++;
      report({name, " unknown"}, seen);
    end else if (en === 1'b0 && seen !== 1'b0) begin
      uncleared++;
      report({name, " high while en is low"}, seen);
    end
  endtask

  task automatic check_outputs;
    samples++;
    check_output("bias_en", bias_en);
    check_output("ready", ready);
    if (ready === 1'b1 && en === 1'b1 && bias_edges < SettleCycles) begin
      uncleared++;
      report("ready high before a full count after bias_en", ready);
    end
  endtask

  // forced states
  function automatic logic random_bit(input int kind);
    int draw;
    case (kind)
      0: return 1'bx;
      1: return uniform(0, 1);
      2: begin
        draw = uniform(0, 2);
        return draw == 2 ? 1'bx : draw[0];
      end
      default: return 1'b1;
    endcase
  endfunction

  // force values live in static variables, because Icarus forces no automatic variable
  logic [1:0] forced_sync;
  logic [CountWidth-1:0] forced_count;
  logic forced_done;

  task automatic draw_counter(input int kind);
    for (int bit_index = 0; bit_index < CountWidth; bit_index++)
      forced_count[bit_index] = random_bit(kind);
    forced_done = random_bit(kind);
  endtask

  task force_counter;
    force dut.count = forced_count;
    force dut.count_done = forced_done;
    release dut.count;
    release dut.count_done;
  endtask

  task force_state(input int kind);
    forced_sync = {random_bit(kind), random_bit(kind)};
    draw_counter(kind);
    force dut.sync = forced_sync;
    release dut.sync;
    force_counter();
  endtask

  // en runt shorter than the counter's clear pulse
  // the counter's flops are forced just after the fall of en, as though the runt had ended
  // before their clear took, while the synchroniser is cleared as usual
  task automatic short_runt(input int kind);
    forced_count = dut.count;
    forced_done = dut.count_done;
    en = 1'b0;
    pause(1);
    if (kind != 1) draw_counter(kind);
    force_counter();
    pause(uniform(1999, 20_000));
    en = 1'b1;
    runts++;
  endtask

  task automatic stop_clock(input logic level);
    wait (clk === level);
    clock_run = 1'b0;
  endtask

  // trials
  task automatic run_trial(input int kind);
    case (kind)
      0: state_name = "all unknown";
      1: state_name = "random";
      2: state_name = "random with unknown bits";
      default: state_name = "all ones";
    endcase

    // power-up with en low, the clock either running or stopped
    if (uniform(0, 1)) stop_clock(uniform(0, 1));
    pause(uniform(0, 199_999));
    force_state(kind);
    reset_seen = 1'b0;
    pause(uniform(1000, 2_000_000));
    clock_run = 1'b1;
    repeat (uniform(1, 3)) @(posedge clk);
    pause(uniform(0, 199_999));

    // wake, runts and clock stops
    repeat (uniform(3, 6)) begin
      case (uniform(0, 4))
        0: begin
          en = 1'b1;
          pause(uniform(200_000, 2_500_000));
        end
        1: begin
          en = 1'b1;
          pause(uniform(0, 2_000_000));
          short_runt(kind);
          pause(uniform(0, 2_000_000));
        end
        2: begin
          stop_clock(uniform(0, 1));
          pause(uniform(1000, 2_000_000));
          if (uniform(0, 1)) en = ~en;
          pause(uniform(1000, 1_000_000));
          clock_run = 1'b1;
        end
        3: begin
          en = 1'b0;
          pause(uniform(2000, 600_000));
        end
        default: begin
          en = 1'b1;
          pause(uniform(2000, 600_000));
          en = 1'b0;
          pause(uniform(2000, 600_000));
        end
      endcase
    end

    en = 1'b0;
    clock_run = 1'b1;
    repeat (2) @(posedge clk);
    pause(uniform(0, 199_999));
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("trials=%d", trials));

    for (trial = 0; trial < trials; trial++) begin
      run_trial(trial % 4);
      completed++;
    end

    $display("coverage: %0d checks, %0d short runts, %0d trials with a forced output before the reset point",
             samples, runts, forced_trials);
    $display("reset test summary: %0d unknown and %0d uncleared outputs in %0d of %0d trials",
             unknown, uncleared, completed, trials);
    $finish;
  end

endmodule
