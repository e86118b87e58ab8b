`timescale 1ps/1ps
// Gated count of feedback cycles against clk_ref8, read from the stopped feedback prescaler.
module vielock_count (
  input  logic        clk,          // clk_ref8
  input  logic        rst_n,
  input  logic [2:0]  fbcount,      // fbcount[2] is clk_fb8
  input  logic        start,
  input  logic        allow,
  input  logic [8:0]  window,       // cycles the gate stays open, less one
  input  logic        run,          // low while the prescaler is held stopped
  output logic        idle,
  output logic        count_en,
  output logic        done,
  output logic [12:0] result
);

  localparam logic [8:0] CLOSE_CYCLES = 9'd4;

  // CLK_FB8 DOMAIN
  // The edge counter is kept in Gray code so that a sample taken while it moves
  // is still off by one at most. It is never cleared, because clk_fb8 is stopped
  // whenever the gate is shut, and the count is taken as a difference.
  logic [9:0] edges_binary;
  logic [9:0] edges_gray;

  always_ff @(posedge fbcount[2] or negedge rst_n)
    if (!rst_n) begin
      edges_binary <= '0;
      edges_gray <= '0;
    end else begin
      edges_binary <= edges_binary + 10'd1;
      edges_gray <= (edges_binary + 10'd1) ^ ((edges_binary + 10'd1) >> 1);
    end

  // CLOCK GATE
  // The synchroniser stops with the rest while the prescaler is held, so it
  // keeps a stale count. It runs again at least 8 cycles before the next
  // count starts, which flushes it.
  logic count_clock;

  vielock_gate gate (.clk(clk), .enable(run || !idle || done), .gated(count_clock));

  // CROSSING INTO CLK_REF8
  logic [9:0] gray_sync;
  logic [2:0] stage_sync;
  logic [9:0] edges_now;

  vielock_sync #(.WIDTH(13)) fb_sync (
    .clk(count_clock), .rst_n(rst_n), .d({edges_gray, fbcount}), .q({gray_sync, stage_sync})
  );

  always_comb
    for (int bit_index = 0; bit_index < 10; bit_index++)
      edges_now[bit_index] = ^(gray_sync >> bit_index);

  // GATE AND READ-OUT
  // clk_fb8 rises when the stages step from 3 to 4, so the stage value is
  // taken with its top bit inverted to line it up with the edge count.
  typedef enum logic [1:0] {IDLE, OPEN, CLOSE} phase_t;
  phase_t phase;
  logic [8:0] cycles;
  logic [9:0] start_edges;
  logic [2:0] start_stage;
  logic [9:0] edge_difference;
  logic [12:0] stage_end, stage_begin;
  logic complete;

  assign idle = (phase == IDLE);
  assign edge_difference = edges_now - start_edges;
  assign stage_end = {10'd0, stage_sync ^ 3'b100};
  assign stage_begin = {10'd0, start_stage ^ 3'b100};

  always_ff @(posedge count_clock or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      cycles <= '0;
      start_edges <= '0;
      start_stage <= '0;
      count_en <= 1'b0;
      complete <= 1'b0;
      done <= 1'b0;
      result <= '0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE:
          if (start && allow) begin
            start_edges <= edges_now;
            start_stage <= stage_sync;
            count_en <= 1'b1;
            cycles <= window;
            phase <= OPEN;
          end
        OPEN:
          if (!allow || cycles == 0) begin
            count_en <= 1'b0;
            complete <= allow;
            cycles <= CLOSE_CYCLES - 9'd1;
            phase <= CLOSE;
          end else begin
            cycles <= cycles - 9'd1;
          end
        default: begin
          if (!allow)
            complete <= 1'b0;
          if (cycles == 0) begin
            phase <= IDLE;
            if (allow && complete) begin
              result <= {edge_difference, 3'b000} + stage_end - stage_begin;
              done <= 1'b1;
            end
          end else begin
            cycles <= cycles - 9'd1;
          end
        end
      endcase
    end

endmodule
