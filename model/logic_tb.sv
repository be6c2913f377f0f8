// Self-checking testbench of the calibration controller around the real-number model.
//
// Each case wakes the controller against the model's driver and comparators and checks the end
// code, the status and the clock count against a walk of the same plant computed here. A monitor
// checks that the code moves by at most one step a clock and that no output is unknown once reset
// is released. Outputs are read 100 ns after each CLK edge, so the routed netlist runs here too.
`timescale 1ns / 1ps

module logic_tb;

  localparam int WAKE_LATENCY = 8;
  localparam int FAIL_CLOCKS = 163;
  localparam int RANDOM_CASES = 200;
  localparam real VREF_HI = 0.503;
  localparam real VREF_LO = 0.497;

  logic clk = 1'b0, smp = 1'b0, wake = 1'b0, rst_n = 1'b0;
  logic [6:0] code_init = '0;
  logic [6:0] code;
  logic done, fail, hold, cmp_hi, cmp_lo;

  abbcal_ctrl dut (
      .clk(clk), .rst_n(rst_n), .wake(wake), .smp(smp), .cmp_hi(cmp_hi), .cmp_lo(cmp_lo),
      .code_init(code_init), .code(code), .done(done), .fail(fail), .hold(hold)
  );

  abbcal_model model (.clk(clk), .hold(hold), .code(code), .cmp_hi(cmp_hi), .cmp_lo(cmp_lo));

  // CLK at 1 MHz, phase I high; smp 250 ns into phase II
  always #500 clk = ~clk;
  always @(negedge clk) begin
    #250 smp = 1'b1;
    #100 smp = 1'b0;
  end

  int passed = 0, failed = 0, unknown = 0;
  int seed = 1225;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0t: %s (code %0d done %b fail %b hold %b)", $time, what, code, done, fail, hold);
    end
  endtask

  // Icarus 13 gives 1 for $isunknown of a concatenation, so test the reduction instead
  function automatic bit known();
    return (^{code, done, fail, hold}) !== 1'bx;
  endfunction

  // monitors
  bit released = 0;
  logic [6:0] code_before;
  logic hold_before = 1'b0;

  always @(posedge clk or negedge clk) begin
    #100;
    if (released && rst_n && !known()) begin
      unknown++;
      $display("FAIL at %0t: unknown output (code %b done %b fail %b hold %b)", $time, code, done, fail, hold);
    end
  end

  always @(posedge clk) begin
    #100;
    if (released && rst_n && known() && hold && hold_before) begin
      int move;
      move = int'(code) - int'(code_before);
      if (move > 1 || move < -1) check(0, $sformatf("code moved from %0d to %0d in one clock", code_before, code));
    end
    code_before = code;
    hold_before = hold;
  end

  // The plant's walk: each decision reads Vod as the model samples it after the step before.
  task automatic reference(input int start, output int final_code, output int steps, output bit reaches);
    int at, direction;
    real sampled;
    bit high, low;
    at = start;
    direction = 0;
    steps = 0;
    for (int clock = 0; clock < 200; clock++) begin
      sampled = model.vod(7'(at)) + (direction > 0 ? model.residue_up : direction < 0 ? model.residue_down : 0.0)
          + model.kick;
      high = sampled > VREF_HI + model.os_hi;
      low = sampled > VREF_LO + model.os_lo;
      direction = 0;
      if (!high && low) begin
        final_code = at;
        reaches = 1;
        return;
      end else if (high && low && at > 0) begin
        at--;
        direction = -1;
        steps++;
      end else if (!high && !low && at < 127) begin
        at++;
        direction = 1;
        steps++;
      end
    end
    final_code = at;
    reaches = 0;
  endtask

  // Wake edge, then CLK rises until done or fail; clocks count from the wake edge.
  task automatic calibrate(input int start, output int clocks);
    wake = 1'b0;
    repeat (3) @(posedge clk);
    code_init = 7'(start);
    @(negedge clk) wake = 1'b1;
    clocks = 0;
    do begin
      @(posedge clk);
      #100 clocks++;
    end while (!hold && clocks < 300);
    while (!(done || fail) && clocks < 300) begin
      @(posedge clk);
      #100 clocks++;
    end
  endtask

  // One calibration that must end inside the window as the plant's walk does.
  task automatic expect_done(input int start, input string what);
    int clocks, steps, final_code;
    bit reaches;
    reference(start, final_code, steps, reaches);
    calibrate(start, clocks);
    if (!reaches || steps + WAKE_LATENCY > 160) begin
      check(fail && !done && !hold, {what, ": fails as the plant never reaches the window"});
      return;
    end
    check(done && !fail && !hold, {what, ": ends with done"});
    check(code == 7'(final_code), $sformatf("%s: code %0d, plant walk %0d", what, code, final_code));
    check(clocks == steps + WAKE_LATENCY,
          $sformatf("%s: %0d clocks, %0d expected", what, clocks, steps + WAKE_LATENCY));
  endtask

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * $dist_uniform(seed, 0, 1000000) / 1.0e6;
  endfunction

  int clocks;
  real os_hi_nominal, os_lo_nominal;

  initial begin
    #1;
    os_hi_nominal = model.os_hi;
    os_lo_nominal = model.os_lo;
    model.set_conditions(100e-6, 50.0, model.vdd_corner);

    // reset
    repeat (3) @(posedge clk);
    #100 check(known() && !hold && !done && !fail && code == 7'd0, "outputs in reset");
    rst_n = 1'b1;
    released = 1;
    repeat (2) @(posedge clk);
    #100 check(known() && !hold && !done && !fail, "idle after reset");

    // both end codes, nominal and at the Iref and load extremes
    expect_done(0, "from code 0, nominal");
    expect_done(127, "from code 127, nominal");
    model.set_conditions(90e-6, 48.0, model.vdd_corner);
    expect_done(0, "from code 0, 90 uA, 48 ohm");
    model.set_conditions(110e-6, 53.0, model.vdd_corner);
    expect_done(127, "from code 127, 110 uA, 53 ohm");

    // random starts and plants
    for (int index = 0; index < RANDOM_CASES; index++) begin
      model.set_conditions(uniform(90e-6, 110e-6), uniform(48.0, 53.0), uniform(1.62, 1.98));
      model.set_offsets(uniform(-1.5e-3, 1.5e-3), uniform(-1.5e-3, 1.5e-3));
      expect_done($dist_uniform(seed, 0, 127), $sformatf("random case %0d", index));
    end
    model.set_offsets(os_hi_nominal, os_lo_nominal);

    // plants out of range clamp at the end codes and fail after 160 clocks
    model.set_conditions(150e-6, 53.0, model.vdd_corner);
    calibrate(5, clocks);
    check(fail && !done && !hold && code == 7'd0, "plant above the range clamps at 0 and fails");
    check(clocks == FAIL_CLOCKS, $sformatf("fail after 160 clocks: %0d from wake", clocks));
    model.set_conditions(70e-6, 48.0, model.vdd_corner);
    calibrate(120, clocks);
    check(fail && !done && !hold && code == 7'd127, "plant below the range clamps at 127 and fails");
    check(clocks == FAIL_CLOCKS, $sformatf("fail after 160 clocks: %0d from wake", clocks));

    // the impossible pair (cmp_hi high, cmp_lo low) holds the code
    model.set_conditions(100e-6, 50.0, model.vdd_corner);
    model.set_offsets(-1.0, 1.0);
    calibrate(77, clocks);
    check(fail && !done && code == 7'd77, "impossible pair holds the code and fails");
    check(clocks == FAIL_CLOCKS, $sformatf("impossible pair fails after 160 clocks: %0d from wake", clocks));
    model.set_offsets(os_hi_nominal, os_lo_nominal);

    // wake held high after done starts nothing
    expect_done(30, "before wake held high");
    repeat (300) @(posedge clk);
    #100 check(done && !hold, "wake held high is ignored after done");

    // a one-clock wake starts a calibration
    begin
      int steps, final_code;
      bit reaches;
      reference(100, final_code, steps, reaches);
      wake = 1'b0;
      repeat (3) @(posedge clk);
      code_init = 7'd100;
      @(negedge clk) wake = 1'b1;
      @(negedge clk) wake = 1'b0;
      repeat (2) @(posedge clk);
      #100 check(hold && !done, "a wake of one clock starts a calibration");
      while (hold) @(posedge clk);
      #100 check(done && code == 7'(final_code), "a wake of one clock calibrates");
    end

    // a second wake edge during a calibration is ignored
    begin
      int steps, final_code;
      bit reaches;
      reference(0, final_code, steps, reaches);
      wake = 1'b0;
      repeat (3) @(posedge clk);
      code_init = 7'd0;
      @(negedge clk) wake = 1'b1;
      clocks = 0;
      repeat (15) begin
        @(posedge clk);
        #100 clocks++;
      end
      wake = 1'b0;
      repeat (3) @(posedge clk);
      clocks += 3;
      wake = 1'b1;
      while (!(done || fail) && clocks < 300) begin
        @(posedge clk);
        #100 clocks++;
      end
      check(done && code == 7'(final_code), "wake during a calibration: same end code");
      check(clocks == steps + WAKE_LATENCY, $sformatf("wake during a calibration: %0d clocks, %0d expected",
                                                      clocks, steps + WAKE_LATENCY));
    end

    // reset in the middle of a calibration, then a calibration again
    wake = 1'b0;
    repeat (3) @(posedge clk);
    code_init = 7'd0;
    @(negedge clk) wake = 1'b1;
    repeat (20) @(posedge clk);
    #100 rst_n = 1'b0;
    #100 check(known() && !hold && !done && !fail && code == 7'd0, "reset during a calibration");
    repeat (2) @(posedge clk);
    rst_n = 1'b1;
    expect_done(0, "after reset");

    $display("unknown_outputs = %0d", unknown);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
