`timescale 1ns / 1ps

module kostep_cal (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       start,
    input  logic       clk_div,
    output logic [4:0] code,
    output logic       done,
    output logic       error
);

  localparam int START_TIMEOUT = 1024;
  localparam int START_EDGES = 4;
  localparam int SETTLE_CYCLES = 64;
  localparam int CODE_CYCLES = 16;
  localparam int WINDOW_CYCLES = 160;
  localparam int CLOSE_TIMEOUT = 32;
  localparam logic [9:0] TARGET_COUNT = 10'd400;
  localparam logic [4:0] RESET_CODE = 5'd16;

  typedef enum logic [2:0] {
    IDLE,
    WAIT_CLOCK,
    SETTLE,
    HOLD,
    WINDOW,
    CLOSE
  } state_t;

  typedef enum logic [1:0] {
    SEARCH,
    FOUND,
    NEXT
  } phase_t;

  // reset synchronisers
  logic [1:0] ref_reset_sync;
  logic [1:0] div_reset_sync;
  logic ref_rst_n;
  logic div_rst_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_reset_sync <= '0;
    else ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) div_reset_sync <= '0;
    else div_reset_sync <= {div_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];
  assign div_rst_n = div_reset_sync[1];

  // divided clock domain
  // clk_div is divided by 16 before it is sampled, because a clock near an
  // exact multiple of clk_ref would alias to a steady level at the sampler
  logic [3:0] activity_divider;
  logic [1:0] window_sync;
  logic window_last;
  logic [9:0] edge_count;
  logic window_open;

  always_ff @(posedge clk_div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      activity_divider <= '0;
      window_sync <= '0;
      window_last <= 1'b0;
      edge_count <= '0;
    end else begin
      activity_divider <= activity_divider + 4'd1;
      window_sync <= {window_sync[0], window_open};
      window_last <= window_sync[1];
      if (window_sync[1] && !window_last) edge_count <= 10'd1;
      else if (window_sync[1] && edge_count != 10'd1023) edge_count <= edge_count + 10'd1;
    end
  end

  // reference clock domain
  logic [1:0] start_sync;
  logic start_last;
  logic [1:0] activity_sync;
  logic activity_last;
  logic [1:0] close_sync;
  logic start_rise;
  logic activity_edge;
  logic window_back;

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      start_sync <= '0;
      start_last <= 1'b0;
      activity_sync <= '0;
      activity_last <= 1'b0;
      close_sync <= '0;
    end else begin
      start_sync <= {start_sync[0], start};
      start_last <= start_sync[1];
      activity_sync <= {activity_sync[0], activity_divider[3]};
      activity_last <= activity_sync[1];
      close_sync <= {close_sync[0], window_last};
    end
  end

  assign start_rise = start_sync[1] && !start_last;
  assign activity_edge = activity_sync[1] != activity_last;
  assign window_back = close_sync[1];

  // search
  state_t state;
  phase_t phase;
  logic [9:0] timer;
  logic [2:0] edges;
  logic [2:0] bit_index;
  logic [4:0] result;
  logic [4:0] kept;
  logic [9:0] found_count;
  logic back_seen;

  // edge_count is read across domains only once the close has come back,
  // after which it no longer moves
  logic [9:0] count;
  logic [9:0] found_distance;
  logic [9:0] count_distance;
  logic [4:0] trial_bit;

  assign count = edge_count;
  assign found_distance = found_count > TARGET_COUNT ? found_count - TARGET_COUNT
                                                     : TARGET_COUNT - found_count;
  assign count_distance = count > TARGET_COUNT ? count - TARGET_COUNT : TARGET_COUNT - count;
  assign trial_bit = 5'd1 << bit_index;
  assign kept = count > TARGET_COUNT ? result : result | trial_bit;

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state <= IDLE;
      phase <= SEARCH;
      timer <= '0;
      edges <= '0;
      bit_index <= '0;
      result <= '0;
      found_count <= '0;
      back_seen <= 1'b0;
      window_open <= 1'b0;
      code <= RESET_CODE;
      done <= 1'b0;
      error <= 1'b0;
    end else begin
      case (state)
        IDLE:
        if (start_rise) begin
          code <= RESET_CODE;
          done <= 1'b0;
          error <= 1'b0;
          timer <= '0;
          edges <= '0;
          state <= WAIT_CLOCK;
        end

        WAIT_CLOCK: begin
          timer <= timer + 10'd1;
          if (activity_edge) edges <= edges + 3'd1;
          if (activity_edge && edges == START_EDGES - 1) begin
            timer <= '0;
            state <= SETTLE;
          end else if (timer == START_TIMEOUT - 1) begin
            code <= RESET_CODE;
            error <= 1'b1;
            done <= 1'b1;
            state <= IDLE;
          end
        end

        SETTLE: begin
          timer <= timer + 10'd1;
          if (timer == SETTLE_CYCLES - 1) begin
            timer <= '0;
            phase <= SEARCH;
            bit_index <= 3'd4;
            result <= '0;
            code <= 5'b10000;
            state <= HOLD;
          end
        end

        HOLD: begin
          timer <= timer + 10'd1;
          if (timer == CODE_CYCLES - 1) begin
            timer <= '0;
            back_seen <= 1'b0;
            window_open <= 1'b1;
            state <= WINDOW;
          end
        end

        WINDOW: begin
          timer <= timer + 10'd1;
          if (window_back) back_seen <= 1'b1;
          if (timer == WINDOW_CYCLES - 1) begin
            timer <= '0;
            window_open <= 1'b0;
            state <= CLOSE;
          end
        end

        CLOSE: begin
          timer <= timer + 10'd1;
          if (window_back) back_seen <= 1'b1;
          if (back_seen && !window_back) begin
            timer <= '0;
            state <= HOLD;
            case (phase)
              SEARCH: begin
                result <= kept;
                if (bit_index != 3'd0) begin
                  bit_index <= bit_index - 3'd1;
                  code <= kept | trial_bit >> 1;
                end else if (kept == 5'd31) begin
                  code <= kept;
                  done <= 1'b1;
                  state <= IDLE;
                end else begin
                  phase <= FOUND;
                  code <= kept;
                end
              end
              FOUND: begin
                found_count <= count;
                phase <= NEXT;
                code <= result + 5'd1;
              end
              default: begin
                code <= count_distance < found_distance ? result + 5'd1 : result;
                done <= 1'b1;
                state <= IDLE;
              end
            endcase
          end else if (timer == CLOSE_TIMEOUT - 1) begin
            code <= RESET_CODE;
            error <= 1'b1;
            done <= 1'b1;
            state <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
