// ============================================================================
// selftrim_tb.sv - self-checking bench of the trim engine
// ============================================================================
`timescale 1ns/1ps

module selftrim_tb;

  // ---- timing and limits ---------------------------------------------------
  localparam real PERIOD        = 1000.0;
  parameter  int  N_START       = 24;
  parameter  int  N_SET         = 8;
  parameter  int  N_INT         = 8;
  localparam int  SEARCH_CLOCKS = N_START + 7 * (N_SET + N_INT + 1);
  localparam int  LATENCY       = 3;
  localparam int  CAL_LENGTH    = 3;
  localparam int  HOLD          = 12;
  localparam int  MODE_SETTLE   = 4;
  localparam int  AFTER_DONE    = 5;
  localparam int  TIMEOUT       = 1000;
  localparam int  RUN_LIMIT     = 250000;

  // ---- engine --------------------------------------------------------------
  logic       clk   = 1'b0;
  logic       rst_n;
  logic       mode  = 1'b0;
  logic       cal   = 1'b0;
  logic       ready = 1'b0;
  logic       cmp_q = 1'b0;
  logic [6:0] t     = 7'd0;

  wire        strobe, sw_in, sw_short, sw_x1, sw_out, done;
  wire  [6:0] code, code_out;

  selftrim #(
      .N_START (N_START),
      .N_SET   (N_SET),
      .N_INT   (N_INT)
  ) dut (
      .clk      (clk),
      .rst_n    (rst_n),
      .mode     (mode),
      .cal      (cal),
      .t        (t),
      .ready    (ready),
      .cmp_q    (cmp_q),
      .strobe   (strobe),
      .code     (code),
      .sw_in    (sw_in),
      .sw_short (sw_short),
      .sw_x1    (sw_x1),
      .sw_out   (sw_out),
      .done     (done),
      .code_out (code_out)
  );

  always #(PERIOD / 2) clk = ~clk;

  // ---- failures ------------------------------------------------------------
  int    failures = 0;
  string label    = "setup";

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s: %s", label, what);
  endtask

  task automatic report;
    $display("failures = %0d", failures);
    $finish(0);
  endtask

  // ---- amplifier and comparator --------------------------------------------
  // Sign model of the open-loop integration: the comparator latches the sign
  // of the input-referred residual on strobe's rising edge and holds it.
  real offset = 0.0;
  real lsb    = 64e-6;

  always @(posedge strobe) begin
    #1 cmp_q = (offset - (real'(code) - 63.5) * lsb) > 0.0;
  end

  // ---- running checks ------------------------------------------------------
  int         clocks     = 0;
  int         done_rises = 0;
  int         done_clock = 0;
  int         open_clock = 0;
  bit         checking   = 1'b0;
  logic       strobe_last, out_closed_last, done_last;
  logic [6:0] open_code;

  always @(posedge clk) clocks++;

  always @(negedge clk) begin
    if (checking) begin
      if (^{strobe, sw_in, sw_short, sw_x1, sw_out, done, code, code_out} === 1'bx)
        fail("an output is unknown");
      if (sw_short && sw_in)
        fail("sw_in closed while sw_short is closed");
      if (sw_out !== sw_x1)
        fail("sw_out and sw_x1 apart");
      if (code_out !== code)
        fail($sformatf("code_out %0d differs from code %0d", code_out, code));

      if (out_closed_last && !sw_out) begin
        open_clock = clocks;
        open_code  = code;
      end

      if (strobe && !strobe_last) begin
        if (sw_out || sw_x1)
          fail("strobe rose with sw_out or sw_x1 closed");
        if (!sw_short || sw_in)
          fail("strobe rose with the inputs not tied to the reference");
        if (clocks - open_clock != N_INT)
          fail($sformatf("integration of %0d clocks, expected %0d", clocks - open_clock, N_INT));
        if (code !== open_code)
          fail("code moved during the integration");
      end
      if (strobe && strobe_last)
        fail("strobe high for more than one clock");

      if (done && !done_last) begin
        done_rises++;
        done_clock = clocks;
      end
    end

    strobe_last  = strobe;
    out_closed_last = sw_out;
    done_last    = done;
  end

  initial begin
    repeat (RUN_LIMIT) @(posedge clk);
    fail($sformatf("bench ran past %0d clocks", RUN_LIMIT));
    report();
  end

  // ---- helpers -------------------------------------------------------------
  function automatic string chomp(input string line);
    if (line.len() > 0 && line[line.len() - 1] == "\n") return line.substr(0, line.len() - 2);
    return line;
  endfunction

  task automatic expect_normal(input string where);
    if (sw_in !== 1'b1 || sw_short !== 1'b0 || sw_x1 !== 1'b0 || sw_out !== 1'b0 || strobe !== 1'b0)
      fail($sformatf("%s: switches not in the normal state", where));
  endtask

  // ---- one calibration -----------------------------------------------------
  task automatic run_case(input string kind, input int event_clock, input int expected);
    int trigger, rises, taken, k;
    bit finished;

    rises    = done_rises;
    finished = 1'b0;
    t        = ~expected[6:0];

    @(negedge clk);
    cal     = 1'b1;
    trigger = clocks;

    for (k = 1; k <= TIMEOUT && !finished; k++) begin
      @(negedge clk);
      if (k == CAL_LENGTH) cal = 1'b0;

      if (kind == "ready_drop") begin
        if (k == event_clock) ready = 1'b0;
        else if (k == event_clock + HOLD) begin
          expect_normal("ready low");
          if (done !== 1'b0) fail("done high while ready is low");
          ready   = 1'b1;
          trigger = clocks;
        end
      end else if (kind == "cal_again") begin
        if (k == event_clock) begin
          cal     = 1'b1;
          trigger = clocks;
        end else if (k == event_clock + CAL_LENGTH) cal = 1'b0;
      end else if (kind == "mode_toggle") begin
        if (k == event_clock) mode = 1'b0;
        else if (k == event_clock + HOLD) begin
          expect_normal("mode 0");
          if (done !== 1'b0) fail("done high after the search was left");
          if (code !== t) fail($sformatf("mode 0: code %0d, t %0d", code, t));
          mode = 1'b1;
        end else if (k == event_clock + HOLD + MODE_SETTLE) begin
          cal     = 1'b1;
          trigger = clocks;
        end else if (k == event_clock + HOLD + MODE_SETTLE + CAL_LENGTH) cal = 1'b0;
      end else if (kind != "plain") begin
        fail($sformatf("unknown event kind %s", kind));
        finished = 1'b1;
      end

      if (done_rises != rises) finished = 1'b1;
    end
    cal = 1'b0;

    if (done_rises == rises) begin
      fail($sformatf("no done within %0d clocks", TIMEOUT));
      return;
    end

    taken = done_clock - trigger;
    repeat (AFTER_DONE) @(negedge clk);

    if (done_rises - rises != 1)
      fail($sformatf("done rose %0d times", done_rises - rises));
    if (done !== 1'b1)
      fail("done fell after the search");
    if (code !== expected[6:0] || code_out !== expected[6:0])
      fail($sformatf("code %0d, code_out %0d, expected %0d", code, code_out, expected));
    if (taken != LATENCY + SEARCH_CLOCKS)
      fail($sformatf("search took %0d clocks, expected %0d", taken, LATENCY + SEARCH_CLOCKS));
    expect_normal("after done");
  endtask

  // ---- mode 0 --------------------------------------------------------------
  task automatic check_pass;
    int values[6] = '{0, 1, 63, 64, 85, 127};
    bit was_done;

    label = "mode 0";
    @(negedge clk);
    mode = 1'b0;
    repeat (MODE_SETTLE) @(negedge clk);

    foreach (values[k]) begin
      t = values[k][6:0];
      #1;
      if (code !== t || code_out !== t)
        fail($sformatf("t %0d gives code %0d, code_out %0d", t, code, code_out));
    end

    was_done = done;
    cal      = 1'b1;
    repeat (CAL_LENGTH) @(negedge clk);
    cal = 1'b0;
    repeat (LATENCY + 4) begin
      @(negedge clk);
      expect_normal("cal in mode 0");
      if (done !== was_done) fail("cal in mode 0 changed done");
    end
  endtask

  // ---- vectors -------------------------------------------------------------
  initial begin
    string path, line, name, kind;
    real   case_offset, case_lsb;
    int    fd, fields, event_clock, expected, cases;

    rst_n = 1'b0;
    if (!$value$plusargs("vectors=%s", path)) path = "tests/cases/selftrim_vectors.txt";
    fd = $fopen(path, "r");
    if (fd == 0) begin
      fail($sformatf("vector file %s missing", path));
      report();
    end

    repeat (3) @(negedge clk);
    expect_normal("reset");
    if (done !== 1'b0) fail("done high in reset");
    if (code !== 7'd64) fail($sformatf("code %0d in reset, expected 64", code));

    rst_n    = 1'b1;
    checking = 1'b1;
    mode     = 1'b1;
    ready    = 1'b1;
    repeat (5) @(negedge clk);

    cases = 0;
    while ($fgets(line, fd)) begin
      if (line.len() == 0 || line[0] == "#") continue;
      fields = $sscanf(line, "%s %s %f %f %d %d", name, kind, case_offset, case_lsb, event_clock, expected);
      if (fields <= 0) continue;
      if (fields != 6) begin
        label = "vectors";
        fail($sformatf("garbled line: %s", chomp(line)));
        continue;
      end

      cases++;
      label  = name;
      offset = case_offset;
      lsb    = case_lsb;
      run_case(kind, event_clock, expected);
    end
    $fclose(fd);

    label = "vectors";
    if (cases == 0) fail($sformatf("no cases in %s", path));

    check_pass();
    report();
  end

endmodule
