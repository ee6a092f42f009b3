// ============================================================================
// selftrim_reset_tb.sv - trim engine outputs under reset from unknown inputs
// ============================================================================
`timescale 1ns/1ps

module selftrim_reset_tb;

  // ---- timing --------------------------------------------------------------
  localparam real PERIOD  = 1000.0;
  localparam real SAMPLE  = 50.0;
  localparam int  HELD    = 3;
  localparam int  DEFINED = 2;
  localparam int  AFTER   = 10;

  // ---- engine --------------------------------------------------------------
  logic       clk, rst_n, mode, cal, ready, cmp_q;
  logic [6:0] t;

  wire        strobe, sw_in, sw_short, sw_x1, sw_out, done;
  wire  [6:0] code, code_out;

  selftrim dut (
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

  // ---- unknown output bits -------------------------------------------------
  int unknown = 0;

  task automatic sample(input string phase);
    logic [19:0] outputs;
    int          seen;

    outputs = {code_out, done, sw_out, sw_x1, sw_short, sw_in, code, strobe};
    seen    = 0;
    foreach (outputs[k])
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) seen++;
    if (seen != 0) $display("FAIL %s: %0d unknown output bits, outputs %b", phase, seen, outputs);
    unknown += seen;
  endtask

  task automatic watch(input string phase, input real span);
    repeat (int'(span / SAMPLE)) begin
      sample(phase);
      #(SAMPLE);
    end
  endtask

  // ---- sequence ------------------------------------------------------------
  // Every input stays unknown until rst_n falls, and the inputs other than
  // rst_n stay unknown through the first clocks of the reset.
  initial begin
    {clk, rst_n, mode, cal, ready, cmp_q, t} = 'x;
    #(2 * PERIOD);

    rst_n = 1'b0;
    #1;
    watch("reset, clock unknown", PERIOD);

    clk = 1'b0;
    fork
      forever #(PERIOD / 2) clk = ~clk;
    join_none
    watch("reset, inputs unknown", HELD * PERIOD);

    mode  = 1'b1;
    cal   = 1'b0;
    ready = 1'b1;
    cmp_q = 1'b0;
    t     = 7'd5;
    watch("reset, inputs defined", DEFINED * PERIOD);

    @(negedge clk);
    rst_n = 1'b1;
    watch("after reset, mode 1", AFTER * PERIOD);

    cal = 1'b1;
    watch("after reset, calibrating", AFTER * PERIOD);

    mode = 1'b0;
    watch("after reset, mode 0", AFTER * PERIOD);

    $display("reset_unknown = %0d", unknown);
    $finish(0);
  end

endmodule
