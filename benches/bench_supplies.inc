* ----------------------------------------------------------------------------
* bench_supplies.inc   supplies, bias current and clock of the benches
* ----------------------------------------------------------------------------

* ------------------------------------------------------------ supplies
.param ibias=5u
VVDD    VDD   0   {vdd}
VVSS    VSS   0   0
IIBIAS  VSS   IBIAS {ibias}

* ------------------------------------------------------------ clock
* 50 MHz, 100 ps edges through 200 Ohm, first rising edge at 10 ns
VCLK    CLKS  VSS PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
RCLK    CLKS  CLK 200
