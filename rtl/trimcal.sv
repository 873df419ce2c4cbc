`timescale 1ns/1ps

module trimcal #(
  // the tt count is 256 x 25 MHz / 38.87 MHz = 164.6 at code 100, and the midpoint of codes
  // 100 and 101 (39.91 MHz) gives 160.4. A count of 160 or more keeps the trial bit, so the
  // search ends on the highest code at or below that midpoint, the one nearest 38.87 MHz.
  parameter int unsigned TARGET = 160,
  // the rail settles to 0.4 mV (about 0.05% of the oscillator) within 1.2 us of a two-code step at
  // fast_hot, its slowest corner, so a settle of 32 cycles (1.28 us) leaves under a tenth of a count
  parameter int unsigned SETTLE = 32
) (
  input  logic refclk,
  input  logic cal,
  input  logic osc_clk,
  input  logic rail_good,
  input  logic pd,
  output logic osc_en,
  output logic [2:0] code,
  output logic cal_done
);

  localparam int unsigned WINDOW = 16;
  localparam int unsigned COUNT_WIDTH = 9;
  localparam int unsigned PERIOD_WIDTH = 6;
  localparam int unsigned SETTLE_WIDTH = $clog2(SETTLE + 1);

  typedef enum logic [1:0] {SETTLING, COUNTING, FINISHING, DONE} state_t;

  // oscillator domain, held in reset while osc_en is low. osc_en is a register of the reference
  // domain that reset_n clears, and the oscillator starts only after it rises, so the release
  // meets a stopped clock, and every search starts from a cleared divider. A reset taken from cal
  // acts the same in silicon, where the reset is a level, but an event-driven simulation in which
  // cal is low from time zero sees no negedge of cal, and the synchronous clear waits for an
  // oscillator edge while cal is low, which never comes: the divider then stays unknown.
  logic [1:0] osc_reset_sync;
  logic osc_reset_n;
  logic [3:0] divider;

  always_ff @(posedge osc_clk or negedge osc_en)
    if (!osc_en) osc_reset_sync <= '0;
    else osc_reset_sync <= {osc_reset_sync[0], 1'b1};

  assign osc_reset_n = osc_reset_sync[1];

  always_ff @(posedge osc_clk or negedge osc_reset_n)
    if (!osc_reset_n) divider <= '0;
    else divider <= divider + 1'b1;

  // reference domain reset
  logic [1:0] reset_sync;
  logic reset_n;

  always_ff @(posedge refclk or negedge cal)
    if (!cal) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // crossings into the reference domain
  logic [2:0] divided_sync;
  logic [1:0] rail_sync;
  logic [1:0] pd_sync;
  logic divided_edge, awake;

  always_ff @(posedge refclk or negedge reset_n)
    if (!reset_n) begin
      divided_sync <= '0;
      rail_sync <= '0;
      pd_sync <= '1;
    end else begin
      divided_sync <= {divided_sync[1:0], divider[3]};
      rail_sync <= {rail_sync[0], rail_good};
      pd_sync <= {pd_sync[0], pd};
    end

  assign divided_edge = divided_sync[1] & ~divided_sync[2];
  assign awake = rail_sync[1] & ~pd_sync[1];

  // count window and decision
  state_t state;
  logic [2:0] trial;
  logic [SETTLE_WIDTH-1:0] settle_count;
  logic started;
  logic [3:0] periods;
  logic [PERIOD_WIDTH-1:0] period, period_min, period_max, period_low, period_high;
  logic [COUNT_WIDTH-1:0] window_count;
  logic settled, timeout, overflow, spread, closed, keep;

  assign settled = settle_count == SETTLE_WIDTH'(SETTLE - 1);
  assign period_low = period < period_min ? period : period_min;
  assign period_high = period > period_max ? period : period_max;

  // a reference clock that stops inside a window shortens one period count, so a window whose
  // period counts spread by more than one cycle is measured again.
  assign spread = started && divided_edge && period_high - period_low > 1;
  assign timeout = !divided_edge && period == '1;
  assign overflow = started && window_count == '1;
  assign closed = started && divided_edge && periods == 4'(WINDOW - 1);
  assign keep = window_count >= COUNT_WIDTH'(TARGET);

  // search
  always_ff @(posedge refclk or negedge reset_n)
    if (!reset_n) begin
      state <= SETTLING;
      code <= 3'b100;
      trial <= 3'b100;
      osc_en <= 1'b0;
      cal_done <= 1'b0;
      settle_count <= '0;
      started <= 1'b0;
      periods <= '0;
      period <= '0;
      period_min <= '1;
      period_max <= '0;
      window_count <= '0;
    end else if (state != DONE && !awake) begin
      // power-down or a rail that is not good stops the oscillator, and the search starts again
      // from 100 with a full settle once both clear. a finished search keeps its code.
      state <= SETTLING;
      code <= 3'b100;
      trial <= 3'b100;
      osc_en <= 1'b0;
      settle_count <= '0;
    end else begin
      case (state)
        SETTLING: begin
          osc_en <= 1'b1;
          settle_count <= settle_count + 1'b1;
          if (settled) begin
            state <= COUNTING;
            started <= 1'b0;
            period <= '0;
          end
        end

        COUNTING: begin
          period <= period + 1'b1;
          window_count <= window_count + 1'b1;
          if (timeout || overflow || spread) begin
            state <= SETTLING;
            settle_count <= '0;
          end else if (closed) begin
            code <= (keep ? code : code & ~trial) | (trial >> 1);
            trial <= trial >> 1;
            settle_count <= '0;
            if (trial[0]) state <= FINISHING;
            else state <= SETTLING;
          end else if (divided_edge) begin
            period <= PERIOD_WIDTH'(1);
            if (started) begin
              periods <= periods + 1'b1;
              period_min <= period_low;
              period_max <= period_high;
            end else begin
              started <= 1'b1;
              periods <= '0;
              period_min <= '1;
              period_max <= '0;
              window_count <= COUNT_WIDTH'(1);
            end
          end
        end

        FINISHING: begin
          settle_count <= settle_count + 1'b1;
          if (settled) begin
            state <= DONE;
            osc_en <= 1'b0;
            cal_done <= 1'b1;
          end
        end

        DONE: ;
      endcase
    end

endmodule
