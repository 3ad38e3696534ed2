// Self-checking testbench of tune_ctrl around a model of the replica and comparator
`timescale 1ns / 1ps

module tune_ctrl_tb;

  `include "tune_counts.svh"

  localparam real PERIOD_NS = 1.0e9 / REFERENCE_HZ;
  localparam int SETTLE_PERIODS = 256;
  localparam int START_PERIODS = 1536;
  localparam int HOLD_PERIODS = 256;

  // The replica's offset current, as a share of its signal current. Its sign follows the
  // chopper, so it integrates to zero only when each chopper state lasts exactly N/2 periods
  // with Ct connected.
  localparam real REPLICA_OFFSET = 0.2;
  localparam real COMPARATOR_DELAY_NS = 100.0;

  // Inputs start unknown, as at power-up, and take their levels with rst_n low
  logic       clk_ref = 1'b0;
  logic       rst_n;
  logic       tune;
  logic       pd;
  logic [3:0] code_pin;
  logic       comp_out = 1'b0;
  logic [3:0] code_dac;
  logic       done;
  logic       replica_en;
  logic       int_reset;
  logic       chop;
  logic       hold;
  logic       comp_clk;

  tune_ctrl dut (.*);

  int failures = 0;
  int cases = 0;
  string case_name = "reset";

  task automatic check(input logic condition, input string message);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %s at %0.3f us: %s", case_name, $realtime / 1000.0, message);
    end
  endtask

  // Reference clock
  logic clock_on = 1'b0;

  always begin
    wait (clock_on);
    #(PERIOD_NS / 2.0) clk_ref = 1'b1;
    #(PERIOD_NS / 2.0) clk_ref = 1'b0;
  end

  // Gated clock edges
  int gated_edges = 0;

  always @(posedge dut.clk_search) gated_edges++;

  // Unknown outputs
  // Read by reduction rather than $isunknown, which Icarus 13 gets wrong on a concatenation
  logic watch_unknown = 1'b0;

  always @(code_dac, done, replica_en, int_reset, chop, hold, comp_clk)
    if (watch_unknown)
      check((^{code_dac, done, replica_en, int_reset, chop, hold, comp_clk}) !== 1'bx,
            $sformatf("unknown output %b", {code_dac, done, replica_en, int_reset, chop, hold, comp_clk}));

  // Outside a trial or a held result the pins drive the DAC
  always @(code_dac, code_pin, replica_en, done) begin
    #0.1;
    if (watch_unknown && !replica_en && !done)
      check(code_dac === code_pin, $sformatf("DAC at %0d with the pins at %0d", code_dac, code_pin));
  end

  // Replica and comparator model
  // The cutoff of every code is its typical figure times a spread. While Ct integrates, the
  // replica's output, in units of the threshold, grows at 2 pi f / COUNT_RATIO per second, so
  // it reaches the threshold after the count of a target whose midpoint cutoff equals f. Ct
  // keeps its charge while hold is high and loses it while int_reset is high.
  real spread = 1.0;
  real spread_list[3] = '{0.82, 1.0, 1.2};
  logic [3:0] search_target = 4'd0;
  real code_changed_ns = 0.0;
  real tune_rose_ns = 0.0;
  real replica_on_ns = -1.0;
  real integration_start_ns = -1.0;
  real hold_rose_ns = -1.0;
  real hold_fell_ns = -1.0;
  real chop_turned_ns = -1.0;
  real hold_changed_ns = -1.0;
  real reset_changed_ns = -1.0;
  int releases = 0;
  int comparisons = 0;

  real level = 0.0;
  real level_since_ns = 0.0;
  logic integrating_before = 1'b0;
  logic chop_before = 1'b0;
  logic [3:0] code_before = 4'd0;

  function automatic real cutoff_hz(input int code);
    return spread * typical_cutoff_hz(code);
  endfunction

  function automatic real replica_level();
    real rate = 2.0 * 3.141592653589793 * cutoff_hz(code_before) / COUNT_RATIO * 1.0e-9;
    real share = chop_before ? 1.0 - REPLICA_OFFSET : 1.0 + REPLICA_OFFSET;
    if (!integrating_before) return level;
    return level + rate * share * ($realtime - level_since_ns);
  endfunction

  always @(replica_en, int_reset, hold, chop, code_dac) begin : replica
    level = replica_level();
    level_since_ns = $realtime;
    integrating_before = replica_en === 1'b1 && int_reset === 1'b0 && hold === 1'b0;
    chop_before = chop;
    code_before = code_dac;
    if (int_reset !== 1'b0) level = 0.0;
  end

  always @(code_dac) code_changed_ns = $realtime;

  always @(posedge tune) begin
    search_target = code_pin;
    tune_rose_ns = $realtime;
  end

  always @(posedge replica_en) begin
    replica_on_ns = $realtime;
    releases = 0;
    check($realtime - tune_rose_ns < 4.0 * PERIOD_NS,
          $sformatf("replica switched on %0.1f ns after tune rose", $realtime - tune_rose_ns));
  end

  always @(hold) hold_changed_ns = $realtime;

  always @(int_reset) reset_changed_ns = $realtime;

  // The first trial waits for the replica to start, the others for the DAC lines
  always @(negedge int_reset)
    if (replica_en) begin
      integration_start_ns = $realtime;
      hold_rose_ns = -1.0;
      hold_fell_ns = -1.0;
      chop_turned_ns = -1.0;
      check(!hold && !chop, "integration starts with hold or the chopper high");
      check($realtime - code_changed_ns > SETTLE_PERIODS * PERIOD_NS - 1.0,
            $sformatf("Ct released %0.1f ns after the code changed", $realtime - code_changed_ns));
      if (releases == 0)
        check($realtime - replica_on_ns > START_PERIODS * PERIOD_NS - 1.0,
              $sformatf("first trial released %0.1f ns after the replica was switched on",
                        $realtime - replica_on_ns));
      releases++;
    end

  always @(posedge hold) begin
    hold_rose_ns = $realtime;
    #0.1;
    check(replica_en && !int_reset && !chop, "hold rose outside the first half of an integration");
  end

  always @(negedge hold) begin
    hold_fell_ns = $realtime;
    #0.1;
    if (replica_en)
      check(!int_reset && chop && !comp_clk, "hold fell outside an integration or before the chopper turned");
  end

  // The chopper may change in the hold or with Ct shorted, but never on the edge where either
  // starts or ends, and the whole search may end on any edge.
  always @(chop) begin : chopper
    real changed_ns;
    changed_ns = $realtime;
    #0.1;
    if (replica_en === 1'b1) begin
      check(hold === 1'b1 || int_reset === 1'b1, "chopper changed while Ct integrates");
      check(hold_changed_ns < changed_ns && reset_changed_ns < changed_ns,
            "chopper changed on the edge of hold or int_reset");
      if (chop === 1'b1) chop_turned_ns = changed_ns;
    end
  end

  always @(posedge comp_clk) begin : comparison
    real first_ns;
    real hold_ns;
    real second_ns;
    real half_ns;

    comparisons++;
    half_ns = (last_half_count(search_target) + 1) * PERIOD_NS;
    first_ns = hold_rose_ns - integration_start_ns;
    hold_ns = hold_fell_ns - hold_rose_ns;
    second_ns = $realtime - hold_fell_ns;
    check(replica_en && !int_reset && !hold && chop, "comparator clocked outside an integration");
    check(integration_start_ns >= 0.0 && hold_rose_ns > integration_start_ns && hold_fell_ns > hold_rose_ns,
          "no hold in the integration");
    check(first_ns > half_ns - 1.0 && first_ns < half_ns + 1.0,
          $sformatf("first half %0.1f ns, not %0.1f ns", first_ns, half_ns));
    check(second_ns > half_ns - 1.0 && second_ns < half_ns + 1.0,
          $sformatf("second half %0.1f ns, not %0.1f ns", second_ns, half_ns));
    check(hold_ns > HOLD_PERIODS * PERIOD_NS - 1.0 && hold_ns < HOLD_PERIODS * PERIOD_NS + 1.0,
          $sformatf("hold %0.1f ns, not %0.1f ns", hold_ns, HOLD_PERIODS * PERIOD_NS));
    check(chop_turned_ns - hold_rose_ns > PERIOD_NS - 1.0 && chop_turned_ns - hold_rose_ns < PERIOD_NS + 1.0,
          $sformatf("chopper turned %0.1f ns after hold rose, not one period", chop_turned_ns - hold_rose_ns));
    check(hold_fell_ns - chop_turned_ns > PERIOD_NS - 1.0, "hold fell within a period of the chopper turning");
    check($realtime - code_changed_ns > SETTLE_PERIODS * PERIOD_NS + 2.0 * half_ns + hold_ns - 1.0,
          "code changed during the trial");

    integration_start_ns = -1.0;
    comp_out <= #(COMPARATOR_DELAY_NS) (replica_level() > 1.0);
  end

  // Expected result
  // The search keeps the highest code whose replica stays under the threshold at the target's
  // count. That is the nearest code on a log scale only where the code steps around it are
  // equal in ratio, so a result that is not the nearest is counted apart from the failures.
  int not_nearest = 0;

  function automatic logic stays_under(input int code, input int target);
    real periods = 2.0 * (last_half_count(4'(target)) + 1);
    return 2.0 * 3.141592653589793 * cutoff_hz(code) * periods / (REFERENCE_HZ * COUNT_RATIO) <= 1.0;
  endfunction

  function automatic int rule_code(input int target);
    int best = 0;
    for (int code = 1; code < 16; code++)
      if (stays_under(code, target)) best = code;
    return best;
  endfunction

  function automatic real distance(input int code, input int target);
    real ratio = $ln(cutoff_hz(code) / typical_cutoff_hz(target));
    return ratio < 0.0 ? -ratio : ratio;
  endfunction

  function automatic int nearest_code(input int target);
    int best = 0;
    for (int code = 1; code < 16; code++)
      if (distance(code, target) < distance(best, target)) best = code;
    return best;
  endfunction

  function automatic int search_periods(input int target);
    return 4 + START_PERIODS + 3 * SETTLE_PERIODS + 4 * (2 * (last_half_count(4'(target)) + 1) + HOLD_PERIODS + 1);
  endfunction

  // Stimulus helpers
  task automatic start_case(input string name);
    case_name = name;
    cases++;
  endtask

  task automatic periods(input real count);
    #(count * PERIOD_NS);
  endtask

  task automatic check_idle(input string when);
    check(code_dac === code_pin, $sformatf("%s: DAC at %0d, not the pins' %0d", when, code_dac, code_pin));
    check(done === 1'b0, $sformatf("%s: done high", when));
    check(replica_en === 1'b0, $sformatf("%s: replica on", when));
    check(int_reset === 1'b1, $sformatf("%s: Ct not in reset", when));
    check(chop === 1'b0 && hold === 1'b0 && comp_clk === 1'b0,
          $sformatf("%s: chopper, hold or comparator clock high", when));
  endtask

  // Waits for a trial of the given index (0 for the MSB) to reach the middle of its integration
  task automatic wait_integration(input int trial_index);
    int seen = comparisons;
    wait (comparisons == seen + trial_index);
    @(negedge int_reset);
    periods(last_half_count(search_target) / 2);
  endtask

  // A whole search from a rising edge of tune
  task automatic search(input int target, input real cutoff_spread);
    int expected;
    int nearest;
    int start_comparisons;
    spread = cutoff_spread;
    expected = rule_code(target);
    nearest = nearest_code(target);
    code_pin = 4'(target);
    start_comparisons = comparisons;
    periods(0.3);
    tune = 1'b1;
    for (int period = 0; period < search_periods(target) + 4 && done !== 1'b1; period++) periods(1);
    check(done === 1'b1, "no done at the end of the search time");
    $display("%s: code %0d after %0.3f ms", case_name, code_dac, ($realtime - tune_rose_ns) / 1.0e6);
    check(code_dac == 4'(expected), $sformatf("target %0d, spread %0.2f: code %0d, expected %0d",
                                              target, cutoff_spread, code_dac, expected));
    if (code_dac != 4'(nearest)) begin
      not_nearest++;
      $display("NOTE %s: code %0d at %+0.1f%%, nearest %0d at %+0.1f%%", case_name, code_dac,
               100.0 * (cutoff_hz(code_dac) / typical_cutoff_hz(target) - 1.0), nearest,
               100.0 * (cutoff_hz(nearest) / typical_cutoff_hz(target) - 1.0));
    end
    check(comparisons - start_comparisons == 4,
          $sformatf("%0d comparisons", comparisons - start_comparisons));
    check(!replica_en && int_reset && !chop && !hold && !comp_clk, "replica controls not idle when done");
  endtask

  task automatic end_search();
    tune = 1'b0;
    #1;
    check_idle("after tune fell");
    periods(3);
  endtask

  // Watchdog
  initial begin
    #500_000_000;
    check(1'b0, "time out");
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("not_nearest = %0d", not_nearest);
    $finish;
  end

  initial begin
    int edges;
    int held;

    // Reset, first without a clock
    start_case("reset");
    #10;
    rst_n = 1'b0;
    tune = 1'b0;
    pd = 1'b0;
    code_pin = 4'd8;
    #100;
    watch_unknown = 1'b1;
    check_idle("reset without a clock");
    clock_on = 1'b1;
    periods(4);
    check_idle("reset with the clock");
    rst_n = 1'b1;
    periods(4);
    check_idle("after reset");
    check(gated_edges == 0, "gated clock runs before any search");

    // Every target at the typical cutoffs returns itself
    for (int target = 0; target < 16; target++) begin
      start_case($sformatf("typical target %0d", target));
      search(target, 1.0);
      check(code_dac == 4'(target), "typical search left its target");
      end_search();
    end

    // Targets 6, 8 and 10 across the spread of the cutoff
    foreach (spread_list[index])
      for (int target = 6; target <= 10; target += 2) begin
        start_case($sformatf("target %0d at %0.2f", target, spread_list[index]));
        search(target, spread_list[index]);
        end_search();
      end

    // tune held high: the result and done hold, pins and clock are ignored
    start_case("tune held");
    search(8, 1.2);
    held = code_dac;
    edges = gated_edges;
    code_pin = 4'd3;
    periods(5000);
    check(done === 1'b1 && code_dac == 4'(held), "result not held");
    check(gated_edges == edges, "clock runs while the result is held");
    check(!replica_en, "replica on while the result is held");
    end_search();

    // A one-period tune pulse
    start_case("one-period pulse");
    spread = 1.0;
    code_pin = 4'd9;
    tune = 1'b1;
    periods(1);
    tune = 1'b0;
    #1;
    check_idle("at the end of the pulse");
    edges = gated_edges;
    periods(search_periods(9) + 10);
    check_idle("after the pulse");
    check(gated_edges == edges, "clock runs after the pulse");

    // Clock stopped mid-integration, then tune falls without a clock
    start_case("clock stopped");
    code_pin = 4'd8;
    periods(0.3);
    tune = 1'b1;
    wait_integration(1);
    @(negedge clk_ref);
    clock_on = 1'b0;
    held = code_dac;
    periods(1000);
    check(code_dac == 4'(held) && replica_en && !int_reset && !done,
          "trial not held while the clock is stopped");
    tune = 1'b0;
    #1;
    check_idle("tune fell without a clock");
    periods(10);
    check_idle("later, without a clock");
    clock_on = 1'b1;
    periods(search_periods(8));
    check_idle("clock back after the abort");

    // pd mid-search, then released with tune still high
    start_case("pd mid-search");
    code_pin = 4'd8;
    periods(0.3);
    tune = 1'b1;
    wait_integration(2);
    pd = 1'b1;
    #1;
    check_idle("pd high");
    periods(100);
    pd = 1'b0;
    edges = gated_edges;
    periods(search_periods(8));
    check_idle("pd released with tune high");
    check(gated_edges == edges, "search restarted without a tune edge after pd");
    end_search();
    search(8, 1.0);
    check(code_dac == 4'd8, "no search after pd");
    end_search();

    // rst_n mid-search, then released with tune still high
    start_case("rst_n mid-search");
    code_pin = 4'd10;
    periods(0.3);
    tune = 1'b1;
    wait_integration(0);
    rst_n = 1'b0;
    #1;
    check_idle("rst_n low");
    periods(100);
    rst_n = 1'b1;
    edges = gated_edges;
    periods(search_periods(10));
    check_idle("rst_n released with tune high");
    check(gated_edges == edges, "search restarted without a tune edge after rst_n");
    end_search();

    // rst_n and pd clear a held result
    start_case("rst_n and pd after done");
    search(9, 1.0);
    rst_n = 1'b0;
    #1;
    check_idle("rst_n low after done");
    rst_n = 1'b1;
    periods(10);
    check_idle("rst_n released after done");
    end_search();
    search(9, 1.0);
    pd = 1'b1;
    #1;
    check_idle("pd high after done");
    pd = 1'b0;
    periods(10);
    check_idle("pd released after done");
    end_search();

    // A second tune edge mid-search starts again with the pins of that moment
    start_case("second tune edge");
    code_pin = 4'd6;
    periods(0.3);
    tune = 1'b1;
    wait_integration(2);
    tune = 1'b0;
    #1;
    check_idle("tune low between the edges");
    code_pin = 4'd10;
    periods(0.5);
    search(10, 1.0);
    check(code_dac == 4'd10, "second search did not take the new pins");
    end_search();

    // A pin change mid-search waits for the next search
    start_case("pins moved mid-search");
    code_pin = 4'd8;
    periods(0.3);
    tune = 1'b1;
    wait_integration(1);
    code_pin = 4'd2;
    wait (done === 1'b1);
    check(code_dac == 4'd8, $sformatf("search moved to the new pins, code %0d", code_dac));
    end_search();

    // tune falling in the hold, after the chopper turned
    start_case("abort in the hold");
    code_pin = 4'd7;
    periods(0.3);
    tune = 1'b1;
    wait_integration(1);
    @(posedge hold);
    periods(10);
    check(hold && chop, "not in the hold with the chopper turned");
    tune = 1'b0;
    #1;
    check_idle("tune fell in the hold");
    periods(3);
    search(7, 1.0);
    check(code_dac == 4'd7, "no search after the abort in the hold");
    end_search();

    // rst_n while the replica starts, before the first trial
    start_case("rst_n in the start wait");
    code_pin = 4'd8;
    periods(0.3);
    tune = 1'b1;
    @(posedge replica_en);
    periods(START_PERIODS / 2);
    check(replica_en && int_reset && releases == 0, "not in the start wait");
    rst_n = 1'b0;
    #1;
    check_idle("rst_n low in the start wait");
    rst_n = 1'b1;
    end_search();
    search(8, 1.0);
    check(code_dac == 4'd8, "no search after rst_n in the start wait");
    end_search();

    watch_unknown = 1'b0;
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $display("not_nearest = %0d", not_nearest);
    $finish;
  end

endmodule
