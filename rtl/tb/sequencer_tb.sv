`timescale 1ns / 1ps

module sequencer_tb;

  localparam int SettleCycles = 6;
  localparam int ReadyEdges = SettleCycles + 2;
  localparam real HalfPeriod = 100.0;
  localparam real Period = 2 * HalfPeriod;
  localparam real ResponseTime = 1.0;
  localparam real SeenDelay = 0.001;
  localparam real CloseCall = 0.2;
  localparam real WakeLimit = 2000.0;
  localparam int Kinds = 8;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic clock_run = 1'b1;
  wire bias_en, ready, bias_settled, held_settled;

  sequencer #(.SETTLE_CYCLES(SettleCycles)) dut (.clk, .en, .bias_en, .ready);
  core_model core (.clk, .bias_en, .bias_settled, .held_settled);

  int seed = 1;
  int scenarios = 640;
  int scenario = 0;
  int completed = 0;
  int mismatches = 0;
  bit checking = 1'b0;
  string kind_name = "power-up";

  int ready_rises = 0;
  int runts = 0;
  int clock_stops = 0;
  int close_calls = 0;

  `include "stimulus.svh"

  // expected synchroniser state
  // edges counts the rising clk edges since en rose that the synchroniser must have seen. an
  // edge within CloseCall of the en rise may or may not be seen, because en is asynchronous,
  // so close_call allows one edge more
  int edges = 0;
  bit close_call = 1'b0;
  bit clock_steady = 1'b0;
  bit wake_reported = 1'b0;
  realtime en_rise = -1.0e9;
  realtime last_rise = -1.0e9;

  always @(posedge en) begin
    en_rise = $realtime;
    edges = 0;
    close_call = $realtime - last_rise <= CloseCall;
    clock_steady = 1'b1;
    wake_reported = 1'b0;
  end

  always @(negedge en) begin
    edges = 0;
    close_call = 1'b0;
  end

  always @(posedge clk) begin
    if (en === 1'b1) begin
      if (!clock_running()) clock_steady = 1'b0;
      if ($realtime - en_rise <= CloseCall) close_call = 1'b1;
      else if (edges < ReadyEdges) edges++;
    end
    last_rise = $realtime;
  end

  function automatic bit clock_running;
    return $realtime - (last_rise > en_rise ? last_rise : en_rise) <= Period + SeenDelay;
  endfunction

  // checks
  // every input edge is checked ResponseTime later and every output change a picosecond
  // later, once the expected state and the sequencer have both taken every event of that time
  logic en_strobe, clk_strobe, bias_en_seen, ready_seen;

  always @(en) en_strobe <= #(ResponseTime) en;
  always @(clk) clk_strobe <= #(ResponseTime) clk;
  always @(bias_en) bias_en_seen <= #(SeenDelay) bias_en;
  always @(ready) ready_seen <= #(SeenDelay) ready;

  always @(en_strobe, clk_strobe, bias_en_seen, ready_seen) begin
    if (checking) check_outputs();
  end

  always @(posedge ready_seen) begin
    if (checking) begin
      ready_rises++;
      if (held_settled !== 1'b1) report("held output settled at the ready rise", "1", held_settled);
    end
  end

  task automatic report(input string what, input string expected, input logic seen);
    mismatches++;
    $display("mismatch at %0.3f ns in scenario %0d (%s): %s expected %s, seen %b", $realtime,
             scenario, kind_name, what, expected, seen);
  endtask

  task automatic check_level(input string name, input logic seen, input bit must_high,
                             input bit may_high);
    string expected;
    expected = must_high ? "1" : may_high ? "0 or 1" : "0";
    if (seen !== 1'b0 && seen !== 1'b1) report(name, expected, seen);
    else if (must_high && seen !== 1'b1) report(name, expected, seen);
    else if (!may_high && seen !== 1'b0) report(name, expected, seen);
  endtask

  task automatic check_outputs;
    bit enabled;
    enabled = en === 1'b1;
    check_level("bias_en", bias_en, enabled && edges >= 2, enabled && edges + close_call >= 2);
    check_level("ready", ready, enabled && edges >= ReadyEdges,
                enabled && edges + close_call >= ReadyEdges);
    if (ready === 1'b1 && bias_settled !== 1'b1) report("bias settled while ready", "1", bias_settled);
    if (enabled && clock_steady && clock_running() && !wake_reported && ready !== 1'b1
        && $realtime - en_rise > WakeLimit) begin
      wake_reported = 1'b1;
      report("ready within 2 us of en", "1", ready);
    end
  endtask

  // stimulus helpers
  task automatic stop_clock(input logic level);
    wait (clk === level);
    clock_run = 1'b0;
    clock_stops++;
  endtask

  task automatic low_runt(input int width);
    en = 1'b0;
    pause(width);
    en = 1'b1;
    runts++;
  endtask

  task automatic random_phase;
    pause(uniform(0, 199_999));
  endtask

  // tables are case statements, because Icarus 12 assigns no array literal
  function automatic int runt_width(input int index);
    case (index % 10)
      0: return 2000;
      1: return 2001;
      2: return 2500;
      3: return 3000;
      4: return 5000;
      5: return 10_000;
      6: return 50_000;
      7: return 99_000;
      8: return 199_000;
      default: return 350_000;
    endcase
  endfunction

  // picoseconds from a rising clk edge
  function automatic int close_offset(input int index);
    case (index % 9)
      0: return -500;
      1: return -50;
      2: return -5;
      3: return -1;
      4: return 0;
      5: return 1;
      6: return 5;
      7: return 50;
      default: return 500;
    endcase
  endfunction

  // scenarios
  task automatic wake;
    kind_name = "wake";
    random_phase();
    en = 1'b1;
    pause(uniform(1_700_000, 3_000_000));
    random_phase();
  endtask

  task automatic single_runt;
    int width;
    kind_name = "low runt";
    width = (scenario / Kinds) % 2 ? runt_width(scenario / Kinds / 2) : uniform(2000, 400_000);
    random_phase();
    en = 1'b1;
    pause(uniform(0, 2_200_000));
    low_runt(width);
    pause(uniform(2_000_000, 2_600_000));
  endtask

  task automatic runt_burst;
    kind_name = "runt burst";
    random_phase();
    en = 1'b1;
    pause(uniform(0, 2_200_000));
    repeat (uniform(2, 5)) begin
      low_runt(uniform(2000, 20_000));
      pause(uniform(2000, 300_000));
    end
    pause(uniform(2_000_000, 2_600_000));
  endtask

  task automatic high_pulse;
    kind_name = "high pulse";
    random_phase();
    en = 1'b1;
    pause(uniform(2000, 1_600_000));
    en = 1'b0;
    pause(uniform(2000, 400_000));
    en = 1'b1;
    pause(uniform(2000, 600_000));
  endtask

  task automatic stop_while_enabled;
    kind_name = "clock stop, en high";
    random_phase();
    en = 1'b1;
    pause(uniform(0, 2_000_000));
    stop_clock(uniform(0, 1));
    pause(uniform(1000, 5_000_000));
    if ((scenario / Kinds) % 3 == 0) begin
      en = 1'b0;
      pause(uniform(2000, 1_000_000));
      clock_run = 1'b1;
      pause(uniform(0, 400_000));
      en = 1'b1;
    end else begin
      if ((scenario / Kinds) % 3 == 1) low_runt(uniform(2000, 50_000));
      pause(uniform(0, 1_000_000));
      clock_run = 1'b1;
    end
    pause(uniform(2_000_000, 2_600_000));
  endtask

  task automatic stop_while_sleeping;
    kind_name = "clock stop, en low";
    stop_clock(uniform(0, 1));
    pause(uniform(1000, 2_000_000));
    en = 1'b1;
    pause(uniform(1000, 3_000_000));
    if ((scenario / Kinds) % 2) low_runt(uniform(2000, 100_000));
    pause(uniform(1000, 1_000_000));
    clock_run = 1'b1;
    pause(uniform(0, 1_000_000));
    stop_clock(uniform(0, 1));
    pause(uniform(1000, 3_000_000));
    clock_run = 1'b1;
    pause(uniform(2_000_000, 2_600_000));
  endtask

  task automatic close_rise;
    kind_name = "en at a clk edge";
    @(posedge clk);
    pause(200_000 + close_offset(scenario / Kinds));
    en = 1'b1;
    close_calls++;
    pause(uniform(2_000_000, 2_600_000));
    @(posedge clk);
    pause(200_000 + close_offset(scenario / Kinds + 4));
    close_calls++;
  endtask

  task automatic close_runt;
    kind_name = "runt at a clk edge";
    random_phase();
    en = 1'b1;
    repeat (uniform(1, 9)) @(posedge clk);
    pause(200_000 + close_offset(scenario / Kinds) - 2000);
    low_runt(2000);
    close_calls++;
    pause(uniform(2_000_000, 2_600_000));
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("scenarios=%d", scenarios));

    // en low from power-up until the first clk edges have cleared every flop
    repeat (3) @(posedge clk);
    pause(uniform(0, 199_999));
    checking = 1'b1;

    for (scenario = 0; scenario < scenarios; scenario++) begin
      case (scenario % Kinds)
        0: wake();
        1: single_runt();
        2: runt_burst();
        3: high_pulse();
        4: stop_while_enabled();
        5: stop_while_sleeping();
        6: close_rise();
        7: close_runt();
      endcase

      en = 1'b0;
      kind_name = "sleep";
      pause(uniform(2000, 400_000));
      clock_run = 1'b1;
      pause(uniform(200_000, 600_000));
      completed++;
    end

    $display("coverage: %0d ready rises, %0d en runts, %0d clock stops, %0d en edges near clk edges",
             ready_rises, runts, clock_stops, close_calls);
    $display("testbench summary: %0d mismatches in %0d of %0d scenarios", mismatches, completed,
             scenarios);
    $finish;
  end

endmodule
