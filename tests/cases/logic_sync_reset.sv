// ===========================================================================
// logic_sync_reset.sv   control logic stand-in with a synchronous reset
// ===========================================================================
// The outputs clear only at the next rising edge, not when rst_n falls.
module ratiosteer_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dly_on,
    input  logic [9:0] din,
    output logic [9:0] code,
    output logic       dly_en
);

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      code   <= '0;
      dly_en <= 1'b0;
    end else begin
      code   <= din;
      dly_en <= dly_on & (&code[5:0]) & ~(|din[5:0]);
    end
  end

endmodule
