`timescale 1ns / 1ps

module calibration (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       hit,
    output logic [4:0] trim,
    output logic       cal,
    output logic       hold,
    output logic       done
);

  localparam int HOLD_CLOCKS = 48;
  localparam int WAIT_CLOCKS = 32;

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
  logic hit_meta, hit_sync, enable_meta, enable_sync, enable_last;

  always_ff @(posedge clk or negedge reset_sync)
    if (!reset_sync) begin
      {hit_sync, hit_meta} <= 2'b00;
      {enable_last, enable_sync, enable_meta} <= 3'b000;
    end else begin
      {hit_sync, hit_meta} <= {hit_meta, hit};
      {enable_last, enable_sync, enable_meta} <= {enable_sync, enable_meta, cal_en};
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

        SETTLING:
        if (count == WAIT_CLOCKS - 1) begin
          if (enable_sync) state <= SEARCHING;
          else state <= FINISHED;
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
          if (enable_rise) begin
            state <= SETTLING;
            sign <= 1'b0;
            magnitude <= '0;
          end
        end
      endcase
    end

  // outputs
  always_comb begin
    hold = state == HOLDING;
    cal = state != FINISHED;
    done = state == FINISHED;
    trim = {sign, state == SEARCHING ? trial : magnitude};
  end

endmodule
