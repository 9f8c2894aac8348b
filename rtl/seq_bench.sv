// Self-checking testbench of the foster-mux sequencer.
`timescale 1ns/1ps

module seq_bench;

  localparam int PERIOD      = 50;  // 20 MHz
  localparam int WRITE_DELAY = 2;   // controller clock-to-output after an edge
  localparam int SAMPLE      = 5;   // outputs are read this long after an edge
  localparam int NONE        = -1000000;
  localparam int WAKE_COUNT   = 14;  // settle counts of the sequencer
  localparam int SWITCH_COUNT = 5;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic [1:0] ch;
  wire        ready, bias_en, ota_en, out_en;
  wire  [3:0] sel;

  sequencer dut (
      .clk(clk), .rst_n(rst_n), .en(en), .ch(ch),
      .ready(ready), .bias_en(bias_en), .ota_en(ota_en), .sel(sel), .out_en(out_en)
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

  function automatic logic [7:0] outputs_now();
    return {ready, bias_en, ota_en, sel, out_en};
  endfunction

  function automatic string show(input logic [7:0] value);
    return $sformatf("ready %b bias_en %b ota_en %b sel %b out_en %b",
                     value[7], value[6], value[5], value[4:1], value[0]);
  endfunction

  task automatic check_known(input string where);
    logic [7:0] value = outputs_now();
    if ($isunknown(value))
      unknowns++;
    check(!$isunknown(value), {"unknown output ", where, ": ", show(value)});
  endtask

  // PROPERTY MONITOR
  // Runs on every edge of every case. Cycle numbers count edges; the state
  // after edge e is read SAMPLE ns later.
  int         edge_number = 0;
  logic [1:0] code_at_edge, code_before;  // ch as the sequencer registered it
  bit         monitor_armed = 0;

  always @(posedge clk) begin
    edge_number++;
    code_before  = code_at_edge;
    code_at_edge = ch;
  end

  int         wake_edge = NONE;
  int         ready_allowed = NONE;
  int         last_sel_drop = NONE;
  int         last_bias_fall = NONE;
  int         stop_edge = NONE;
  logic [7:0] previous;

  always @(posedge clk) begin : monitor
    logic [7:0] now;
    logic       ready_now, bias_now, ota_now, out_now;
    logic [3:0] sel_now;
    logic       ready_was, bias_was, ota_was, out_was;
    logic [3:0] sel_was;
    int         e;

    #(SAMPLE);
    e = edge_number;
    now = outputs_now();
    {ready_now, bias_now, ota_now, sel_now, out_now} = now;
    {ready_was, bias_was, ota_was, sel_was, out_was} = previous;

    if (!rst_n) begin
      // reset counts as a sleep, so the minimum sleep runs from the reset
      if (bias_was === 1'b1)
        last_bias_fall = e;
      wake_edge      = NONE;
      ready_allowed  = NONE;
      last_sel_drop  = NONE;
      stop_edge      = NONE;
      code_at_edge   = 2'd0;
      if (monitor_armed) begin
        check_known("in reset");
        check(now === 8'd0, {"output high in reset: ", show(now)});
      end
    end else if (monitor_armed) begin
      check_known("after reset");

      // wake and settle counter
      if (bias_now && !bias_was) begin
        if (last_bias_fall != NONE)
          check(e - last_bias_fall >= 8, $sformatf("bias_en low for %0d cycles only", e - last_bias_fall));
        wake_edge     = e;
        ready_allowed = e + WAKE_COUNT;
      end
      if (bias_now && bias_was && code_at_edge !== code_before && e + SWITCH_COUNT > ready_allowed)
        ready_allowed = e + SWITCH_COUNT;

      // order after wake
      if (ota_now)
        check(wake_edge != NONE && e - wake_edge >= 6, "ota_en before cycle 6");
      if (sel_now != 4'd0)
        check(wake_edge != NONE && e - wake_edge >= 6, "sel before cycle 6");
      if (out_now)
        check(wake_edge != NONE && e - wake_edge >= 8, "out_en before cycle 8");
      check($countones(sel_now) <= 1, $sformatf("two sel high: %b", sel_now));
      check(ota_now == (sel_now != 4'd0), $sformatf("ota_en %b with sel %b", ota_now, sel_now));
      if (sel_now != 4'd0)
        check(sel_now == 4'b0001 << code_at_edge, $sformatf("sel %b for code %0d", sel_now, code_at_edge));

      // ready
      if (sel_was != 4'd0 && sel_now != sel_was)
        last_sel_drop = e;
      if (ready_now) begin
        check(ready_allowed != NONE && e >= ready_allowed, "ready before the settle count ran out");
        check(e - last_sel_drop >= SWITCH_COUNT, "ready too soon after a sel change");
        check(sel_now == 4'b0001 << ch, "ready while sel differs from the code");
        check(bias_now && ota_now && out_now, "ready while not fully awake");
      end
      if (ch !== code_at_edge)
        check(!ready_now, "ready high after a ch write");

      // sleep order
      if (out_was && !out_now) begin
        check(!ready_now, "ready still high as out_en falls");
        check(bias_now && ota_now && sel_now == sel_was, "sel, ota_en or bias_en fell with out_en");
        stop_edge = e;
      end
      if (e == stop_edge + 1)
        check(!bias_now && !ota_now && sel_now == 4'd0, "sel, ota_en or bias_en still high a cycle after out_en");
      if ((ota_was && !ota_now) || (bias_was && !bias_now)) begin
        check(!out_was && !ready_was, "ota_en or bias_en fell while out_en or ready was high");
        check(!bias_now && !ota_now && sel_now == 4'd0, "sleep left an output high");
      end
      if (sel_was != 4'd0 && sel_now == 4'd0 && code_at_edge === code_before)
        check(!out_was, "sel fell with no new code while out_en was high");
      if (bias_was && !bias_now)
        last_bias_fall = e;
    end
    previous = now;
  end

  // EXPECTED OUTPUTS
  // One awake period, rel edges after wake, starting on code first and
  // switching to code second at edge change (never when change is NONE).
  function automatic logic [7:0] awake(input int rel, input logic [1:0] first,
                                       input logic [1:0] second, input int change);
    logic       ready_exp, ota_exp, out_exp;
    logic [3:0] sel_exp;
    int         settled;

    ota_exp = rel >= 6;
    out_exp = rel >= 8;

    // sel moves on the edge that registers the new code, with no empty cycle
    if (rel < 6)
      sel_exp = 4'd0;
    else if (change == NONE || rel < change)
      sel_exp = 4'b0001 << first;
    else
      sel_exp = 4'b0001 << second;

    if (change == NONE || change <= 0) begin
      ready_exp = rel >= WAKE_COUNT;
    end else begin
      settled   = (change + SWITCH_COUNT > WAKE_COUNT) ? change + SWITCH_COUNT : WAKE_COUNT;
      ready_exp = (rel >= WAKE_COUNT && rel < change - 1) || rel >= settled;
    end

    return {ready_exp, 1'b1, ota_exp, sel_exp, out_exp};
  endfunction

  // A whole case: wake at edge wake, optional change, sleep seen at edge stop,
  // and a second wake at edge again that stays on code second.
  function automatic logic [7:0] expected(input int e, input int wake, input logic [1:0] first,
                                          input logic [1:0] second, input int change,
                                          input int stop, input int again);
    logic [7:0] held;

    if (e < wake)
      return 8'd0;
    if (again != NONE && e >= again)
      return awake(e - again, second, second, NONE);
    if (stop != NONE && e > stop)
      return 8'd0;
    if (stop != NONE && e == stop) begin
      held = awake(stop - 1 - wake, first, second, change);
      return {1'b0, 1'b1, held[5:1], 1'b0};
    end
    return awake(e - wake, first, second, change);
  endfunction

  // STIMULUS
  task automatic start_case(input string name, input logic [1:0] code);
    case_name = name;
    @(posedge clk);
    #(WRITE_DELAY);
    rst_n = 1'b0;
    en    = 1'b0;
    ch    = code;
    repeat (2) @(posedge clk);
    #(WRITE_DELAY);
    rst_n = 1'b1;
  endtask

  // Edges are counted from the one after which en is written high, so the
  // sequencer sees the synchronised en at edge 3 and every expected output
  // follows from the stimulus alone. drop and lift are the edges after which
  // en is written low and high again.
  task automatic run_case(input string name, input logic [1:0] first, input logic [1:0] second,
                          input int change, input int drop, input int lift, input int length);
    int         wake, stop, again;
    logic [7:0] want;

    start_case(name, first);
    wake  = 3;
    stop  = (drop == NONE) ? NONE : drop + 3;
    again = NONE;
    if (lift != NONE)
      again = (lift + 3 > stop + 9) ? lift + 3 : stop + 9;

    for (int rel = -4; rel <= length; rel++) begin
      @(posedge clk);
      #(WRITE_DELAY);
      if (rel == 0) en = 1'b1;
      if (rel == wake + change - 1) ch = second;
      if (rel == drop) en = 1'b0;
      if (rel == lift) en = 1'b1;
      #(SAMPLE - WRITE_DELAY);
      want = expected(rel, wake, first, second, change, stop, again);
      check(outputs_now() === want, $sformatf("edge %0d after the en write: %s, expected %s",
                                              rel, show(outputs_now()), show(want)));
    end
  endtask

  task automatic reset_cases();
    // reset with unknown inputs
    case_name = "reset with unknown inputs";
    rst_n = 1'b0;
    en    = 1'bx;
    ch    = 2'bx;
    #1;
    monitor_armed = 1;
    check_known("at reset");
    repeat (3) @(posedge clk);
    #(WRITE_DELAY);
    en = 1'b0;
    ch = 2'd0;
    @(posedge clk);
    #(WRITE_DELAY);
    rst_n = 1'b1;
    repeat (6) @(posedge clk);

    // reset while awake and ready
    start_case("reset while ready", 2'd3);
    @(posedge clk);
    #(WRITE_DELAY);
    en = 1'b1;
    repeat (40) @(posedge clk);
    #(SAMPLE);
    check(ready === 1'b1 && sel === 4'b1000, "not ready before the reset");
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    check_known("just after an asynchronous reset");
    check(outputs_now() === 8'd0, {"outputs not cleared by reset: ", show(outputs_now())});
    repeat (2) @(posedge clk);
    #(WRITE_DELAY);
    rst_n = 1'b1;
    repeat (45) @(posedge clk);
    #(SAMPLE);
    check(ready === 1'b1, "no wake after a reset with en held high");
  endtask

  // Reset at cycle k of a wake with en held high, then the wake that follows.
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
      #(SAMPLE);
      if (bias_en === 1'b1 && rise_edge == NONE)
        rise_edge = edge_number;
    end
    check(rise_edge != NONE, "no wake after a reset with en held high");
    if (rise_edge != NONE)
      check(rise_edge - reset_edge >= 8, $sformatf("bias_en low for %0d cycles from the reset", rise_edge - reset_edge));
    check(ready === 1'b1, "not ready after the wake that follows a reset");
  endtask

  // en rises at one of eight phases of the clock period once the minimum sleep is
  // over; the wake follows at the third edge after the write and ready at the wake
  // count after it.
  task automatic phase_case(input int phase);
    int write_edge;
    logic [7:0] want;

    start_case($sformatf("en at phase %0d of 8", phase), 2'(phase));
    // past the minimum sleep that the reset started
    repeat (8) @(posedge clk);
    #(1 + phase * PERIOD / 8);
    en = 1'b1;
    write_edge = edge_number;
    for (int rel = 1; rel <= 3 + WAKE_COUNT + 3; rel++) begin
      @(posedge clk);
      #(SAMPLE);
      want = (rel < 3) ? 8'd0 : awake(rel - 3, 2'(phase), 2'(phase), NONE);
      check(outputs_now() === want, $sformatf("edge %0d after en at phase %0d: %s, expected %s",
                                              rel, phase, show(outputs_now()), show(want)));
    end
    check(edge_number - write_edge == 3 + WAKE_COUNT + 3, "edge count lost");
  endtask

  initial begin
    rst_n = 1'b0;
    en    = 1'b0;
    ch    = 2'd0;

    reset_cases();

    if (!$test$plusargs("reset_only")) begin
      // channel change at every cycle from 3 before to 40 after wake
      for (int change = -3; change <= 40; change++)
        run_case($sformatf("change at cycle %0d", change), 2'(change + 7), 2'(change + 7 + 1 + (change + 3) % 3),
                 change, NONE, NONE, 3 + 50);

      // sleep after ready, wake request during the minimum sleep
      run_case("sleep after ready", 2'd2, 2'd2, NONE, 40, 42, 90);
      // en low for one cycle
      run_case("one-cycle sleep", 2'd1, 2'd1, NONE, 40, 41, 90);
      // sleep during wake, before the OTA is on and at the connect edge
      run_case("sleep before OTA on", 2'd0, 2'd0, NONE, 5, 7, 70);
      run_case("sleep at connect", 2'd3, 2'd3, NONE, 8, 9, 70);
      // sleep in the cycle after a channel change
      run_case("sleep after a change", 2'd0, 2'd1, 38, 40, NONE, 60);
      // en high for one cycle only
      run_case("one-cycle en", 2'd2, 2'd2, NONE, 1, NONE, 30);
      // reset at every cycle of the wake, ready included
      for (int k = 0; k <= WAKE_COUNT + 2; k++)
        reset_during_wake(k);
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
