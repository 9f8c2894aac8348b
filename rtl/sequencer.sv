// Wake, channel and sleep sequencer of the foster-mux buffers, single-ended or differential.
`timescale 1ns/1ps

module sequencer_core #(
    parameter bit DIFFERENTIAL = 1'b0  // track and hold on SAMPLE, with TRACK and PH_EN
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [1:0] ch,
    input  logic       sample,
    output logic       ready,
    output logic       bias_en,
    output logic       ota_en,
    output logic [3:0] sel,
    output logic       out_en,
    output logic       track,
    output logic       equalise,
    output logic       ph_en
);

  // TIMING IN CLOCK CYCLES
  localparam logic [5:0] SETTLE_WAKE   = DIFFERENTIAL ? 6'd22 : 6'd14;
  localparam logic [5:0] SETTLE_SWITCH = DIFFERENTIAL ? 6'd6 : 6'd5;
  localparam logic [3:0] OTA_CYCLE     = 4'd6;
  localparam logic [3:0] CONNECT_CYCLE = 4'd8;
  localparam logic [3:0] SLEEP_CYCLES  = 4'd8;
  localparam logic [6:0] TRACK_CYCLES  = 7'd2;
  localparam logic [6:0] TRACK_WAKE    = 7'd10;
  localparam logic [6:0] HOLD_CYCLES   = 7'd80;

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
  logic       sample_q;          // registered SAMPLE
  logic [6:0] span;              // track or hold cycles still to run
  logic       ready_q;

  // NEXT STATE
  state_t     state_next;
  logic [3:0] phase_next;
  logic [5:0] settle_next;
  logic [3:0] rest_next;
  logic [6:0] span_next;
  logic       bias_next, ota_next, out_next, ready_next, track_next, ph_next, equalise_next;
  logic [3:0] sel_next;

  // A new code or a SAMPLE edge starts a new track and hold, and so does a hold that has
  // run out, which keeps the droop on the sampling capacitors within its budget.
  logic change, rise, fresh, expired;
  assign change  = (ch != channel);
  assign rise    = DIFFERENTIAL && sample && !sample_q;
  assign fresh   = change || rise;
  assign expired = DIFFERENTIAL && ph_en && !track && span == 7'd0;

  always_comb begin
    state_next  = state;
    phase_next  = phase;
    settle_next = settle;
    rest_next   = rest;
    span_next   = span;
    bias_next   = bias_en;
    ota_next    = ota_en;
    sel_next    = sel;
    out_next    = out_en;
    track_next  = track;
    equalise_next = 1'b0;
    ph_next     = ph_en;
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
      // The differential mode opens its sampling switches with it.
      AWAKE: begin
        if (!en_sync) begin
          state_next = STOPPING;
          out_next   = 1'b0;
          ph_next    = 1'b0;
          track_next = 1'b0;
        end else begin
          if (phase != CONNECT_CYCLE)
            phase_next = phase + 4'd1;

          if (settle != 6'd0)
            settle_next = settle - 6'd1;
          if ((fresh || expired) && settle_next < SETTLE_SWITCH)
            settle_next = SETTLE_SWITCH;

          // The channel is selected with the OTA, so the buffer never runs
          // with a floating input, and moves on the edge that registers a new
          // code. The switch drivers make the break between the two channels.
          ota_next   = (phase_next >= OTA_CYCLE);
          out_next   = DIFFERENTIAL ? ota_next : (phase_next == CONNECT_CYCLE);
          sel_next   = ota_next ? 4'b0001 << ch : 4'b0000;

          // TRACK AND HOLD
          if (DIFFERENTIAL && ota_next) begin
            ph_next = 1'b1;
            // The first track lets the OTA start and bring the ADC's capacitors to VCM, and a
            // new code or SAMPLE never cuts a track short.
            // Every track starts with one cycle of the outputs shorted together, so they
            // meet at VCM at once instead of slewing there while Cs follows the input.
            if (!ph_en) begin
              track_next    = 1'b1;
              equalise_next = 1'b1;
              span_next     = TRACK_WAKE - 7'd1;
            end else if (fresh || expired) begin
              track_next    = 1'b1;
              equalise_next = 1'b1;
              span_next     = (track && span >= TRACK_CYCLES) ? span - 7'd1 : TRACK_CYCLES - 7'd1;
            end else if (span != 7'd0) begin
              span_next = span - 7'd1;
            end else begin
              track_next = 1'b0;
              span_next  = HOLD_CYCLES - 7'd1;
            end
          end

          ready_next = out_next && !track_next && (settle_next == 6'd0);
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
        track_next = 1'b0;
        ph_next    = 1'b0;
        rest_next  = SLEEP_CYCLES - 4'd1;
      end

      default: state_next = ASLEEP;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta  <= 1'b0;
      en_sync  <= 1'b0;
      state    <= ASLEEP;
      phase    <= 4'd0;
      settle   <= 6'd0;
      // A reset can cut a wake short, so it starts the minimum sleep like EN low does.
      rest     <= SLEEP_CYCLES - 4'd1;
      channel  <= 2'd0;
      sample_q <= 1'b0;
      span     <= 7'd0;
      ready_q  <= 1'b0;
      bias_en  <= 1'b0;
      ota_en   <= 1'b0;
      sel      <= 4'b0000;
      out_en   <= 1'b0;
      track    <= 1'b0;
      equalise <= 1'b0;
      ph_en    <= 1'b0;
    end else begin
      en_meta  <= en;
      en_sync  <= en_meta;
      state    <= state_next;
      phase    <= phase_next;
      settle   <= settle_next;
      rest     <= rest_next;
      channel  <= ch;
      sample_q <= sample;
      span     <= span_next;
      ready_q  <= ready_next;
      bias_en  <= bias_next;
      ota_en   <= ota_next;
      sel      <= sel_next;
      out_en   <= out_next;
      track    <= track_next;
      equalise <= equalise_next;
      ph_en    <= ph_next;
    end
  end

  // A controller that writes ch or raises sample at one edge and samples
  // ready at the next must see it low, so ready is gated by the raw inputs as well.
  assign ready = ready_q && !fresh;

endmodule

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

  sequencer_core #(.DIFFERENTIAL(1'b0)) core (
      .clk(clk), .rst_n(rst_n), .en(en), .ch(ch), .sample(1'b0),
      .ready(ready), .bias_en(bias_en), .ota_en(ota_en), .sel(sel), .out_en(out_en),
      .track(), .equalise(), .ph_en()
  );

endmodule
