// Wake, channel and sleep sequencer of the foster-mux buffer.
`timescale 1ns/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [1:0] ch,
    output logic       ready,
    output logic       bias_en,
    output logic       ota_en,
    output logic [3:0] sel,
    output logic       out_en
);

  // TIMING IN CLOCK CYCLES
  localparam logic [5:0] SETTLE_WAKE   = 6'd14;
  localparam logic [5:0] SETTLE_SWITCH = 6'd5;
  localparam logic [3:0] OTA_CYCLE     = 4'd6;
  localparam logic [3:0] CONNECT_CYCLE = 4'd8;
  localparam logic [3:0] SLEEP_CYCLES  = 4'd8;

  typedef enum logic [1:0] {
    ASLEEP   = 2'd0,
    AWAKE    = 2'd1,
    STOPPING = 2'd2
  } state_t;

  // REGISTERS
  logic       en_meta, en_sync;  // wake request synchroniser
  state_t     state;
  logic [3:0] phase;             // cycles since wake, held at CONNECT_CYCLE
  logic [5:0] settle;            // the only counter behind ready
  logic [3:0] rest;              // minimum sleep still to run
  logic [1:0] channel;           // registered channel code
  logic       ready_q;

  // NEXT STATE
  state_t     state_next;
  logic [3:0] phase_next;
  logic [5:0] settle_next;
  logic [3:0] rest_next;
  logic       bias_next, ota_next, out_next, ready_next;
  logic [3:0] sel_next;

  logic change;
  assign change = (ch != channel);

  always_comb begin
    state_next  = state;
    phase_next  = phase;
    settle_next = settle;
    rest_next   = rest;
    bias_next   = bias_en;
    ota_next    = ota_en;
    sel_next    = sel;
    out_next    = out_en;
    ready_next  = 1'b0;

    case (state)
      ASLEEP: begin
        if (rest != 4'd0) begin
          rest_next = rest - 4'd1;
        end else if (en_sync) begin
          state_next  = AWAKE;
          bias_next   = 1'b1;
          phase_next  = 4'd0;
          settle_next = SETTLE_WAKE;
        end
      end

      // Open the output switch one cycle ahead of the rest, so that the
      // sampling capacitor is released while the buffer still drives it.
      AWAKE: begin
        if (!en_sync) begin
          state_next = STOPPING;
          out_next   = 1'b0;
        end else begin
          if (phase != CONNECT_CYCLE)
            phase_next = phase + 4'd1;

          if (settle != 6'd0)
            settle_next = settle - 6'd1;
          if (change && settle_next < SETTLE_SWITCH)
            settle_next = SETTLE_SWITCH;

          // The channel is selected with the OTA, so the buffer never runs
          // with a floating input, and moves on the edge that registers a new
          // code. The switch drivers make the break between the two channels.
          ota_next   = (phase_next >= OTA_CYCLE);
          out_next   = (phase_next == CONNECT_CYCLE);
          sel_next   = ota_next ? 4'b0001 << ch : 4'b0000;
          ready_next = out_next && (settle_next == 6'd0);
        end
      end

      // bias_en falls on this edge and rest counts down to zero over the next
      // SLEEP_CYCLES - 1 edges, so the earliest wake leaves it low for SLEEP_CYCLES.
      STOPPING: begin
        state_next = ASLEEP;
        bias_next  = 1'b0;
        ota_next   = 1'b0;
        sel_next   = 4'b0000;
        out_next   = 1'b0;
        rest_next  = SLEEP_CYCLES - 4'd1;
      end

      default: state_next = ASLEEP;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
      state   <= ASLEEP;
      phase   <= 4'd0;
      settle  <= 6'd0;
      rest    <= 4'd0;
      channel <= 2'd0;
      ready_q <= 1'b0;
      bias_en <= 1'b0;
      ota_en  <= 1'b0;
      sel     <= 4'b0000;
      out_en  <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
      state   <= state_next;
      phase   <= phase_next;
      settle  <= settle_next;
      rest    <= rest_next;
      channel <= ch;
      ready_q <= ready_next;
      bias_en <= bias_next;
      ota_en  <= ota_next;
      sel     <= sel_next;
      out_en  <= out_next;
    end
  end

  // A controller that writes ch at one edge and samples ready at the next
  // must see it low, so ready is gated by the raw code as well.
  assign ready = ready_q && !change;

endmodule
