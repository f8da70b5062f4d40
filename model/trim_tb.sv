// trim_sar around the loop model: one trim per OTA offset of a sweep, then the RRL runs on.
`timescale 1ns / 1ps

module trim_tb;

  logic clk = 1'b0, en = 1'b0;
  logic short_in, int_rst, gm_en, latch_clk, done, cmp;
  logic [4:0] code;

  trim_sar trim (.*);
  loop_model loop (.*);

  real period_ns, first_v, last_v, threshold_v;
  int count, run_periods, file;
  string out_path;

  always #(period_ns / 2.0) clk = ~clk;

  // 32 kHz amplitude at the CH2 output over the last period, from its demodulated mean
  localparam int SAMPLES = 64;
  real demodulated = 0.0, ripple_v = 0.0;
  int taken = 0;
  initial begin
    wait (period_ns > 0.0);
    forever begin
      #(period_ns / SAMPLES);
      demodulated += (clk ? 1.0 : -1.0) * loop.ch2_v;
      taken++;
    end
  end
  always @(posedge clk) begin
    if (taken > 0) ripple_v = 4.0 / 3.14159265358979 * (demodulated >= 0.0 ? demodulated : -demodulated) / taken;
    demodulated = 0.0;
    taken = 0;
  end

  initial begin
    real offset, done_ns, settled_ns;
    if (!$value$plusargs("period_ns=%f", period_ns)) $fatal(1, "trim_tb: give +period_ns");
    if (!$value$plusargs("first_v=%f", first_v)) $fatal(1, "trim_tb: give +first_v");
    if (!$value$plusargs("last_v=%f", last_v)) $fatal(1, "trim_tb: give +last_v");
    if (!$value$plusargs("count=%d", count) || count < 2) $fatal(1, "trim_tb: give +count of 2 or more");
    if (!$value$plusargs("run_periods=%d", run_periods)) $fatal(1, "trim_tb: give +run_periods");
    if (!$value$plusargs("threshold_v=%f", threshold_v)) $fatal(1, "trim_tb: give +threshold_v");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "trim_tb: give +out=PATH");
    file = $fopen(out_path, "w");
    if (file == 0) $fatal(1, "trim_tb: can't write %s", out_path);
    $fdisplay(file, "offset code residual done_s settle_s ripple_end int_end");

    for (int i = 0; i < count; i++) begin
      offset = first_v + (last_v - first_v) * i / (count - 1);
      en = 1'b0;
      loop.offset_v = offset;
      repeat (2) @(posedge clk);
      #(period_ns / 4.0);
      en = 1'b1;
      done_ns = $realtime;
      @(posedge done);
      done_ns = $realtime - done_ns;

      // settled from the last period whose ripple is above the threshold
      settled_ns = $realtime;
      for (int p = 0; p < run_periods; p++) begin
        @(posedge clk);
        #1;
        if (ripple_v > threshold_v) settled_ns = $realtime;
      end
      $fdisplay(file, "%.9e %0d %.9e %.9e %.9e %.9e %.9e", offset, code, loop.residual_v(code), done_ns * 1.0e-9,
                (settled_ns - $realtime) * 1.0e-9 + run_periods * period_ns * 1.0e-9, ripple_v, loop.int_v);
    end
    $fclose(file);
    $finish;
  end

endmodule
