* ==========================================================================
* clock.spice    Bench supply and CLK40 source
* ==========================================================================

* supply
VSUP    vsup   0      {vdd}

* 40 MHz clock through 50 Ohm with 0.3 ns edges, duty taken at mid-swing
.param clk_duty = 0.5
VCLK    clk_s  0      PULSE(0 {vdd} 1n 0.3n 0.3n {clk_duty*25n - 0.3n} 25n)
RCLK    clk_s  clk40  50
