// Successive-approximation search of the output trim code.
`timescale 1ns / 1ps

module trim_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       slow_trim,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       busy,
    output logic       cmp_clk,
    output logic       done
);

  // 20 cycles from rst_n before the first trial: the loop's error after the start-up
  // ramp decays with about 4 us at slow_cold, so the first strobe, 28 cycles (14 us
  // at 2 MHz) after rst_n, reads the fixed tap within 0.1% of its settled level.
  localparam logic [9:0] START_LAST = 10'd19;
  localparam logic [9:0] SETTLE_LAST = 10'd7;
  localparam logic [9:0] SLOW_SETTLE_LAST = 10'd1023;

  typedef enum logic [2:0] {
    START,
    SETTLE,
    STROBE,
    HOLD,
    PARKED
  } state_t;

  state_t     state;
  logic [9:0] count;
  logic [2:0] trial;
  logic       strobe_enable;
  logic [9:0] settle_last;

  assign settle_last = slow_trim ? SLOW_SETTLE_LAST : SETTLE_LAST;

  // SEARCH SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= START;
      count <= '0;
      trial <= 3'd4;
      code  <= 5'b10000;
      busy  <= 1'b1;
      done  <= 1'b0;
    end else begin
      case (state)
        START: begin
          if (count >= START_LAST) begin
            count <= '0;
            state <= SETTLE;
          end else begin
            count <= count + 10'd1;
          end
        end

        SETTLE: begin
          if (count >= settle_last) begin
            count <= '0;
            state <= STROBE;
          end else begin
            count <= count + 10'd1;
          end
        end

        // cmp holds the decision of the strobe that opened this cycle
        STROBE: begin
          if (!cmp) code[trial] <= 1'b0;
          if (trial == 3'd0) begin
            state <= HOLD;
          end else begin
            code[trial-3'd1] <= 1'b1;
            trial <= trial - 3'd1;
            state <= SETTLE;
          end
        end

        // The final code gets one more cycle with busy high, so the shifter latches
        // have taken it before load falls.
        HOLD: begin
          busy  <= 1'b0;
          done  <= 1'b1;
          state <= PARKED;
        end

        default: state <= PARKED;
      endcase
    end
  end

  // STROBE GATE
  // The enable changes on the falling edge, so cmp_clk is exactly the high
  // phase of the first cycle in STROBE and cannot glitch.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) strobe_enable <= 1'b0;
    else strobe_enable <= (state == SETTLE) && (count >= settle_last);
  end

  assign cmp_clk = strobe_enable & clk;

endmodule
