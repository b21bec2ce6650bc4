* deck.inc   clock and reset of the known-answer deck
.param stop_time = 100n
Vclk clk_source vss pulse(0 {vddd} 4.95n 0.1n 0.1n 4.9n 10n)
Rclk clk_source clk {source_ohm}
Vrst rst_source vss pwl(0 0 12n 0 12.1n {vddd})
