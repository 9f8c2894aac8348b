// Self-checking testbench of the foster-mux sequencer in the differential mode.
`timescale 1ns/1ps

module fd_seq_bench;

  localparam int PERIOD       = 50;  // 20 MHz
  localparam int WRITE_DELAY  = 2;   // controller clock-to-output after an edge
  localparam int READ_DELAY   = 5;   // outputs are read this long after an edge
  localparam int NONE         = -1000000;
  localparam int WAKE_COUNT   = 22;  // settle counts of the sequencer
  localparam int SWITCH_COUNT = 6;
  localparam int OTA_CYCLE    = 6;
  localparam int TRACK_CYCLES = 2;
  localparam int TRACK_WAKE   = 10;
  localparam int HOLD_CYCLES  = 80;
  localparam int SLEEP_CYCLES = 8;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic       sample;
  logic [1:0] ch;
  wire        ready, bias_en, ota_en, out_en, track, equalise, ph_en;
  wire  [3:0] sel;

  fd_sequencer dut (
      .clk(clk), .rst_n(rst_n), .en(en), .ch(ch), .sample(sample),
      .ready(ready), .bias_en(bias_en), .ota_en(ota_en), .sel(sel), .out_en(out_en),
      .track(track), .equalise(equalise), .ph_en(ph_en)
  );

  always #(PERIOD / 2) clk = ~clk;

  // BOOKKEEPING
  int    failures = 0;
  int    checks = 0;
  int    unknowns = 0;
  int    printed = 0;
  string case_name = "start";

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      if (printed < 40) begin
        printed++;
        $display("FAIL at %0d ns, %s: %s", $time, case_name, message);
      end
    end
  endtask

  function automatic logic [9:0] outputs_now();
    return {ready, bias_en, ota_en, sel, out_en, track, ph_en};
  endfunction

  function automatic string show(input logic [9:0] value);
    return $sformatf("ready %b bias_en %b ota_en %b sel %b out_en %b track %b ph_en %b",
                     value[9], value[8], value[7], value[6:3], value[2], value[1], value[0]);
  endfunction

  task automatic check_known(input string where);
    logic [9:0] value = outputs_now();
    if ($isunknown(value) || $isunknown(equalise))
      unknowns++;
    check(!$isunknown(value), {"unknown output ", where, ": ", show(value)});
    check(!$isunknown(equalise), {"unknown equalise ", where});
  endtask

  // REFERENCE MODEL
  // Predicts every output after each edge from the inputs alone, in terms of events:
  // the wake edge, the last registering edge of a code or SAMPLE, the last start of a
  // track, and the edge at which the sequencer saw EN low.
  typedef enum int {MODEL_ASLEEP, MODEL_AWAKE, MODEL_STOPPING} model_state_t;

  int           edge_number = 0;
  bit           monitor_armed = 0;
  model_state_t model_state = MODEL_ASLEEP;
  logic [1:0]   code_at_edge = 2'd0, code_before = 2'd0;  // ch as the sequencer registered it
  logic         sample_at_edge = 1'b0, sample_before = 1'b0;
  logic         en_late = 1'b0, en_later = 1'b0;          // en one and two edges back
  bit           registered_event;                          // new code or SAMPLE edge at this edge
  int           sleep_from = NONE;
  int           wake_edge = NONE;
  int           last_event = NONE;
  int           track_end = NONE;  // first edge after the present track
  logic [9:0]   expected = 10'd0;
  logic         expected_equalise = 1'b0;  // high in the first cycle of each track

  task automatic model_edge(input int e);
    bit         en_seen, fresh;
    int         rel;
    logic [9:0] held;

    held = expected;
    expected_equalise = 1'b0;
    code_before    = code_at_edge;
    sample_before  = sample_at_edge;
    if (!rst_n) begin
      // reset counts as a sleep, so the minimum sleep runs from the reset
      code_at_edge     = 2'd0;
      sample_at_edge   = 1'b0;
      en_late          = 1'b0;
      en_later         = 1'b0;
      model_state      = MODEL_ASLEEP;
      sleep_from       = e;
      registered_event = 0;
      expected         = 10'd0;
      return;
    end
    code_at_edge   = ch;
    sample_at_edge = sample;
    en_seen        = en_later;
    en_later       = en_late;
    en_late        = en;
    fresh          = (code_at_edge !== code_before) || (sample_at_edge && !sample_before);
    registered_event = 0;

    case (model_state)
      MODEL_ASLEEP:
        if (en_seen && e >= sleep_from + SLEEP_CYCLES) begin
          model_state = MODEL_AWAKE;
          wake_edge   = e;
          last_event  = NONE;
          track_end   = NONE;
        end
      MODEL_AWAKE:
        if (!en_seen) begin
          model_state = MODEL_STOPPING;
        end else begin
          rel = e - wake_edge;
          if (fresh) begin
            last_event       = e;
            registered_event = 1;
          end
          if (rel == OTA_CYCLE) begin
            track_end         = e + TRACK_WAKE;
            expected_equalise = 1'b1;
          end else if (rel > OTA_CYCLE && fresh) begin
            track_end         = (e + TRACK_CYCLES > track_end) ? e + TRACK_CYCLES : track_end;
            expected_equalise = 1'b1;
          end else if (rel > OTA_CYCLE && e == track_end + HOLD_CYCLES) begin
            track_end         = e + TRACK_CYCLES;
            last_event        = e;
            expected_equalise = 1'b1;
          end
        end
      MODEL_STOPPING: begin
        model_state = MODEL_ASLEEP;
        sleep_from  = e;
      end
    endcase

    case (model_state)
      MODEL_AWAKE: begin
        logic on, tracking, settled;
        rel      = e - wake_edge;
        on       = rel >= OTA_CYCLE;
        tracking = on && e < track_end;
        settled  = rel >= WAKE_COUNT && (last_event == NONE || e - last_event >= SWITCH_COUNT);
        expected = {on && !tracking && settled, 1'b1, on, on ? 4'b0001 << code_at_edge : 4'b0000,
                    on, tracking, on};
      end
      // out_en, ph_en, track and ready fall first, the rest hold for one cycle
      MODEL_STOPPING: expected = {1'b0, 1'b1, held[7:3], 3'b000};
      default: expected = 10'd0;
    endcase
  endtask

  // The ready pin is also gated by the raw inputs against the registered ones.
  function automatic logic [9:0] expected_pins();
    logic [9:0] pins = expected;
    if (ch !== code_at_edge || (sample === 1'b1 && !sample_at_edge))
      pins[9] = 1'b0;
    return pins;
  endfunction

  // PROPERTY MONITOR
  // Runs on every edge of every case, beside the reference model, and judges the
  // outputs by themselves: order, counts and limits.
  int         wake_seen = NONE;
  int         last_restart = NONE;   // last registering edge or track start seen
  int         track_limit = NONE;    // first edge after the track seen
  int         hold_length = 0;
  int         stop_seen = NONE;
  int         last_bias_fall = NONE;
  logic [9:0] previous = 10'd0;

  always @(posedge clk) begin : monitor
    logic [9:0] now;
    logic       ready_now, bias_now, ota_now, out_now, track_now, ph_now;
    logic [3:0] sel_now;
    logic       ready_was, bias_was, ota_was, out_was, track_was, ph_was;
    logic [3:0] sel_was;
    int         e;

    edge_number++;
    e = edge_number;
    model_edge(e);

    #(READ_DELAY);
    now = outputs_now();
    {ready_now, bias_now, ota_now, sel_now, out_now, track_now, ph_now} = now;
    {ready_was, bias_was, ota_was, sel_was, out_was, track_was, ph_was} = previous;

    if (!rst_n) begin
      if (bias_was === 1'b1)
        last_bias_fall = e;
      wake_seen        = NONE;
      last_restart     = NONE;
      track_limit      = NONE;
      hold_length      = 0;
      stop_seen        = NONE;
      if (monitor_armed) begin
        check_known("in reset");
        check(now === 10'd0, {"output high in reset: ", show(now)});
        check(equalise === 1'b0, "equalise high in reset");
      end
    end else if (monitor_armed) begin
      check_known("after reset");
      check(now === expected_pins(), $sformatf("edge %0d: %s, expected %s", e, show(now), show(expected_pins())));
      check(equalise === expected_equalise, $sformatf("edge %0d: equalise %b, expected %b", e, equalise, expected_equalise));

      // equalise in the first cycle of every track and never outside a track
      if (equalise)
        check(track_now, "equalise outside a track");
      if (track_now && !track_was)
        check(equalise === 1'b1, "a track starts without equalise");

      // wake
      if (bias_now && !bias_was) begin
        if (last_bias_fall != NONE)
          check(e - last_bias_fall >= SLEEP_CYCLES,
                $sformatf("bias_en low for %0d cycles only", e - last_bias_fall));
        wake_seen = e;
      end
      if (ota_now && !ota_was) begin
        check(wake_seen != NONE && e - wake_seen == OTA_CYCLE, "ota_en not at the OTA cycle");
        check(ph_now && out_now && track_now && sel_now != 4'd0, "ph_en, out_en, track or sel not up with ota_en");
      end
      check(ph_now == out_now, "ph_en and out_en differ");
      if (ph_now)
        check(ota_now && bias_now, "ph_en without the OTA");

      // channels
      check($countones(sel_now) <= 1, $sformatf("two sel high: %b", sel_now));
      check(ota_now == (sel_now != 4'd0), $sformatf("ota_en %b with sel %b", ota_now, sel_now));
      if (sel_now != 4'd0)
        check(sel_now == 4'b0001 << code_at_edge, $sformatf("sel %b for code %0d", sel_now, code_at_edge));

      // track and hold
      if (bias_now && registered_event)
        last_restart = e;
      // the first track of a wake runs TRACK_WAKE cycles, and a new code or SAMPLE makes
      // the track last at least TRACK_CYCLES from its registering edge
      if (track_now && !track_was)
        track_limit = e + (ph_was ? TRACK_CYCLES : TRACK_WAKE);
      else if (track_now && registered_event && e + TRACK_CYCLES > track_limit)
        track_limit = e + TRACK_CYCLES;
      if (track_now && !track_was) begin
        last_restart = e;
        if (ph_was)
          check(registered_event || hold_length == HOLD_CYCLES,
                $sformatf("track restarted after a hold of %0d cycles with no new code or SAMPLE", hold_length));
      end
      if (ph_now && ph_was && registered_event)
        check(track_now, "no track on a new code or SAMPLE edge");
      if (track_now)
        check(e < track_limit, "track longer than its count");
      if (track_was && !track_now && ph_now)
        check(e == track_limit, "track shorter than its count");
      hold_length = (ph_now && !track_now) ? hold_length + 1 : 0;
      check(hold_length <= HOLD_CYCLES, $sformatf("hold of %0d cycles", hold_length));

      // ready
      if (ready_now) begin
        check(wake_seen != NONE && e - wake_seen >= WAKE_COUNT, "ready before the wake count ran out");
        check(last_restart == NONE || e - last_restart >= SWITCH_COUNT, "ready too soon after a new track");
        check(!track_now, "ready in track");
        check(bias_now && ota_now && out_now && ph_now, "ready while not fully awake");
        check(sel_now == 4'b0001 << ch, "ready while sel differs from the code");
      end
      if (ch !== code_at_edge || (sample === 1'b1 && !sample_at_edge))
        check(!ready_now, "ready high after a ch write or a SAMPLE edge");

      // sleep order
      if (ph_was && !ph_now) begin
        check(!ready_now && !track_now, "ready or track still high as ph_en falls");
        check(bias_now && ota_now && sel_now == sel_was, "sel, ota_en or bias_en fell with ph_en");
        stop_seen = e;
      end
      if (e == stop_seen + 1)
        check(!bias_now && !ota_now && sel_now == 4'd0, "sel, ota_en or bias_en still high a cycle after ph_en");
      if ((ota_was && !ota_now) || (bias_was && !bias_now)) begin
        check(!ph_was && !out_was && !ready_was, "ota_en or bias_en fell while ph_en, out_en or ready was high");
        check(!bias_now && !ota_now && sel_now == 4'd0, "sleep left an output high");
      end
      if (bias_was && !bias_now)
        last_bias_fall = e;
    end
    previous = now;
  end

  // STIMULUS
  task automatic start_case(input string name, input logic [1:0] code);
    case_name = name;
    @(posedge clk);
    #(WRITE_DELAY);
    rst_n  = 1'b0;
    en     = 1'b0;
    sample = 1'b0;
    ch     = code;
    repeat (2) @(posedge clk);
    #(WRITE_DELAY);
    rst_n = 1'b1;
  endtask

  // The reset starts the minimum sleep, which is over once en written after the
  // fifth edge from here reaches the sequencer.
  task automatic start_awake_case(input string name, input logic [1:0] code);
    start_case(name, code);
    repeat (5) @(posedge clk);
    #(WRITE_DELAY);
    en = 1'b1;
  endtask

  // Edges are counted from the one after which en is written high, so the sequencer
  // wakes at edge 3. Each write lands WRITE_DELAY after the edge it names: ch moves
  // to second after edge change, sample rises after edge pulse and falls width edges
  // later (never when width is NONE), en falls after drop and rises after lift.
  task automatic run_case(input string name, input logic [1:0] first, input logic [1:0] second,
                          input int change, input int pulse, input int width,
                          input int drop, input int lift, input int length);
    start_case(name, first);
    for (int rel = -4; rel <= length; rel++) begin
      @(posedge clk);
      #(WRITE_DELAY);
      if (rel == 0) en = 1'b1;
      if (rel == change) ch = second;
      if (rel == pulse) sample = 1'b1;
      if (width != NONE && rel == pulse + width) sample = 1'b0;
      if (rel == drop) en = 1'b0;
      if (rel == lift) en = 1'b1;
    end
  endtask

  // Edges at which the outputs are read, for the explicit checks of a few cases.
  task automatic expect_at(input int rel, input int written, input logic [9:0] want, input logic [9:0] mask);
    check((outputs_now() & mask) === (want & mask),
          $sformatf("edge %0d after the en write: %s, expected %s under mask %b",
                    rel - written, show(outputs_now()), show(want), mask));
  endtask

  localparam logic [9:0] READY_BIT = 10'b1000000000;
  localparam logic [9:0] TRACK_BIT = 10'b0000000010;

  // A wake with no new code or SAMPLE for long enough to see the hold limit three times.
  // The first track starts at wake + 6 and lasts TRACK_WAKE, each hold lasts exactly
  // HOLD_CYCLES, and ready drops with every new track and returns SWITCH_COUNT edges after it.
  task automatic hold_limit_case();
    int written, start, first_hold;
    start_awake_case("hold limit", 2'd1);
    written = edge_number;
    start = written + 3 + OTA_CYCLE;
    first_hold = start + TRACK_WAKE;
    for (int rel = 1; rel <= 3 + OTA_CYCLE + TRACK_WAKE + 3 * HOLD_CYCLES + 2 * TRACK_CYCLES + 10; rel++) begin
      int since;
      @(posedge clk);
      #(READ_DELAY);
      if (edge_number >= first_hold + HOLD_CYCLES) begin
        since = (edge_number - first_hold - HOLD_CYCLES) % (TRACK_CYCLES + HOLD_CYCLES);
        expect_at(edge_number, written, since < TRACK_CYCLES ? TRACK_BIT : 10'd0, TRACK_BIT);
        expect_at(edge_number, written, since >= SWITCH_COUNT ? READY_BIT : 10'd0, READY_BIT);
      end else if (edge_number >= start) begin
        expect_at(edge_number, written, edge_number < first_hold ? TRACK_BIT : 10'd0, TRACK_BIT);
        expect_at(edge_number, written, edge_number >= written + 3 + WAKE_COUNT ? READY_BIT : 10'd0, READY_BIT);
      end
    end
  endtask

  // A SAMPLE edge in the middle of a hold: ready falls at the registering edge and
  // returns at the switch count, with track for its two cycles.
  task automatic sample_in_hold_case();
    int written, registered;
    start_awake_case("SAMPLE in a hold, explicit", 2'd2);
    written = edge_number;
    registered = written + 3 + 40;
    for (int rel = 1; rel <= 60; rel++) begin
      @(posedge clk);
      #(WRITE_DELAY);
      if (edge_number == registered - 1)
        sample = 1'b1;
      #(READ_DELAY - WRITE_DELAY);
      if (edge_number >= registered - 2 && edge_number <= registered + 8) begin
        expect_at(edge_number, written,
                  {edge_number < registered - 1 || edge_number >= registered + SWITCH_COUNT, 9'd0}, READY_BIT);
        expect_at(edge_number, written,
                  (edge_number >= registered && edge_number < registered + TRACK_CYCLES) ? TRACK_BIT : 10'd0,
                  TRACK_BIT);
      end
    end
    sample = 1'b0;
  endtask

  task automatic reset_cases();
    // reset with unknown inputs
    case_name = "reset with unknown inputs";
    rst_n  = 1'b0;
    en     = 1'bx;
    sample = 1'bx;
    ch     = 2'bx;
    #1;
    monitor_armed = 1;
    check_known("at reset");
    repeat (3) @(posedge clk);
    #(WRITE_DELAY);
    en     = 1'b0;
    sample = 1'b0;
    ch     = 2'd0;
    @(posedge clk);
    #(WRITE_DELAY);
    rst_n = 1'b1;
    repeat (6) @(posedge clk);

    // reset while awake, in hold and ready
    start_awake_case("reset while ready", 2'd3);
    repeat (40) @(posedge clk);
    #(READ_DELAY);
    check(ready === 1'b1 && sel === 4'b1000 && track === 1'b0, "not ready in hold before the reset");
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    check_known("just after an asynchronous reset");
    check(outputs_now() === 10'd0, {"outputs not cleared by reset: ", show(outputs_now())});
    repeat (2) @(posedge clk);
    #(WRITE_DELAY);
    rst_n = 1'b1;
    repeat (45) @(posedge clk);
    #(READ_DELAY);
    check(ready === 1'b1, "no wake after a reset with en held high");

    // reset while tracking, with SAMPLE high through it
    start_awake_case("reset in track", 2'd1);
    repeat (3 + OTA_CYCLE) @(posedge clk);
    #(WRITE_DELAY);
    sample = 1'b1;
    #(PERIOD / 4);
    check(track === 1'b1, "not tracking before the reset");
    rst_n = 1'b0;
    #1;
    check(outputs_now() === 10'd0, {"outputs not cleared by reset in track: ", show(outputs_now())});
    repeat (2) @(posedge clk);
    #(WRITE_DELAY);
    rst_n = 1'b1;
    repeat (45) @(posedge clk);
    #(READ_DELAY);
    check(ready === 1'b1, "no wake after a reset in track");
    sample = 1'b0;
  endtask

  // Reset at cycle k of an awake period with en held high, then the wake that follows.
  task automatic reset_during_wake(input int k);
    int rise_edge, reset_edge;

    start_case($sformatf("reset at cycle %0d of the wake", k), 2'(k));
    @(posedge clk);
    #(WRITE_DELAY);
    en = 1'b1;
    // the synchronised en wakes the sequencer at the third edge after the write
    repeat (3 + k) @(posedge clk);
    #(PERIOD / 4);
    rst_n = 1'b0;
    reset_edge = edge_number + 1;
    repeat (2) @(posedge clk);
    #(WRITE_DELAY);
    rst_n = 1'b1;
    rise_edge = NONE;
    for (int n = 0; n < 40; n++) begin
      @(posedge clk);
      #(READ_DELAY);
      if (bias_en === 1'b1 && rise_edge == NONE)
        rise_edge = edge_number;
    end
    check(rise_edge != NONE, "no wake after a reset with en held high");
    if (rise_edge != NONE)
      check(rise_edge - reset_edge >= SLEEP_CYCLES,
            $sformatf("bias_en low for %0d cycles from the reset", rise_edge - reset_edge));
    check(ready === 1'b1, "not ready after the wake that follows a reset");
  endtask

  // en rises at one of eight phases of the clock period once the minimum sleep is over.
  // The wake follows at the third edge after the write, track at the OTA cycle and ready
  // at the wake count.
  task automatic phase_case(input int phase);
    int write_edge;

    start_case($sformatf("en at phase %0d of 8", phase), 2'(phase));
    repeat (SLEEP_CYCLES) @(posedge clk);
    #(1 + phase * PERIOD / 8);
    en = 1'b1;
    write_edge = edge_number;
    for (int rel = 1; rel <= 3 + WAKE_COUNT + 3; rel++) begin
      @(posedge clk);
      #(READ_DELAY);
      check(bias_en === (rel >= 3), $sformatf("bias_en %b at edge %0d after en at phase %0d", bias_en, rel, phase));
      check(track === (rel >= 3 + OTA_CYCLE && rel < 3 + OTA_CYCLE + TRACK_WAKE),
            $sformatf("track %b at edge %0d after en at phase %0d", track, rel, phase));
      check(ready === (rel >= 3 + WAKE_COUNT), $sformatf("ready %b at edge %0d after en at phase %0d", ready, rel, phase));
    end
    check(edge_number - write_edge == 3 + WAKE_COUNT + 3, "edge count lost");
  endtask

  initial begin
    rst_n  = 1'b0;
    en     = 1'b0;
    sample = 1'b0;
    ch     = 2'd0;

    reset_cases();

    if (!$test$plusargs("reset_only")) begin
      // A ch write, then a SAMPLE, registered at every cycle from 3 before the wake to past
      // the end of the first hold. The write lands after edge 2 + cycle, so the sequencer
      // registers it at wake + cycle.
      for (int cycle = -3; cycle <= OTA_CYCLE + TRACK_WAKE + HOLD_CYCLES + 8; cycle++)
        run_case($sformatf("ch write at cycle %0d", cycle), 2'(cycle + 7), 2'(cycle + 7 + 1 + (cycle + 3) % 3),
                 2 + cycle, NONE, NONE, NONE, NONE, 3 + cycle + 30);
      for (int cycle = -3; cycle <= OTA_CYCLE + TRACK_WAKE + HOLD_CYCLES + 8; cycle++)
        run_case($sformatf("SAMPLE at cycle %0d", cycle), 2'(cycle), 2'(cycle),
                 NONE, 2 + cycle, (cycle % 2 == 0) ? 1 : NONE, NONE, NONE, 3 + cycle + 30);

      // two events close together
      run_case("ch write and SAMPLE on one edge", 2'd0, 2'd3, 30, 30, 3, NONE, NONE, 60);
      run_case("SAMPLE in the track of a ch write", 2'd1, 2'd2, 30, 31, 1, NONE, NONE, 60);
      run_case("ch write in the track of a SAMPLE", 2'd2, 2'd0, 31, 30, NONE, NONE, NONE, 60);
      run_case("SAMPLE held high through a wake", 2'd3, 2'd3, NONE, -2, NONE, NONE, NONE, 60);
      // SAMPLE toggling every cycle restarts the track at every other edge, so ready never rises
      start_case("SAMPLE toggling", 2'd1);
      for (int rel = -4; rel <= 80; rel++) begin
        @(posedge clk);
        #(WRITE_DELAY);
        if (rel == 0) en = 1'b1;
        if (rel >= 20 && rel < 60) sample = !sample;
      end
      sample = 1'b0;

      // sleeps
      run_case("sleep in hold, wake request during the minimum sleep", 2'd2, 2'd2, NONE, NONE, NONE, 40, 42, 90);
      run_case("one-cycle sleep", 2'd1, 2'd1, NONE, NONE, NONE, 40, 41, 90);
      run_case("sleep before the OTA cycle", 2'd0, 2'd0, NONE, NONE, NONE, 2 + OTA_CYCLE - 1, 10, 70);
      run_case("sleep at the OTA cycle", 2'd3, 2'd3, NONE, NONE, NONE, 2 + OTA_CYCLE, 10, 70);
      run_case("sleep in the first track", 2'd3, 2'd3, NONE, NONE, NONE, 2 + OTA_CYCLE + 1, 12, 70);
      run_case("sleep in the track of a SAMPLE", 2'd1, 2'd1, NONE, 30, 1, 31, NONE, 60);
      run_case("sleep in the cycle after a ch write", 2'd0, 2'd1, 38, NONE, NONE, 40, NONE, 60);
      run_case("sleep at the hold limit", 2'd2, 2'd2, NONE, NONE, NONE,
               2 + OTA_CYCLE + TRACK_WAKE + HOLD_CYCLES, NONE, 110);
      run_case("one-cycle en", 2'd2, 2'd2, NONE, NONE, NONE, 1, NONE, 30);

      // explicit counts
      hold_limit_case();
      sample_in_hold_case();

      // reset at every cycle of the wake, ready included, and in the hold
      for (int k = 0; k <= WAKE_COUNT + 2; k++)
        reset_during_wake(k);
      reset_during_wake(40);
      reset_during_wake(OTA_CYCLE + TRACK_WAKE + HOLD_CYCLES);

      // en at eight phases of the clock
      for (int phase = 0; phase < 8; phase++)
        phase_case(phase);
    end

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknowns);
    $finish;
  end

endmodule
