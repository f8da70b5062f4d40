// Start-up offset trim of the brochop readout. With the input shorted and gm off, a
// 5-bit successive-approximation search sets the offset DAC from the sign of the RRL
// integrator, which is released for two CLK periods per bit and read by the latch.
// After the last decision the integrator is reset once more, then the input, the
// integrator and gm are released on one CLK edge and the RRL takes over.
`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       en,         // asynchronous; low holds the settle state
    input  logic       cmp,        // latch output, 1 when the integrator output is positive
    output logic       short_in,   // CH1 shorts the input
    output logic       int_rst,    // integrator reset
    output logic       gm_en,      // RRL transconductor on
    output logic       latch_clk,  // rising edge: latch decides
    output logic       done,
    output logic [4:0] code
);

  localparam int SETTLE = 3;  // two settle periods and the MSB reset, after the two synchroniser periods
  localparam int BITS = 5;
  localparam int RELEASE = SETTLE + 3 * BITS + 1;

  // EN synchroniser
  logic [1:0] en_sync;
  always_ff @(posedge clk or negedge en)
    if (!en) en_sync <= '0;
    else en_sync <= {en_sync[0], 1'b1};

  // period count after the synchroniser
  wire running = en_sync[1];
  logic [4:0] period, next_period;
  always_comb next_period = running && period < RELEASE ? period + 5'd1 : period;

  // The outputs are registered from the period that starts, so no decode glitch reaches the
  // analog side. A bit decides at the start of every third period after the settle and the
  // first reset period.
  logic full_reset, decide;
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      period <= '0;
      full_reset <= 1'b1;
      decide <= 1'b0;
      short_in <= 1'b1;
      gm_en <= 1'b0;
      done <= 1'b0;
    end else begin
      period <= next_period;
      full_reset <= next_period <= SETTLE;
      decide <= next_period > SETTLE + 2 && next_period < RELEASE && (next_period - SETTLE) % 3 == 0;
      short_in <= next_period < RELEASE;
      gm_en <= next_period == RELEASE;
      done <= next_period == RELEASE;
    end

  // A decision period resets the integrator only from its falling CLK edge, after the
  // latch has read it, and the code moves on that edge too.
  logic decide_late;
  logic [2:0] bit_index;
  always_ff @(negedge clk or negedge en)
    if (!en) begin
      decide_late <= 1'b0;
      bit_index <= 3'd4;
      code <= 5'b10000;
    end else begin
      decide_late <= decide;
      if (decide && !decide_late) begin
        code[bit_index] <= ~cmp;
        if (bit_index != 3'd0) begin
          code[bit_index-3'd1] <= 1'b1;
          bit_index <= bit_index - 3'd1;
        end
      end
    end

  assign latch_clk = decide;
  assign int_rst = full_reset || (decide && decide_late);

endmodule
