// ratiosteer_ctrl: delay-control logic of the ratiosteer DAC.
//
// On each rising clk edge the input word is registered (code <= din), and
// dly_en is raised for one cycle when dly_on is high, the word held so far
// (the old code) has bits 5:0 all set and the incoming word has them all
// clear, as at the major carry 0111111111 -> 1000000000.
// rst_n is an asynchronous active-low reset that clears code and dly_en.
module ratiosteer_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dly_on,
    input  logic [9:0] din,
    output logic [9:0] code,
    output logic       dly_en
);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code   <= '0;
      dly_en <= 1'b0;
    end else begin
      code   <= din;
      dly_en <= dly_on & (&code[5:0]) & ~(|din[5:0]);
    end
  end

endmodule
