`timescale 1ns / 1ps

// The correlator wakes the host when it receives preamble 1110 and then ADDR, MSB first, with at most one bit error.
// DOUT is sampled eight times a bit (every CLK at RATE = 1, every eighth CLK at RATE = 0), and the first rise after
// a real idle gap fixes the bit phase, so each bit is read SAMPLE_PHASE samples after its leading edge.
// From that rise the bits are cut into 12-bit slots, and each slot is compared with {1110, ADDR}. The slots go on for
// as long as each one starts like a preamble, so a frame sent directly after another one is still read in place.
module correlator (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       DOUT,
    input  logic       RATE,
    input  logic [7:0] ADDR,
    output logic       WAKE,
    output logic       BIT,
    output logic       BIT_STB,
    output logic       RATE_HOLD,
    output logic       LEAK_N
);

  localparam logic [3:0] PREAMBLE = 4'b1110;
  localparam int SAMPLE_PHASE = 6;
  localparam int GUARD_BITS = 8;
  localparam int RATE_HOLD_CLOCKS = 40;
  localparam int LEAK_BITS = 16;
  localparam int LEAK_SAMPLES = 8 * LEAK_BITS;

  // Before the bit phase is known, idle is counted in raw samples and must last 8.5 bit periods. Inside a frame for
  // 0x01 DOUT stays low for exactly eight bit periods (bits 3 to 10), and that run must not pass as a guard.
  localparam int IDLE_SAMPLES = 68;

  function automatic logic at_most_one(input logic [11:0] value);
    return (value & (value - 12'd1)) == 12'd0;
  endfunction

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // DOUT synchroniser and sample strobe
  logic [1:0] dout_sync;
  logic [2:0] prescale;
  logic       strobe;
  logic       level;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      dout_sync <= 2'b00;
      prescale  <= 3'd0;
    end else begin
      dout_sync <= {dout_sync[0], DOUT};
      prescale  <= prescale + 3'd1;
    end

  assign strobe = RATE || (prescale == 3'd7);
  assign level  = dout_sync[1];

  // edge and raw idle detection
  logic       last_level;
  logic [6:0] low_samples;
  logic       rise;
  logic       idle;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      last_level  <= 1'b0;
      low_samples <= 7'd0;
    end else if (strobe) begin
      last_level <= level;
      if (level) low_samples <= 7'd0;
      else if (!idle) low_samples <= low_samples + 7'd1;
    end

  assign rise = strobe && level && !last_level;
  assign idle = low_samples == 7'(IDLE_SAMPLES);

  // slot chain state
  logic        tracking;
  logic        first_slot;
  logic        strict;
  logic        hold;
  logic [2:0]  phase;
  logic [3:0]  position;
  logic [3:0]  zero_bits;
  logic [11:0] bits;

  logic [11:0] pattern;
  logic [11:0] next_bits;
  logic        start;
  logic        bit_time;
  logic        slot_end;
  logic        match;
  logic        early_match;
  logic        preamble_seen;

  assign pattern   = {PREAMBLE, ADDR};
  assign next_bits = {bits[10:0], level};
  assign bit_time  = strobe && tracking && phase == 3'(SAMPLE_PHASE);
  assign slot_end  = position == 4'd11;

  // A zero run that began at slot position 2 or 3 may still belong to a frame with a lost preamble bit or to an
  // address such as 0x01, so it does not count as a guard until its slot has been compared.
  always_comb begin
    if (tracking) start = rise && zero_bits >= 4'(GUARD_BITS) && !hold;
    else start = rise && idle;
  end

  assign match = strict ? next_bits == pattern : at_most_one(next_bits ^ pattern);

  // The idle bit before the first rise stands in for a lost first preamble bit.
  assign early_match = at_most_one({1'b0, next_bits[10:0]} ^ pattern);

  assign preamble_seen = at_most_one({8'd0, next_bits[11:8] ^ PREAMBLE});

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      tracking   <= 1'b0;
      first_slot <= 1'b0;
      strict     <= 1'b0;
      hold       <= 1'b0;
      phase      <= 3'd0;
      position   <= 4'd0;
      zero_bits  <= 4'd0;
      bits       <= 12'd0;
    end else if (start) begin
      tracking   <= 1'b1;
      first_slot <= 1'b1;
      strict     <= 1'b0;
      hold       <= 1'b0;
      phase      <= 3'd1;
      position   <= 4'd0;
      zero_bits  <= 4'd0;
      bits       <= 12'd0;
    end else if (strobe && tracking) begin
      phase <= phase + 3'd1;

      if (bit_time) begin
        bits <= next_bits;

        // zero run and guard hold
        if (level) zero_bits <= 4'd0;
        else if (zero_bits < 4'(GUARD_BITS)) zero_bits <= zero_bits + 4'd1;

        if (level || slot_end) hold <= 1'b0;
        else if (zero_bits == 4'd0 && (position == 4'd2 || position == 4'd3)) hold <= 1'b1;

        // slot end
        if (slot_end) begin
          position   <= 4'd0;
          first_slot <= 1'b0;
          tracking   <= preamble_seen;

          // A first slot that reads 110 may be a frame whose first bit was lost, so its grid may be one bit late.
          // Later slots then need an exact match, which a clean frame read one bit late can never give.
          if (first_slot) strict <= next_bits[10:9] == 2'b10;
        end else begin
          position <= position + 4'd1;
        end
      end
    end

  // rate change hold
  logic [2:0] rate_sync;
  logic       rate_held;
  logic       settling;
  logic [5:0] settle_clocks;

  // The hold follows the RATE pin without a synchroniser, because the slicer's band filter switches with the pin. It ends
  // RATE_HOLD_CLOCKS after rate_sync[1] last changed. rate_held takes the new rate one clock before settling falls,
  // to avoid two flops switching together under the OR.
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      rate_sync     <= 3'b111;
      rate_held     <= 1'b1;
      settling      <= 1'b0;
      settle_clocks <= 6'd0;
    end else begin
      rate_sync <= {rate_sync[1:0], RATE};

      if (rate_sync[2] != rate_sync[1]) begin
        settling      <= 1'b1;
        settle_clocks <= 6'd1;
      end else if (settling) begin
        settle_clocks <= settle_clocks + 6'd1;
        if (settle_clocks == 6'(RATE_HOLD_CLOCKS - 2)) rate_held <= rate_sync[1];
        if (settle_clocks == 6'(RATE_HOLD_CLOCKS - 1)) settling <= 1'b0;
      end
    end

  assign RATE_HOLD = (RATE != rate_held) || settling;

  // threshold leak enable
  logic [7:0] high_samples;

  // The leak is on during reset, as it is in the threshold block before the correlator runs. The longest legal
  // run of ones (two 0xFF frames back to back, under twelve bits with the slicer's delay) must not turn it on.
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      high_samples <= 8'd0;
      LEAK_N       <= 1'b0;
    end else if (strobe) begin
      if (!level) begin
        high_samples <= 8'd0;
        LEAK_N       <= 1'b1;
      end else if (high_samples == 8'(LEAK_SAMPLES)) begin
        LEAK_N <= 1'b0;
      end else begin
        high_samples <= high_samples + 8'd1;
      end
    end

  // outputs
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      WAKE    <= 1'b0;
      BIT     <= 1'b0;
      BIT_STB <= 1'b0;
    end else begin
      BIT_STB <= bit_time && !start;

      if (bit_time && !start) begin
        BIT <= level;
        if (slot_end && match) WAKE <= 1'b1;
        if (first_slot && position == 4'd10 && early_match) WAKE <= 1'b1;
      end
    end

endmodule
