// ============================================================================
// selftrim.sv - on-chip successive-approximation trim search
// ============================================================================
`timescale 1ns/1ps

module selftrim #(
    parameter int N_START = 24,
    parameter int N_SET   = 8,
    parameter int N_INT   = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,
    input  logic       cal,
    input  logic [6:0] t,
    input  logic       ready,
    input  logic       cmp_q,
    output logic       strobe,
    output logic [6:0] code,
    output logic       sw_in,
    output logic       sw_short,
    output logic       sw_x1,
    output logic       sw_out,
    output logic       done,
    output logic [6:0] code_out
);

  // ---- constants -----------------------------------------------------------
  localparam logic [6:0] MID_SCALE = 7'd64;
  localparam logic [6:0] FIRST_BIT = 7'b1000000;
  localparam logic [6:0] LAST_BIT  = 7'b0000001;

  localparam int LONGEST     = (N_START > N_SET) ? ((N_START > N_INT) ? N_START : N_INT)
                                                 : ((N_SET > N_INT) ? N_SET : N_INT);
  localparam int COUNT_WIDTH = $clog2(LONGEST + 1);

  localparam logic [COUNT_WIDTH-1:0] START_LAST = COUNT_WIDTH'(N_START - 1);
  localparam logic [COUNT_WIDTH-1:0] SET_LAST   = COUNT_WIDTH'(N_SET - 1);
  localparam logic [COUNT_WIDTH-1:0] INT_LAST   = COUNT_WIDTH'(N_INT - 1);

  typedef enum logic [2:0] {
    IDLE,
    START,
    SET,
    INTEGRATE,
    STROBE
  } state_t;

  // ---- synchronisers -------------------------------------------------------
  logic [1:0] ready_sync, mode_sync, cal_sync;
  logic       cal_last;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready_sync <= '0;
      mode_sync  <= '0;
      cal_sync   <= '0;
      cal_last   <= 1'b0;
    end else begin
      ready_sync <= {ready_sync[0], ready};
      mode_sync  <= {mode_sync[0], mode};
      cal_sync   <= {cal_sync[0], cal};
      cal_last   <= cal_sync[1];
    end
  end

  logic ready_on, mode_on, cal_rise;
  assign ready_on = ready_sync[1];
  assign mode_on  = mode_sync[1];
  assign cal_rise = cal_sync[1] & ~cal_last;

  // ---- sequence ------------------------------------------------------------
  state_t                 state, state_next;
  logic [COUNT_WIDTH-1:0] remaining, remaining_next;
  logic [6:0]             trial, trial_next;
  logic [6:0]             code_reg, code_next;
  logic                   pending, pending_next;
  logic                   done_next;

  always_comb begin
    state_next     = state;
    remaining_next = remaining;
    trial_next     = trial;
    code_next      = code_reg;
    pending_next   = pending;
    done_next      = done;

    if (!mode_on) begin
      state_next   = IDLE;
      pending_next = 1'b0;
    end else if (!ready_on) begin
      state_next = IDLE;
      if (cal_rise) begin
        pending_next = 1'b1;
        done_next    = 1'b0;
      end
    end else if (cal_rise || (pending && state == IDLE)) begin
      state_next     = START;
      remaining_next = START_LAST;
      trial_next     = FIRST_BIT;
      code_next      = FIRST_BIT;
      pending_next   = 1'b1;
      done_next      = 1'b0;
    end else begin
      case (state)
        IDLE: ;

        START:
          if (remaining != '0) remaining_next = remaining - 1'b1;
          else begin
            state_next     = SET;
            remaining_next = SET_LAST;
          end

        SET:
          if (remaining != '0) remaining_next = remaining - 1'b1;
          else begin
            state_next     = INTEGRATE;
            remaining_next = INT_LAST;
          end

        INTEGRATE:
          if (remaining != '0) remaining_next = remaining - 1'b1;
          else state_next = STROBE;

        // cmp_q is read without a synchroniser: the comparator latched it on
        // strobe's rising edge, a whole clock before this edge reads it.
        STROBE: begin
          code_next = cmp_q ? code_reg : (code_reg & ~trial);
          if (trial == LAST_BIT) begin
            state_next   = IDLE;
            pending_next = 1'b0;
            done_next    = 1'b1;
          end else begin
            state_next     = SET;
            remaining_next = SET_LAST;
            trial_next     = trial >> 1;
            code_next      = code_next | (trial >> 1);
          end
        end

        default: state_next = IDLE;
      endcase
    end
  end

  // ---- registers and switch decode -----------------------------------------
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      remaining <= '0;
      trial     <= FIRST_BIT;
      code_reg  <= MID_SCALE;
      pending   <= 1'b0;
      done      <= 1'b0;
      sw_in     <= 1'b1;
      sw_short  <= 1'b0;
      sw_x1     <= 1'b0;
      sw_out    <= 1'b0;
      strobe    <= 1'b0;
    end else begin
      state     <= state_next;
      remaining <= remaining_next;
      trial     <= trial_next;
      code_reg  <= code_next;
      pending   <= pending_next;
      done      <= done_next;
      sw_in     <= (state_next == IDLE);
      sw_short  <= (state_next != IDLE);
      sw_x1     <= (state_next == START) || (state_next == SET);
      sw_out    <= (state_next == START) || (state_next == SET);
      strobe    <= (state_next == STROBE);
    end
  end

  // ---- code ----------------------------------------------------------------
  // t passes once the synchronised mode is 0 and the sequence is idle, so the
  // DAC keeps the trial code up to the last strobe of an aborted search. Reset
  // selects the register, which keeps code defined whatever t and mode are.
  logic pass_t;
  assign pass_t   = rst_n && !mode_on && (state == IDLE);
  assign code     = pass_t ? t : code_reg;
  assign code_out = code;

endmodule
