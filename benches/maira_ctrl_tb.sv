// ============================================================================
// maira_ctrl_tb.sv      Self-checking testbench of maira_ctrl
// ============================================================================
`timescale 1ns / 1ps

module maira_ctrl_tb;

  localparam time T = 50;  // 20 MHz

  logic        clk = 0, rst_n = 1, load = 0, mode = 0;
  logic [3:0]  code = 0;
  wire         en;
  wire  [15:0] sel;

  maira_ctrl dut (.clk(clk), .rst_n(rst_n), .load(load), .mode(mode),
                  .code(code), .en(en), .sel(sel));

  always #(T / 2) clk = ~clk;

  // Reference model
  logic       m_mode = 0;
  logic [3:0] m_code = 0;
  int         failures = 0, checks = 0;
  bit         reset_seen = 0;

  // $isunknown on a concatenation reads wrong in Icarus 13 after its first
  // call, so each output is tested on its own.
  function automatic bit unknown();
    return $isunknown(en) || $isunknown(sel);
  endfunction

  function automatic logic [15:0] want_sel();
    return m_mode ? (16'd1 << m_code) : 16'd0;
  endfunction

  task automatic check(input string what);
    checks++;
    if (unknown() || en !== m_mode || sel !== want_sel()) begin
      failures++;
      $display("FAIL %t %s: en %b sel %b, expected en %b sel %b",
               $time, what, en, sel, m_mode, want_sel());
    end
  endtask

  // One clock cycle: drive at the falling edge, check before and after the
  // rising edge. The model takes the load only if rst_n is high at the edge.
  task automatic step(input logic l, input logic m, input logic [3:0] c,
                      input string what);
    @(negedge clk);
    load = l; mode = m; code = c;
    #(T / 2 - 2) check({what, ", before the edge"});
    @(posedge clk);
    if (l && rst_n) begin m_mode = m; m_code = c; end
    #1 check({what, ", after the edge"});
  endtask

  // Outputs may move only at a rising clock edge or the fall of rst_n
  time t_clk = -1, t_rst = -1;
  always @(posedge clk) t_clk = $time;
  always @(negedge rst_n) t_rst = $time;
  always @(en or sel) begin
    if ($time != t_clk && $time != t_rst) begin
      failures++;
      $display("FAIL %t: outputs moved away from a clock edge", $time);
    end
    if (reset_seen && unknown()) begin
      failures++;
      $display("FAIL %t: X or Z on the outputs after reset", $time);
    end
  end

  // A check that cannot complete is a failure
  initial begin
    #(100_000);  // 100 us, against some 7 us of stimulus
    failures++;
    $display("FAIL watchdog: the bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    $timeformat(-9, 0, " ns", 0);
    // Power-up: registers unknown, reset before the first clock edge
    #10 rst_n = 0;
    reset_seen = 1;
    #1 check("power-up reset, at once");
    step(1, 1, 4'd5, "load held in reset");
    step(0, 1, 4'd5, "in reset");
    @(negedge clk) #5 rst_n = 1;
    step(0, 1, 4'd9, "after release, no load");
    step(0, 0, 4'd3, "after release, no load");

    // Every code in code mode, up then down
    for (int c = 0; c < 16; c++) step(1, 1, c[3:0], $sformatf("code mode, code %0d", c));
    for (int c = 15; c >= 0; c--) step(1, 1, c[3:0], $sformatf("code mode, code %0d down", c));

    // Inputs without a load strobe change nothing
    step(1, 1, 4'd6, "code mode, code 6");
    for (int c = 0; c < 16; c++) step(0, c[0], c[3:0], "no load in code mode");
    step(1, 0, 4'd6, "pin mode");
    for (int c = 0; c < 16; c++) step(0, ~c[0], c[3:0], "no load in pin mode");

    // Mode changes
    step(1, 0, 4'd7, "pin mode, code 7");
    step(1, 1, 4'd7, "pin to code mode, code 7");
    step(1, 0, 4'd7, "code to pin mode, code 7");
    for (int c = 0; c < 16; c++) step(1, 0, c[3:0], $sformatf("pin mode, code %0d", c));
    step(1, 1, 4'd12, "code mode again, code 12");
    step(1, 0, 4'd15, "pin mode, code 15");
    step(1, 1, 4'd0, "code mode again, code 0");

    // Reset in the middle of a load: at once to reset, the load not taken
    step(1, 1, 4'd9, "code mode, code 9");
    @(negedge clk);
    load = 1; mode = 1; code = 4'd3;
    #10 rst_n = 0;
    m_mode = 0; m_code = 0;
    #1 check("reset during a load, at once");
    @(posedge clk) #1 check("reset during a load, edge with load high");
    @(negedge clk) load = 0;
    #5 rst_n = 1;
    #1 check("reset released");
    repeat (3) step(0, 1, 4'd3, "after release, no load");
    step(1, 1, 4'd3, "first load after release, code 3");
    step(1, 0, 4'd3, "pin mode after release");

    $display("ctrl bench: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
