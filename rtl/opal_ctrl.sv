`timescale 1ns / 1ps

// Start-up sequencer and pump clock of opal-pump.
// EN is synchronised with an asynchronous clear, then the sequencer walks OFF, BIAS,
// PRECHARGE, RAMP and RUN on the 2 MHz CLK while the pump clock runs at CLK/2.
// PRECHARGE is skipped when VOUT is still above the PRE_OK level, and READY waits for
// both a settle time in RUN and a minimum count from enable so the reference has settled.
// LED_ON reaches the sink only while READY is high, without a clock of latency.

module opal_ctrl (
  input  logic clk,
  input  logic en,
  input  logic pre_ok,
  input  logic pg,
  input  logic led_on,
  output logic bias_en,
  output logic pump_en,
  output logic pre,
  output logic clkp,
  output logic soft_start,
  output logic led_en,
  output logic ready
);

  // PRE_OK is read 11 us after enable, after the bandgap has settled (9 us at the slow corners)
  localparam int BIAS_CYCLES   = 24;
  localparam int READY_CYCLES  = 64;
  localparam int SETTLE_CYCLES = 20;

  typedef enum logic [2:0] {
    OFF       = 3'd0,
    BIAS      = 3'd1,
    PRECHARGE = 3'd2,
    RAMP      = 3'd3,
    RUN       = 3'd4
  } state_t;

  state_t state;
  logic [1:0] en_sync;
  logic [1:0] pre_ok_sync;
  logic [1:0] pg_sync;
  logic [6:0] since_enable;
  logic [4:0] settle;
  logic enabled;

  // enable synchroniser, cleared at once by EN low
  always_ff @(posedge clk or negedge en) begin
    if (!en) en_sync <= 2'b00;
    else     en_sync <= {en_sync[0], 1'b1};
  end
  assign enabled = en_sync[1];

  // comparator synchronisers
  always_ff @(posedge clk or negedge enabled) begin
    if (!enabled) begin
      pre_ok_sync <= 2'b00;
      pg_sync     <= 2'b00;
    end else begin
      pre_ok_sync <= {pre_ok_sync[0], pre_ok};
      pg_sync     <= {pg_sync[0], pg};
    end
  end

  // sequencer
  always_ff @(posedge clk or negedge enabled) begin
    if (!enabled) begin
      state        <= OFF;
      since_enable <= '0;
      settle       <= '0;
    end else begin
      if (since_enable != '1) since_enable <= since_enable + 1'b1;

      case (state)
        OFF: state <= BIAS;

        BIAS:
          if (since_enable >= BIAS_CYCLES - 1) begin
            if (pre_ok_sync[1]) state <= RAMP;
            else                state <= PRECHARGE;
          end

        PRECHARGE:
          if (pre_ok_sync[1]) state <= RAMP;

        RAMP:
          if (pg_sync[1]) state <= RUN;

        RUN:
          if (settle != SETTLE_CYCLES[4:0]) settle <= settle + 1'b1;

        default: state <= OFF;
      endcase
    end
  end

  // pump clock, CLK/2, running in RAMP and RUN
  always_ff @(posedge clk or negedge enabled) begin
    if (!enabled)                           clkp <= 1'b0;
    else if (state == RAMP || state == RUN) clkp <= ~clkp;
    else                                    clkp <= 1'b0;
  end

  // registered outputs
  always_ff @(posedge clk or negedge enabled) begin
    if (!enabled) begin
      bias_en <= 1'b0;
      pump_en <= 1'b0;
      pre     <= 1'b0;
      soft_start <= 1'b0;
      ready   <= 1'b0;
    end else begin
      bias_en <= state != OFF;
      pump_en <= state == PRECHARGE || state == RAMP || state == RUN;
      pre     <= state == PRECHARGE && !pre_ok_sync[1];
      soft_start <= state == RAMP;
      ready   <= state == RUN && settle == SETTLE_CYCLES[4:0] && since_enable >= READY_CYCLES;
    end
  end

  assign led_en = led_on & ready;

endmodule
