`timescale 1ns / 1ps

module calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       hit,
    input  logic       elapsed,
    output logic [4:0] trim,
    output logic       cal,
    output logic       hold,
    output logic       done,
    output logic [1:0] peaking,
    output logic       timing
);

  localparam int HOLD_CLOCKS = 48;
  localparam int WAIT_CLOCKS = 32;

  // shaper capacitor code from the replica's count: the longer the count, the more capacitance is switched out
  localparam logic [1:0] TYPICAL_CODE = 2'd1;
  // counts 23 to 25 with low R and C, 31 at tt, 34 to 40 with high R and C
  localparam int SHORT_COUNT = 28;
  localparam int MIDDLE_COUNT = 33;
  localparam int LONG_COUNT = 44;

  // votes within a bit: 4 settling clocks and the 2 of the synchroniser, then 3 clocks apart
  localparam int FIRST_VOTE = 6;
  localparam int SECOND_VOTE = 9;
  localparam int LAST_VOTE = 12;

  typedef enum logic [1:0] {
    HOLDING,
    SETTLING,
    SEARCHING,
    FINISHED
  } state_t;

  // reset release
  logic reset_meta, reset_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
    else {reset_sync, reset_meta} <= {reset_meta, 1'b1};

  // asynchronous inputs
  logic hit_meta, hit_sync, enable_meta, enable_sync, enable_last, elapsed_meta, elapsed_sync;

  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync) begin
      {hit_sync, hit_meta} <= 2'b00;
      {enable_last, enable_sync, enable_meta} <= 3'b000;
      {elapsed_sync, elapsed_meta} <= 2'b00;
    end else begin
      {hit_sync, hit_meta} <= {hit_meta, hit};
      {enable_last, enable_sync, enable_meta} <= {enable_sync, enable_meta, cal_en};
      {elapsed_sync, elapsed_meta} <= {elapsed_meta, elapsed};
    end

  wire enable_rise = enable_sync && !enable_last;

  // sequencer and successive approximation
  state_t       state;
  logic   [5:0] count;
  logic   [2:0] bit_index;
  logic   [1:0] votes;
  logic         sign;
  logic   [3:0] magnitude;

  wire  [3:0] trial = magnitude | (bit_index == 3'd0 ? 4'b0000 : 4'b1000 >> (bit_index - 3'd1));
  wire        sample = count == FIRST_VOTE || count == SECOND_VOTE || count == LAST_VOTE;
  wire        vote = sample ? hit_sync : 1'b0;
  wire        majority = votes + vote >= 2;

  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync) begin
      state <= HOLDING;
      count <= '0;
      bit_index <= '0;
      votes <= '0;
      sign <= 1'b0;
      magnitude <= '0;
    end else begin
      count <= count + 6'd1;
      case (state)
        HOLDING:
        if (count == HOLD_CLOCKS - 1) begin
          state <= SETTLING;
          count <= '0;
        end

        // a cal_en pulse that has ended by the end of the wait keeps the code found before it
        SETTLING:
        if (count == WAIT_CLOCKS - 1) begin
          if (enable_sync) begin
            state <= SEARCHING;
            sign <= 1'b0;
            magnitude <= '0;
          end else state <= FINISHED;
          count <= '0;
          bit_index <= '0;
          votes <= '0;
        end

        SEARCHING: begin
          if (sample) votes <= votes + vote;
          if (count == LAST_VOTE) begin
            // the sign follows the vote; a magnitude bit stays while the vote agrees with the sign
            if (bit_index == 3'd0) sign <= majority;
            else if (majority == sign) magnitude <= trial;
            count <= '0;
            votes <= '0;
            bit_index <= bit_index + 3'd1;
            if (bit_index == 3'd4) state <= FINISHED;
          end
        end

        FINISHED: begin
          count <= '0;
          if (enable_rise) state <= SETTLING;
        end
      endcase
    end

  // replica timing during HOLDING; the code is kept until the next reset, whatever a search does.
  // The code is 0 from reset, every capacitor in, as before the reset: a capacitor switched out keeps
  // the network's charge, while one switched in draws it from the network and upsets the baseline.
  logic measured;

  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync) begin
      timing <= 1'b0;
      measured <= 1'b0;
      peaking <= 2'd0;
    end else if (state == HOLDING && !measured) begin
      if (timing && elapsed_sync) begin
        timing <= 1'b0;
        measured <= 1'b1;
        if (count < SHORT_COUNT) peaking <= 2'd0;
        else if (count < MIDDLE_COUNT) peaking <= 2'd1;
        else if (count < LONG_COUNT) peaking <= 2'd2;
        else peaking <= 2'd3;
      end else if (count == HOLD_CLOCKS - 1) begin
        // a replica that never ends its count gets the typical code
        timing <= 1'b0;
        measured <= 1'b1;
        peaking <= TYPICAL_CODE;
      end else begin
        timing <= 1'b1;
      end
    end

  // outputs
  always_comb begin
    hold = state == HOLDING;
    cal = state != FINISHED;
    done = state == FINISHED;
    trim = {sign, state == SEARCHING ? trial : magnitude};
  end

endmodule
