// Runs of the real-number model around the calibration controller: one calibration, every start
// code, or yield draws. Conditions come from plusargs; every result is a "key value" line.
`timescale 1ns / 1ps

module model_tb;

  localparam int MAX_CLOCKS = 200;
  localparam real TARGET = 0.5;

  logic clk = 1'b0, smp = 1'b0, wake = 1'b0, rst_n = 1'b0;
  logic [6:0] code_init = '0;
  logic [6:0] code;
  logic done, fail, hold, cmp_hi, cmp_lo;

  abbcal_ctrl ctrl (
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

  // One calibration from a wake edge. Clocks count CLK rises from the wake edge to the one at
  // which done or fail is seen, as the calibrate bench counts them. The end of the calibration
  // before is still on the outputs until the wake edge has passed the synchroniser.
  task automatic calibrate(input int start, input bit trace, output int clocks);
    wake = 1'b0;
    repeat (3) @(posedge clk);
    code_init = 7'(start);
    @(negedge clk) wake = 1'b1;
    clocks = 0;
    do begin
      @(posedge clk);
      #1 clocks++;
      if (trace) $display("clock %0d code %0d hold %b", clocks, code, hold);
    end while (!hold && clocks < MAX_CLOCKS);
    while (!(done || fail) && clocks < MAX_CLOCKS) begin
      @(posedge clk);
      #1 clocks++;
      if (trace) $display("clock %0d code %0d hold %b", clocks, code, hold);
    end
  endtask

  // draws from the one seed of the run
  int seed;

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * $dist_uniform(seed, 0, 1000000) / 1.0e6;
  endfunction

  // every step within the specification's bounds, from the model's static Vod
  function automatic bit steps_within();
    real step;
    for (int c = 0; c < 127; c++) begin
      step = 100.0 * (model.vod(7'(c + 1)) - model.vod(7'(c))) / TARGET;
      if (step < 0.32 || step > 0.55) return 0;
    end
    return 1;
  endfunction

  string mode;
  real iref, rload, vdd, unit_sigma, os_hi_sigma, os_lo_sigma, os_hi_mean, os_lo_mean;
  int start, draws, clocks;

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: no +mode");
    if (!$value$plusargs("iref=%f", iref)) iref = 100e-6;
    if (!$value$plusargs("rload=%f", rload)) rload = 50.0;
    #1;
    if (!$value$plusargs("vdd=%f", vdd)) vdd = model.vdd_corner;
    model.set_conditions(iref, rload, vdd);

    repeat (2) @(posedge clk);
    rst_n = 1'b1;

    // Icarus 13 mishandles a case statement on strings, so the modes are an if chain
    if (mode == "calibrate") begin
      if (!$value$plusargs("start=%d", start)) $fatal(1, "model_tb: no +start");
      calibrate(start, $test$plusargs("trace"), clocks);
      $display("code_final %0d", code);
      $display("vod_mv %.6f", 1e3 * model.vod(code));
      $display("settle_clocks %0d", clocks);
      $display("done %0d", done);
    end else if (mode == "starts") begin
      for (int s = 0; s < 128; s++) begin
        calibrate(s, 0, clocks);
        $display("start %0d code %0d vod_mv %.6f clocks %0d done %0d", s, code, 1e3 * model.vod(code),
                 clocks, done);
      end
    end else if (mode == "yield") begin
      // Draw 0 is the part without mismatch at nominal conditions, from code 0. Every other draw
      // takes load, supply, Iref, start code, both offsets and all 127 unit currents at random.
      if (!$value$plusargs("draws=%d", draws)) $fatal(1, "model_tb: no +draws");
      if (!$value$plusargs("seed=%d", seed)) $fatal(1, "model_tb: no +seed");
      if (!$value$plusargs("unit_sigma=%f", unit_sigma)) $fatal(1, "model_tb: no +unit_sigma");
      if (!$value$plusargs("os_hi_sigma=%f", os_hi_sigma)) $fatal(1, "model_tb: no +os_hi_sigma");
      if (!$value$plusargs("os_lo_sigma=%f", os_lo_sigma)) $fatal(1, "model_tb: no +os_lo_sigma");
      os_hi_mean = model.os_hi;
      os_lo_mean = model.os_lo;

      model.set_conditions(100e-6, 50.0, model.vdd_corner);
      calibrate(0, 0, clocks);
      $display("nominal done %0d code %0d vod_mv %.6f clocks %0d", done, code, 1e3 * model.vod(code),
               clocks);

      for (int d = 1; d <= draws; d++) begin
        real error_sum;
        int unit;
        model.set_conditions(uniform(90e-6, 110e-6), uniform(48.0, 53.0),
                             uniform(1.62, 1.98));
        model.set_offsets(os_hi_mean + os_hi_sigma * gaussian(),
                          os_lo_mean + os_lo_sigma * gaussian());
        for (int k = 0; k < 7; k++) begin
          error_sum = 0.0;
          for (unit = 0; unit < (1 << k); unit++) error_sum += unit_sigma * gaussian();
          model.set_bit_error(k, 1.0 + error_sum / (1 << k));
        end
        start = $dist_uniform(seed, 0, 127);
        calibrate(start, 0, clocks);
        $display("draw %0d done %0d code %0d vod_mv %.6f clocks %0d steps_within %0d", d, done, code,
                 1e3 * model.vod(code), clocks, steps_within());
      end
    end else $fatal(1, "model_tb: unknown mode %s", mode);
    $finish;
  end

endmodule
