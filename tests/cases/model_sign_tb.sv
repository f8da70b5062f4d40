// Latch decisions of the loop model for an offset of either sign, with the trim's timing.
`timescale 1ns / 1ps

module model_sign_tb;

  logic clk = 1'b0, short_in = 1'b1, int_rst = 1'b1, gm_en = 1'b0, latch_clk = 1'b0;
  logic [4:0] code = 5'd16;
  logic cmp;

  loop_model dut (.*);

  always #15625 clk = ~clk;

  task automatic decide(input real offset, output logic decision);
    dut.offset_v = offset;
    repeat (2) @(posedge clk);
    int_rst = 1'b0;
    repeat (2) @(posedge clk);
    latch_clk = 1'b1;
    #1000;
    decision = cmp;
    latch_clk = 1'b0;
    int_rst = 1'b1;
  endtask

  initial begin
    logic positive, negative;
    if (cmp !== 1'b0) $display("cmp is %b before the first decision", cmp);
    decide(-1.0e-3, negative);
    decide(1.0e-3, positive);
    $display("rising = %0d", dut.residual_v(5'd17) > dut.residual_v(5'd16));
    $display("positive = %b", positive);
    $display("negative = %b", negative);
    $finish;
  end

endmodule
