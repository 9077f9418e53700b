// Known-answer cases of the trim controller inside the real-number model of the regulator.
`timescale 1ns / 1ps

package trim_bench;
  typedef enum {SEARCH, CLOCK_STOP, EN_DROP, VIN_DIP, LOAD_STEP} scenario_t;
endpackage

// ONE CASE
// A case has its own model, stimulus and checks, and raises finished once it has printed
// its verdict.
module trim_case
  import trim_bench::*;
#(
    parameter string     NAME       = "",
    parameter scenario_t SCENARIO   = SEARCH,
    parameter int        EXPECTED   = 16,
    parameter real       FIX_OFFSET = 0.0,
    parameter real       C_BOARD    = 0.0,
    parameter bit        SLOW       = 1'b0,
    parameter real       ILOAD      = 1e-3,  // A during the search
    parameter int        STEP_NS    = 1
) (
    output logic finished,
    output logic failed
);

  localparam int HALF = 250;  // 2 MHz
  localparam real SEARCH_LIMIT = SLOW ? 3.5e6 : 100e3;  // ns from en to done

  real vin;
  real vref;
  real iload;
  real vout;
  logic en;
  logic clk;
  logic slow_trim;
  logic trim_done;
  logic [4:0] trim_code;
  logic clock_on;

  ambro_model #(
      .FIX_OFFSET(FIX_OFFSET),
      .C_BOARD(C_BOARD),
      .STEP_NS(STEP_NS)
  ) model (
      .*
  );

  // CLOCK
  // Stopping the clock leaves it low.
  always begin
    #HALF;
    if (clock_on || clk) clk = ~clk;
  end

  // ISSUES
  int issues = 0;
  string first_issue = "";

  task automatic issue(input string text);
    if (issues == 0) first_issue = $sformatf("%s at %0.2f us", text, $realtime / 1e3);
    issues++;
  endtask

  // SEQUENCE CHECKS
  // The controller changes its outputs on the rising edge and on reset only, so they are
  // read 100 ns after each clock edge.
  localparam int START = 20;  // cycles from the release of rst_n to the first trial
  localparam int SETTLE = SLOW ? 1024 : 8;  // cycles a bit
  localparam real PERIOD = 2.0 * HALF;

  int strobes = 0;
  int releases = 0;
  logic [4:0] decided;
  real released_at;
  real strobe_at;

  always @(posedge clk or negedge clk) begin
    #100;
    if (model.rst_n === 1'b1) begin
      if (trim_done !== ~model.busy) issue($sformatf("busy %b with done %b", model.busy, trim_done));
      if (trim_done === 1'b1 && model.cmp_clk !== 1'b0) issue("cmp_clk high after done");
    end
  end

  always @(posedge model.rst_n) begin
    released_at = $realtime;
    releases++;
    decided = 5'b10000;
    strobes = 0;
  end

  always @(negedge model.rst_n) strobes = 0;

  // Strobe k opens cycle START + SETTLE + (k - 1) (SETTLE + 1) after the release, counting the
  // first rising edge after it as cycle 1, and its trial bit is 4 - k. The bits above the
  // trial bit hold the decisions so far and the bits below it are clear.
  always @(posedge model.cmp_clk) begin
    if (trim_done === 1'b1) begin
      issue("strobe after done");
    end else if (strobes >= 5) begin
      issue("more than five strobes");
    end else begin
      check_strobe_time(strobes);
      check_trial(strobes, model.controller.code);
    end
    strobes++;
    strobe_at = $realtime;
  end

  task automatic check_strobe_time(input int index);
    real since;
    if (index == 0) begin
      since = $realtime - released_at;
      if (since <= (START - 1 + SETTLE) * PERIOD || since > (START + SETTLE) * PERIOD)
        issue($sformatf("first strobe %0.0f ns after the release of rst_n", since));
    end else begin
      since = $realtime - strobe_at;
      if (since != (SETTLE + 1) * PERIOD)
        issue($sformatf("strobe %0d %0.0f ns after the one before", index + 1, since));
    end
  endtask

  task automatic check_trial(input int index, input logic [4:0] trial_code);
    logic [4:0] want;
    want = decided;
    want[4-index] = 1'b1;
    for (int bit_index = 3 - index; bit_index >= 0; bit_index--) want[bit_index] = 1'b0;
    if (trial_code !== want)
      issue($sformatf("strobe %0d saw code %b, expected trial %b", index + 1, trial_code, want));
  endtask

  // The comparator decides on the rising edge of cmp_clk, and its result is read at the
  // falling edge, well before the next strobe. The strobe must last the high phase.
  always @(negedge model.cmp_clk) begin
    if (strobes >= 1 && strobes <= 5 && model.rst_n === 1'b1) begin
      if ($realtime - strobe_at != HALF)
        issue($sformatf("strobe %0d lasted %0.0f ns", strobes, $realtime - strobe_at));
      decided[5-strobes] = model.cmp;
    end
  end

  // done rises two cycles after the fifth strobe, one to take the decision and one with busy
  // still high for the latches.
  always @(posedge trim_done) begin
    if (strobes != 5) issue($sformatf("%0d strobes in the search", strobes));
    else if ($realtime - strobe_at != 2 * PERIOD)
      issue($sformatf("done %0.0f ns after the fifth strobe", $realtime - strobe_at));
    if (trim_code !== decided) issue($sformatf("code %b after decisions %b", trim_code, decided));
  end

  // HELPERS
  task automatic wait_done(output bit in_time);
    real limit;
    limit = $realtime + SEARCH_LIMIT;
    while (trim_done !== 1'b1 && $realtime < limit) #100;
    in_time = trim_done === 1'b1;
    if (!in_time) issue($sformatf("no done within %0.0f us", SEARCH_LIMIT / 1e3));
  endtask

  task automatic wait_strobes(input int count, output bit in_time);
    real limit;
    limit = $realtime + SEARCH_LIMIT;
    while (strobes < count && $realtime < limit) #100;
    in_time = strobes >= count;
    if (!in_time) issue($sformatf("no strobe %0d within %0.0f us", count, SEARCH_LIMIT / 1e3));
  endtask

  task automatic stop_clock;
    clock_on = 1'b0;
    while (clk !== 1'b0) #10;
  endtask

  task automatic check_code(input string when);
    if (trim_code !== EXPECTED[4:0])
      issue($sformatf("code %0d %s, expected %0d", trim_code, when, EXPECTED));
    if (model.code !== trim_code)
      issue($sformatf("latched code %0d %s, controller %0d", model.code, when, trim_code));
  endtask

  task automatic check_reset_outputs(input string cause);
    if (model.rst_n !== 1'b0) issue($sformatf("rst_n not asserted after %s", cause));
    else if (model.controller.code !== 5'd16 || model.busy !== 1'b1 || trim_done !== 1'b0
             || model.cmp_clk !== 1'b0)
      issue($sformatf("in reset after %s: code %0d, busy %b, done %b, cmp_clk %b", cause,
                      model.controller.code, model.busy, trim_done, model.cmp_clk));
  endtask

  // HOLD MONITOR
  // With the clock stopped nothing of the trim may move.
  logic holding = 1'b0;

  always @(trim_done or trim_code or model.code or model.rst_n)
    if (holding) issue($sformatf("moved with the clock stopped: done %b, code %0d, latched %0d, rst_n %b",
                                 trim_done, trim_code, model.code, model.rst_n));

  // SCENARIO
  real done_at;
  real vout_low;
  bit in_time;

  initial begin
    finished = 1'b0;
    failed = 1'b0;
    vin = 3.3;
    vref = 0.6;
    iload = ILOAD;
    en = 1'b0;
    clk = 1'b0;
    clock_on = 1'b1;
    slow_trim = SLOW;
    decided = 5'b10000;
    $display("case %s", NAME);

    #1000;
    en = 1'b1;

    case (SCENARIO)
      EN_DROP: begin
        wait_strobes(3, in_time);
        if (in_time) begin
          #1000;
          en = 1'b0;
          #2000;
          check_reset_outputs("en fell");
          #8000;
          en = 1'b1;
        end
      end

      VIN_DIP: begin
        wait_strobes(2, in_time);
        if (in_time) begin
          #1000;
          ramp_vin(1.9, 1000);
          #9000;
          check_reset_outputs("vin dipped to 1.9 V");
          ramp_vin(3.3, 1000);
        end
      end

      default: ;
    endcase

    wait_done(in_time);
    done_at = $realtime;

    if (in_time) begin
      #5000;
      check_code("5 us after done");

      case (SCENARIO)
        CLOCK_STOP: begin
          stop_clock();
          holding = 1'b1;
          #50e3;
          holding = 1'b0;
          check_code("50 us after the clock stopped");
          if (model.busy !== 1'b0 || model.cmp_clk !== 1'b0)
            issue($sformatf("busy %b, cmp_clk %b with the clock stopped", model.busy, model.cmp_clk));
        end

        LOAD_STEP: begin
          stop_clock();
          holding = 1'b1;
          vout_low = vout;
          fork
            begin
              #10e3;
              ramp_load(20e-3, 1000);
              #20e3;
              ramp_load(10e-6, 1000);
              #30e3;
            end
            while (holding) begin
              #1;
              if (vout < vout_low) vout_low = vout;
            end
          join_any
          holding = 1'b0;
          check_code("after the load step");
        end

        default: ;
      endcase
    end

    verdict();
    finished = 1'b1;
  end

  task automatic ramp_vin(input real target, input real duration);
    real start;
    start = vin;
    for (int step = 1; step <= 100; step++) begin
      #(duration / 100);
      vin = start + (target - start) * step / 100.0;
    end
  endtask

  task automatic ramp_load(input real target, input real duration);
    real start;
    start = iload;
    for (int step = 1; step <= 100; step++) begin
      #(duration / 100);
      iload = start + (target - start) * step / 100.0;
    end
  endtask

  // VERDICT
  task automatic verdict;
    string seen;
    seen = $sformatf("code %0d, expected %0d, done at %0.2f us, rst_n released %0d time(s)", trim_code,
                     EXPECTED, done_at / 1e3, releases);
    if (SCENARIO == LOAD_STEP) seen = {seen, $sformatf(", vout down to %0.3f V", vout_low)};
    seen = {seen, $sformatf(", vout %0.4f V at the end", vout)};
    if (issues == 0) begin
      $display("PASS %s: %s", NAME, seen);
    end else begin
      failed = 1'b1;
      $display("FAIL %s: %s (%0d issue(s), first: %s)", NAME, seen, issues, first_issue);
    end
  endtask

endmodule


module trim_tb #(
    parameter int CASE = 0  // one case a run
);
  import trim_bench::*;

  // KNOWN ANSWERS
  // The comparator keeps code c when 0.4990 vout(c) + offset < vref, with
  // vout(c) = 1.2 V (1 + 0.004 (c - 16)) at vref = 0.6 V. Each offset lies midway between the
  // thresholds of the expected code and the next, 1.2 mV from either.
  function automatic real threshold(input int code);
    return 0.6 - 0.4990 * 1.2 * (1.0 + 0.004 * (code - 16));
  endfunction

  function automatic real midway(input int code);
    return (threshold(code) + threshold(code + 1)) / 2.0;
  endfunction

  // CASES
  // Each case is a run of its own, because every model integrates until the run ends.
  // The board cases take 10 ns steps, which their 1 uF allows, to keep their 2.6 ms short.
  localparam int CASES = 13;
  logic finished;
  logic failed;

  case (CASE)
    0: trim_case #(.NAME("nominal"), .EXPECTED(16), .FIX_OFFSET(0.0))
        nominal (finished, failed);
    1: trim_case #(.NAME("code_0"), .EXPECTED(0), .FIX_OFFSET(midway(0)))
        code_0 (finished, failed);
    2: trim_case #(.NAME("code_1"), .EXPECTED(1), .FIX_OFFSET(midway(1)))
        code_1 (finished, failed);
    3: trim_case #(.NAME("code_15"), .EXPECTED(15), .FIX_OFFSET(midway(15)))
        code_15 (finished, failed);
    4: trim_case #(.NAME("code_17"), .EXPECTED(17), .FIX_OFFSET(midway(17)))
        code_17 (finished, failed);
    5: trim_case #(.NAME("code_30"), .EXPECTED(30), .FIX_OFFSET(midway(30)))
        code_30 (finished, failed);
    6: trim_case #(.NAME("code_31"), .EXPECTED(31), .FIX_OFFSET(midway(31)))
        code_31 (finished, failed);
    7: trim_case #(.NAME("clock_stop"), .SCENARIO(CLOCK_STOP), .EXPECTED(21), .FIX_OFFSET(midway(21)))
        clock_stop (finished, failed);
    8: trim_case #(.NAME("en_drop"), .SCENARIO(EN_DROP), .EXPECTED(9), .FIX_OFFSET(midway(9)))
        en_drop (finished, failed);
    9: trim_case #(.NAME("vin_dip"), .SCENARIO(VIN_DIP), .EXPECTED(26), .FIX_OFFSET(midway(26)))
        vin_dip (finished, failed);
    10: trim_case #(.NAME("load_step"), .SCENARIO(LOAD_STEP), .EXPECTED(12), .FIX_OFFSET(midway(12)),
                    .ILOAD(10e-6))
        load_step (finished, failed);
    11: trim_case #(.NAME("slow_board"), .EXPECTED(16), .FIX_OFFSET(0.0), .C_BOARD(1e-6), .SLOW(1'b1),
                    .STEP_NS(10))
        slow_board (finished, failed);
    12: trim_case #(.NAME("slow_board_light"), .EXPECTED(16), .FIX_OFFSET(0.0), .C_BOARD(1e-6), .SLOW(1'b1),
                    .ILOAD(10e-6), .STEP_NS(10))
        slow_board_light (finished, failed);
    default: begin : no_case
      assign finished = 1'b1;
      assign failed = 1'b1;
      initial $fatal(1, "trim_tb: no case %0d, there are %0d", CASE, CASES);
    end
  endcase

  // SUMMARY
  initial begin
    $display("run %0d of %0d", CASE + 1, CASES);
    #1;
    wait (finished === 1'b1);
    $display("failures = %0d", failed);
    $finish;
  end

endmodule
