// ===========================================================================
// logic_no_reset.sv   control logic stand-in that ignores rst_n
// ===========================================================================
// The reset test must find its outputs unknown until known data are clocked.
module ratiosteer_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dly_on,
    input  logic [9:0] din,
    output logic [9:0] code,
    output logic       dly_en
);

  always_ff @(posedge clk) begin
    code   <= din;
    dly_en <= dly_on & (&code[5:0]) & ~(|din[5:0]);
  end

endmodule
