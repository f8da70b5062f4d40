// Self-checking bench of trim_sar around the loop model
`timescale 1ns / 1ps

module trim_sar_tb;

  // Periods are numbered by the rising CLK edge that starts them after EN rises, so period 0
  // is the part period before the first edge.
  localparam int FIRST_RESET = 5;
  localparam int BITS = 5;
  localparam int HANDOVER = FIRST_RESET + 3 * BITS;
  localparam int LAST = HANDOVER + 4;
  localparam int RESET_EDGES = 4;
  localparam int EDGE_LIMIT = 2000;
  localparam realtime HALF = 15625.0;  // 32 kHz CLK

  logic clk = 1'b0, en, clock_on = 1'b0;
  logic short_in, int_rst, gm_en, latch_clk, done, cmp;
  logic [4:0] code;

  trim_sar dut (
      .clk,
      .en,
      .cmp,
      .short_in,
      .int_rst,
      .gm_en,
      .latch_clk,
      .done,
      .code
  );

  loop_model loop (
      .clk,
      .short_in,
      .int_rst,
      .gm_en,
      .latch_clk,
      .code,
      .cmp
  );

  initial begin
    wait (clock_on);
    forever #HALF clk = ~clk;
  end

  // watchdog
  int edges = 0;
  always @(posedge clk) begin
    edges++;
    if (edges > EDGE_LIMIT) $fatal(1, "watchdog: more than %0d CLK periods", EDGE_LIMIT);
  end

  // Outputs may move only on a CLK edge, or at once when EN falls.
  realtime clk_moved = 0.0, en_moved = 0.0;
  int off_edge = 0, latch_rises = 0;
  always @(clk) clk_moved = $realtime;
  always @(en) en_moved = $realtime;
  always @(short_in, int_rst, gm_en, latch_clk, done, code)
    if ($realtime != clk_moved && $realtime != en_moved) off_edge++;
  always @(posedge latch_clk) latch_rises++;

  // results
  int cases = 0, failures = 0, unknown_outputs = 0;

  task automatic report(input string name, input string reason, input string summary);
    cases++;
    if (reason == "") $display("PASS %s: %s", name, summary);
    else begin
      failures++;
      $display("FAIL %s: %s", name, reason);
    end
  endtask

  task automatic expect_bit(inout string reason, input string where, input string label,
                            input logic seen, input logic wanted);
    if (reason == "" && seen !== wanted)
      reason = $sformatf("%s: %s %b, not %b", where, label, seen, wanted);
  endtask

  task automatic expect_code(inout string reason, input string where, input logic [4:0] wanted);
    if (reason == "" && code !== wanted)
      reason = $sformatf("%s: code %b, not %b", where, code, wanted);
  endtask

  task automatic expect_settle(inout string reason, input string where);
    expect_bit(reason, where, "short_in", short_in, 1'b1);
    expect_bit(reason, where, "int_rst", int_rst, 1'b1);
    expect_bit(reason, where, "gm_en", gm_en, 1'b0);
    expect_bit(reason, where, "latch_clk", latch_clk, 1'b0);
    expect_bit(reason, where, "done", done, 1'b0);
    expect_code(reason, where, 5'b10000);
  endtask

  // unknown outputs
  task automatic count_pin(input logic value, input string label, input string where,
                           inout int count, inout string list);
    if ($isunknown(value)) begin
      count++;
      if (count == 1) list = {label, " ", where};
      else if (count <= 4) list = {list, ", ", label, " ", where};
    end
  endtask

  task automatic count_unknown(input string where, inout int count, inout string list);
    count_pin(short_in, "short_in", where, count, list);
    count_pin(int_rst, "int_rst", where, count, list);
    count_pin(gm_en, "gm_en", where, count, list);
    count_pin(latch_clk, "latch_clk", where, count, list);
    count_pin(done, "done", where, count, list);
    for (int index = 4; index >= 0; index--)
      count_pin(code[index], $sformatf("code[%0d]", index), where, count, list);
  endtask

  task automatic report_unknown(input string name, input int count, input string list);
    unknown_outputs += count;
    $display("UNKNOWN %s %0d", name, count);
    if (count == 0) report(name, "", "no unknown output");
    else report(name, $sformatf("%0d unknown outputs, first %s", count, list), "");
  endtask

  // ideal code from the model's own residual
  task automatic ideal_code(inout string reason, output int ideal);
    real previous, residual;
    ideal = 0;
    for (int value = 0; value < 32; value++) begin
      residual = loop.residual_v(value[4:0]);
      if (value > 0 && !(residual > previous) && reason == "")
        reason = $sformatf("the model's residual does not rise from code %0d to %0d", value - 1,
                           value);
      if (residual < 0.0) ideal = value;
      previous = residual;
    end
  endtask

  // Offset that puts the residual at code value to steps LSB steps. The model's residual is
  // read at two offsets, so its sign convention does not matter here.
  task automatic place(inout string reason, input int value, input real steps, output real offset);
    real base, moved, lsb;
    loop.offset_v = 0.0;
    base = loop.residual_v(value[4:0]);
    lsb = loop.residual_v(5'd16) - loop.residual_v(5'd15);
    loop.offset_v = 1e-3;
    moved = loop.residual_v(value[4:0]);
    offset = 0.0;
    if (!(lsb > 0.0)) reason = $sformatf("the model's residual step at the MSB is %g V", lsb);
    else if (moved == base) reason = "offset_v does not move the model's residual";
    else offset = (steps * lsb - base) * 1e-3 / (moved - base);
  endtask

  task automatic raise_en(input realtime phase);
    @(posedge clk);
    #(phase) en = 1'b1;
  endtask

  task automatic lower_en;
    @(posedge clk);
    #(HALF / 2) en = 1'b0;
    repeat (2) @(posedge clk);
  endtask

  // One trim from the EN rise, checked at both halves of every CLK period up to period last.
  task automatic walk(input int last, inout string reason, output logic [4:0] found);
    logic [4:0] trial = 5'b10000, previous;
    int rises = latch_rises, moved = off_edge, bit_index;
    string where;
    real residual;

    #1 expect_settle(reason, "period 0 after EN");
    previous = code;
    for (int period = 1; period <= last; period++)
      for (int half = 0; half < 2; half++) begin
        if (half == 0) @(posedge clk);
        else @(negedge clk);
        #1;
        if (half == 0) where = $sformatf("period %0d, first half", period);
        else where = $sformatf("period %0d, second half", period);
        expect_bit(reason, where, "short_in", short_in, period <= HANDOVER);
        expect_bit(reason, where, "gm_en", gm_en, period > HANDOVER);
        expect_bit(reason, where, "done", done, period > HANDOVER);
        if (reason == "" && $isunknown(int_rst)) reason = $sformatf("%s: int_rst unknown", where);

        if (period < FIRST_RESET) expect_settle(reason, where);
        else if (period == FIRST_RESET || (period - FIRST_RESET) % 3 != 0 || period > HANDOVER) begin
          // MSB reset, integration or run
          expect_bit(reason, where, "int_rst", int_rst, period == FIRST_RESET);
          expect_bit(reason, where, "latch_clk", latch_clk, 1'b0);
          expect_code(reason, where, trial);
        end else if (half == 0) begin
          // The latch edge starts the reset period of the next bit. The reset may wait for the
          // falling edge, so int_rst is not checked in this half.
          expect_bit(reason, where, "latch_clk", latch_clk, 1'b1);
        end else begin
          bit_index = BITS - (period - FIRST_RESET) / 3;
          residual = loop.residual_v(trial);
          if (reason == "" && cmp !== (residual > 0.0))
            reason = $sformatf("%s: latch read %b at code %b, residual %.4g V", where, cmp, trial,
                               residual);
          trial[bit_index] = ~cmp;
          if (bit_index > 0) trial[bit_index-1] = 1'b1;
          expect_bit(reason, where, "int_rst", int_rst, 1'b1);
          expect_code(reason, where, trial);
        end

        if (reason == "" && int_rst === 1'b0 && code !== previous)
          reason = $sformatf("%s: code moved from %b to %b with the integrator released", where,
                             previous, code);
        previous = code;
      end

    found = code;
    if (reason == "" && last == LAST && latch_rises - rises != BITS)
      reason = $sformatf("%0d latch edges in one trim, not %0d", latch_rises - rises, BITS);
    if (reason == "" && off_edge != moved) reason = "an output moved between CLK edges";
  endtask

  task automatic search(input string name, input real offset, input realtime phase,
                        input int intended);
    string reason = "", timing = "";
    int ideal;
    logic [4:0] found;

    loop.offset_v = offset;
    ideal_code(reason, ideal);
    if (reason == "" && intended >= 0 && ideal != intended)
      reason = $sformatf("offset %.4f mV gives ideal code %0d, not the intended %0d", offset * 1e3,
                         ideal, intended);
    raise_en(phase);
    walk(LAST, timing, found);
    lower_en();

    if (reason == "" && found !== ideal[4:0]) reason = $sformatf("code %0d, ideal %0d", found, ideal);
    if (reason == "") reason = timing;
    else if (timing != "") reason = {reason, ", first error: ", timing};
    report(name, reason, $sformatf("offset %.4f mV, code %0d, ideal %0d", offset * 1e3, found,
                                   ideal));
  endtask

  task automatic placed(input string name, input int value, input real steps, input int intended,
                        input realtime phase);
    string reason = "";
    real offset;
    place(reason, value, steps, offset);
    if (reason != "") report(name, reason, "");
    else search(name, offset, phase, intended);
  endtask

  // EN falls inside the period after stop, then a second trim runs with another offset.
  task automatic drop(input string name, input int stop, input realtime delay, input real first,
                      input real second);
    string reason = "", timing = "";
    int ideal;
    logic [4:0] found;

    loop.offset_v = first;
    raise_en(HALF / 2);
    walk(stop, timing, found);
    @(posedge clk);
    #(delay) en = 1'b0;
    #1 expect_settle(timing, "at once after EN fell");
    repeat (3) begin
      @(posedge clk);
      #1 expect_settle(timing, "with EN low, first half");
      @(negedge clk);
      #1 expect_settle(timing, "with EN low, second half");
    end

    loop.offset_v = second;
    ideal_code(reason, ideal);
    raise_en(3 * HALF / 2);
    walk(LAST, timing, found);
    lower_en();

    if (reason == "" && found !== ideal[4:0]) reason = $sformatf("code %0d, ideal %0d", found, ideal);
    if (reason == "") reason = timing;
    else if (timing != "") reason = {reason, ", first error: ", timing};
    report(name, reason, $sformatf("settle state at once after EN fell, then code %0d, ideal %0d",
                                   found, ideal));
  endtask

  initial begin
    int count, seed;
    string list;

    // reset: EN goes from unknown to low before any CLK edge
    count = 0;
    list = "";
    seed = 11;
    en = 1'bx;
    #10 en = 1'b0;
    #1 count_unknown("with EN low", count, list);
    report_unknown("reset_en_low", count, list);

    // then the first CLK edges with EN still low
    count = 0;
    list = "";
    clock_on = 1'b1;
    for (int edge_count = 1; edge_count <= RESET_EDGES; edge_count++) begin
      @(posedge clk);
      #1 count_unknown($sformatf("after rising edge %0d", edge_count), count, list);
      @(negedge clk);
      #1 count_unknown($sformatf("after falling edge %0d", edge_count), count, list);
    end
    report_unknown("reset_clock_edges", count, list);

    // offsets of both signs
    search("offset_plus_3mv", 3e-3, HALF / 2, -1);
    search("offset_minus_3mv", -3e-3, 3 * HALF / 2, -1);
    search("offset_plus_9mv", 9e-3, HALF / 2, -1);
    search("offset_minus_9mv", -9e-3, 3 * HALF / 2, -1);

    // either side of the MSB transition, a tenth of a step from the level
    placed("msb_zero_above_15", 15, -0.1, 15, HALF / 2);
    placed("msb_zero_below_16", 16, 0.1, 15, 3 * HALF / 2);
    placed("msb_zero_below_15", 15, 0.1, 14, HALF / 2);
    placed("msb_zero_above_16", 16, -0.1, 16, 3 * HALF / 2);

    // ends of the span and beyond
    placed("beyond_low", 0, 3.0, 0, HALF / 2);
    placed("end_code_0", 0, -0.5, 0, 3 * HALF / 2);
    placed("end_code_1", 1, -0.5, 1, HALF / 2);
    placed("end_code_30", 30, -0.5, 30, 3 * HALF / 2);
    placed("end_code_31", 31, -0.5, 31, HALF / 2);
    placed("beyond_high", 31, -3.0, 31, 3 * HALF / 2);

    // random offsets up to 18 mV either way, fixed seed
    for (int index = 1; index <= 8; index++)
      search($sformatf("random_%0d", index), $dist_uniform(seed, -18000, 18000) * 1e-6,
             index % 2 ? HALF / 2 : 3 * HALF / 2, -1);

    // EN dropped and raised again
    drop("drop_integrating", 11, HALF / 2, 5e-3, -7e-3);
    drop("drop_after_latch_edge", 13, HALF / 2, -6e-3, 4e-3);
    drop("drop_in_handover", 19, 3 * HALF / 2, 2e-3, -2e-3);
    drop("drop_after_done", 22, HALF / 2, -11e-3, 10e-3);

    $display("END cases %0d failures %0d unknown_outputs %0d", cases, failures, unknown_outputs);
    $finish(0);
  end

endmodule
