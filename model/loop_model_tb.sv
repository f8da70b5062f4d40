// Fixed-code run of the loop model: CH2, integrator and filter outputs sampled into a table.
`timescale 1ns / 1ps

module loop_model_tb;

  logic clk = 1'b0, short_in = 1'b0, int_rst = 1'b1, gm_en = 1'b0, latch_clk = 1'b0;
  logic [4:0] code;
  logic cmp;

  loop_model dut (.*);

  real period_ns, release_ns, stop_ns, offset_v, bridge_v, samples_per_period;
  real sine_v = 0.0, sine_hz = 0.0;
  int code_value, gm_on, file;
  string out_path;

  task automatic need_real(input string format, output real value);
    if (!$value$plusargs(format, value)) $fatal(1, "loop_model_tb: give +%s", format);
  endtask

  task automatic need_int(input string format, output int value);
    if (!$value$plusargs(format, value)) $fatal(1, "loop_model_tb: give +%s", format);
  endtask

  initial begin
    need_real("period_ns=%f", period_ns);
    need_real("release_ns=%f", release_ns);
    need_real("stop_ns=%f", stop_ns);
    need_real("offset_v=%f", offset_v);
    need_real("bridge_v=%f", bridge_v);
    need_real("samples_per_period=%f", samples_per_period);
    need_int("code=%d", code_value);
    need_int("gm=%d", gm_on);
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "loop_model_tb: give +out=PATH");
    if ($value$plusargs("sine_v=%f", sine_v)) need_real("sine_hz=%f", sine_hz);
    if (code_value < 0 || code_value > 31) $fatal(1, "loop_model_tb: code %0d is outside 0 to 31", code_value);
    file = $fopen(out_path, "w");
    if (file == 0) $fatal(1, "loop_model_tb: can't write %s", out_path);

    code = code_value[4:0];
    gm_en = gm_on != 0;
    dut.offset_v = offset_v;

    $fdisplay(file, "time ch2 int out");
    fork
      forever begin
        clk = 1'b1;
        #(period_ns / 2.0);
        clk = 1'b0;
        #(period_ns / 2.0);
      end
      begin
        #(release_ns);
        int_rst = 1'b0;
      end
      forever begin
        dut.bridge_v = bridge_v + sine_v * $sin(2.0 * 3.14159265358979 * sine_hz * $realtime * 1.0e-9);
        $fdisplay(file, "%.9e %.9e %.9e %.9e", $realtime * 1.0e-9, dut.ch2_v, dut.int_v, dut.out_v);
        #(period_ns / samples_per_period);
      end
      begin
        #(stop_ns);
        $fclose(file);
        $finish;
      end
    join
  end

endmodule
