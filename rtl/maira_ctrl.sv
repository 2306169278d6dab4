// ============================================================================
// maira_ctrl.sv         MAIRA gain code register and tap decoder
// ============================================================================
`timescale 1ns / 1ps

module maira_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic        mode,
    input  logic [3:0]  code,
    output logic        en,
    output logic [15:0] sel
);

  logic [3:0]  code_q;
  logic        mode_q;
  logic [3:0]  code_d;
  logic        mode_d;
  logic [15:0] sel_d;

  // Next state
  // Code and mode are taken together on a load strobe only, so that the
  // DAC moves on an explicit write and never on a stray edge of the mode pin.
  assign code_d = load ? code : code_q;
  assign mode_d = load ? mode : mode_q;

  // Tap decoder
  // The decode is gated by the mode ahead of the output register. In pin
  // mode every tap line is low, so that no tap switch joins the string to
  // vc while the pin gate drives it.
  always_comb begin
    sel_d = '0;
    if (mode_d) sel_d[code_d] = 1'b1;
  end

  // Registers
  // en and sel are registered from the same next state, so that the
  // string, the pin gate and the tap switches all change on one clock edge
  // and the decoder's hazards never reach a switch gate. rst_n is
  // asynchronous and must be released synchronously to clk by the chip's
  // reset controller.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_q <= '0;
      mode_q <= 1'b0;
      en     <= 1'b0;
      sel    <= '0;
    end else begin
      code_q <= code_d;
      mode_q <= mode_d;
      en     <= mode_d;
      sel    <= sel_d;
    end
  end

endmodule
