// ===========================================================================
// ratiosteer_ctrl_tb.sv   self-checking bench of the delay-control logic
// ===========================================================================
// Reads the vectors of logic/reference.py (+vectors=FILE). Each vector's
// inputs are applied at a falling edge of clk and its outputs are checked at
// the next one. A cycle with rst_n low is checked 2 ns after the inputs as
// well, before any rising edge, since the reset is asynchronous.
`timescale 1ns/10ps
module ratiosteer_ctrl_tb;

  localparam real PERIOD  = 10.0;
  localparam int  REPORTS = 20;

  logic       clk = 1'b0;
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

  always #(PERIOD / 2) clk = ~clk;

  // -------------------------------------------------------------------------
  // Checks
  // -------------------------------------------------------------------------
  int cycles   = 0;
  int failures = 0;

  task automatic check(input string when, input logic [9:0] want_code, input logic want_enable);
    if (code !== want_code || dly_en !== want_enable) begin
      failures++;
      if (failures <= REPORTS)
        $display("mismatch %s, vector %0d, rst_n %b dly_on %b din %03h: expected code %03h dly_en %b, got code %03h dly_en %b",
                 when, cycles, rst_n, dly_on, din, want_code, want_enable, code, dly_en);
    end
  endtask

  // -------------------------------------------------------------------------
  // Vectors
  // -------------------------------------------------------------------------
  string       path;
  int          file;
  int          fields;
  logic [31:0] reset_in, enable_in, word_in, code_out, enable_out;

  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open the vectors %s", path);
    @(negedge clk);
    forever begin
      fields = $fscanf(file, "%h %h %h %h %h\n", reset_in, enable_in, word_in, code_out, enable_out);
      if (fields != 5) break;
      rst_n  = reset_in[0];
      dly_on = enable_in[0];
      din    = word_in[9:0];
      if (!rst_n) begin
        #2 check("before the edge in reset", 10'd0, 1'b0);
      end
      @(negedge clk);
      check("after the edge", code_out[9:0], enable_out[0]);
      cycles++;
    end
    if (!$feof(file)) $fatal(1, "vector %0d unreadable", cycles);
    $fclose(file);
    $display("summary cycles %0d failures %0d", cycles, failures);
    $finish;
  end

endmodule
