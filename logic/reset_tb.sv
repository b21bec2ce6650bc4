// ===========================================================================
// reset_tb.sv   unknown outputs of the delay-control logic after reset
// ===========================================================================
// Every input starts unknown. rst_n falls while clk, dly_on and din are
// still unknown, the clock then runs with unknown data, and the data become
// known before rst_n rises. Each check counts the output bits that are X or
// Z, from the first check after rst_n falls to the end.
`timescale 1ns/10ps
module reset_tb;

  localparam real PERIOD = 10.0;

  logic       clk;
  logic       rst_n;
  logic       dly_on;
  logic [9:0] din;
  wire  [9:0] code;
  wire        dly_en;

  ratiosteer_ctrl dut (
      .clk   (clk),
      .rst_n (rst_n),
      .dly_on(dly_on),
      .din   (din),
      .code  (code),
      .dly_en(dly_en)
  );

  // -------------------------------------------------------------------------
  // Checks
  // -------------------------------------------------------------------------
  int checks  = 0;
  int unknown = 0;

  task automatic check(input string when);
    int found;
    found = 0;
    for (int bit_index = 0; bit_index < 10; bit_index++)
      if ($isunknown(code[bit_index])) found++;
    if ($isunknown(dly_en)) found++;
    if (found > 0)
      $display("unknown %s: code %b dly_en %b", when, code, dly_en);
    unknown += found;
    checks++;
  endtask

  // -------------------------------------------------------------------------
  // Sequence
  // -------------------------------------------------------------------------
  task automatic half_period(input string when);
    #(PERIOD / 2 - 1) clk = ~clk;
    #1 check(when);
  endtask

  initial begin
    #20 rst_n = 1'b0;
    #1  check("with clk and data unknown");
    #9  check("10 ns into reset");
    // clock running, data unknown
    clk = 1'b0;
    repeat (6) half_period("with the clock running in reset");
    // data known, then reset released 1 ns after a falling edge
    dly_on = 1'b1;
    din    = 10'h1ff;
    repeat (2) half_period("with data known in reset");
    rst_n = 1'b1;
    #1 check("at release");
    repeat (4) begin
      half_period("after a rising edge out of reset");
      half_period("after a falling edge out of reset");
      din = din + 10'd1;
    end
    $display("summary checks %0d unknown %0d", checks, unknown);
    $finish;
  end

endmodule
