// ===========================================================================
// ratiosteer_ctrl.sv   delay-control logic of the ratiosteer DAC
// ===========================================================================
module ratiosteer_ctrl (
    input  logic       clk,
    input  logic       rst_n,   // asynchronous, active low
    input  logic       dly_on,  // carry pulse enable
    input  logic [9:0] din,     // next word
    output logic [9:0] code,    // registered word
    output logic       dly_en   // one-cycle carry pulse
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code   <= '0;
      dly_en <= 1'b0;
    end else begin
      code   <= din;
      // Compare the held word with the incoming one, so that dly_en marks a
      // step of bits 5:0 from all set to all clear, as at the 511 to 512 carry.
      dly_en <= dly_on & (&code[5:0]) & ~(|din[5:0]);
    end
  end

endmodule
