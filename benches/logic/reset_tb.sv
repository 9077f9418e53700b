// Reset of the trim controller from each of its states, at both clock phases.
`timescale 1ns / 1ps

module reset_tb;

  localparam int HALF = 250;  // 2 MHz
  localparam int CYCLE_LIMIT = 6000;  // past PARKED with slow_trim high

  logic clk;
  logic rst_n;
  logic slow_trim;
  logic cmp;
  logic [4:0] code;
  logic busy;
  logic cmp_clk;
  logic done;

  int unknown_total = 0;
  int cases = 0;
  bit seen_code, seen_busy, seen_cmp_clk, seen_done;

  trim_ctrl dut (.*);

  // COMPARATOR STAND-IN
  // Alternate decisions, so the search keeps some bits and drops others.
  always @(negedge cmp_clk) cmp <= ~cmp;

  // OUTPUT CHECK
  // Each output on its own, because $isunknown of a concatenation misreads in Icarus 13.
  task automatic look;
    if ($isunknown(code)) seen_code = 1'b1;
    if ($isunknown(busy)) seen_busy = 1'b1;
    if ($isunknown(cmp_clk)) seen_cmp_clk = 1'b1;
    if ($isunknown(done)) seen_done = 1'b1;
  endtask

  task automatic half_cycle;
    #(HALF / 2);
    look();
    #(HALF / 2);
    clk = ~clk;
  endtask

  task automatic report(input string name);
    int unknown;
    unknown = seen_code + seen_busy + seen_cmp_clk + seen_done;
    unknown_total += unknown;
    cases++;
    $display("reset %s: %0d unknown (code %0d, busy %0d, cmp_clk %0d, done %0d)", name, unknown,
             seen_code, seen_busy, seen_cmp_clk, seen_done);
  endtask

  // RESET AND RELEASE
  // Called a quarter cycle into a phase, away from both edges. The clock runs on through
  // four cycles of reset and six after the release.
  task automatic reset_and_release;
    {seen_code, seen_busy, seen_cmp_clk, seen_done} = '0;
    rst_n = 1'b0;
    #1;
    look();
    #(HALF / 2 - 1);
    clk = ~clk;
    repeat (8) half_cycle();
    if (clk) half_cycle();
    #(HALF / 2);
    rst_n = 1'b1;
    #(HALF / 2);
    clk = 1'b1;
    repeat (12) half_cycle();
  endtask

  // FRESH RELEASE
  task automatic fresh_release(input bit slow);
    rst_n = 1'b0;
    clk = 1'b0;
    slow_trim = slow;
    #HALF;
    rst_n = 1'b1;
    #HALF;
  endtask

  // ONE STATE
  // Runs from a fresh release to the rising edge that enters the state, then asserts rst_n
  // in the high phase of that cycle or in its low phase. The state is read 1 ns after the
  // edge, once the flip-flops have taken it.
  task automatic from_state(input logic [2:0] target, input bit slow, input bit high_phase);
    int cycles;
    string name;
    string phase;

    fresh_release(slow);

    cycles = 0;
    do begin
      clk = 1'b1;
      #1;
      cycles++;
      if (dut.state !== target) begin
        #(HALF - 1);
        clk = 1'b0;
        #HALF;
      end
    end while (dut.state !== target && cycles < CYCLE_LIMIT);

    if (high_phase) begin
      #(HALF / 2 - 1);
      phase = "high";
    end else begin
      #(HALF - 1);
      clk = 1'b0;
      #(HALF / 2);
      phase = "low";
    end

    if (dut.state !== target) begin
      $display("reset_tb: state %0d not held at the reset, %0d cycles, slow_trim %0d", target, cycles,
               slow);
      $fatal(1, "state not reached");
    end
    name = $sformatf("%s slow_trim %0d clk %s", dut.state.name(), slow, phase);
    reset_and_release();
    report(name);
  endtask

  // ARMED STROBE
  // The low phase of the last SETTLE cycle, after the falling edge has armed the strobe
  // gate, so a missed reset of the gate would show as a strobe on the next rising edge.
  task automatic armed_strobe(input bit slow);
    int cycles;

    fresh_release(slow);

    cycles = 0;
    do begin
      clk = 1'b1;
      #HALF;
      clk = 1'b0;
      #1;
      cycles++;
      if (dut.strobe_enable !== 1'b1) #(HALF - 1);
    end while (dut.strobe_enable !== 1'b1 && cycles < CYCLE_LIMIT);

    #(HALF / 2 - 1);
    if (dut.strobe_enable !== 1'b1 || dut.state !== 3'd1) begin
      $display("reset_tb: strobe gate not armed in SETTLE, %0d cycles, slow_trim %0d", cycles, slow);
      $fatal(1, "state not reached");
    end
    reset_and_release();
    report($sformatf("SETTLE with the strobe armed slow_trim %0d clk low", slow));
  endtask

  initial begin
    // POWER-UP
    // Every flip-flop starts unknown. The inputs are driven at time zero, which gives
    // rst_n its falling edge from x.
    clk = 1'b0;
    rst_n = 1'b0;
    slow_trim = 1'b0;
    cmp = 1'b1;
    {seen_code, seen_busy, seen_cmp_clk, seen_done} = '0;
    #1;
    look();
    repeat (8) half_cycle();
    rst_n = 1'b1;
    #(HALF / 2);
    repeat (12) half_cycle();
    report("power-up");

    // EVERY STATE
    for (int slow = 0; slow < 2; slow++) begin
      for (int state = 0; state < 5; state++) begin
        from_state(state[2:0], slow[0], 1'b1);
        from_state(state[2:0], slow[0], 1'b0);
      end
      armed_strobe(slow[0]);
    end

    $display("reset_unknown_outputs = %0d", unknown_total);
    $finish;
  end

endmodule
