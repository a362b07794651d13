* check_debounce.sp   LOS sequences of the debounce RTL
* ----------------------------------------------------------------------------
* check_debounce.sp   LOS sequences of the debounce RTL
* ----------------------------------------------------------------------------

.include debounce_cosim.inc

.param vdd=1.2

* supply and clock
* CLK rises at 10 ns + k x 20 ns. PD falls at 55 ns, while CLK is high, so
* the falling edge F(k) after the release lies at 40 ns + k x 20 ns.
vdd    VDD 0 {vdd}
vclk   CLK 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vpd    PD  0 pwl(0 {vdd} 55n {vdd} 55.1n 0
+                1085n 0 1085.1n {vdd})

* decision stream
* HI and LO change 4 ns after a rising edge.
* F1 to F19     in-window, LOS cleared at F19 (420 ns)
* F20 to F26    7 x LO
* F27           HI, run broken
* F28 to F35    8 x LO, LOS set at F35 (740 ns)
* F36 to F42    7 x in-window
* F43           HI and LO together, run broken
* F44 to F51    8 x in-window, LOS cleared at F51 (1060 ns)
* 1085 ns       PD again, LOS set at once
vlo    LO  0 pwl(0 0 434n 0 434.1n {vdd}
+                574n {vdd} 574.1n 0 594n 0 594.1n {vdd}
+                754n {vdd} 754.1n 0 894n 0 894.1n {vdd}
+                914n {vdd} 914.1n 0)
vhi    HI  0 pwl(0 0 574n 0 574.1n {vdd} 594n {vdd} 594.1n 0
+                894n 0 894.1n {vdd} 914n {vdd} 914.1n 0)

xdut   CLK PD HI LO LOS VDD tw_debounce_cosim
cload  LOS 0 20f

.tran 50p 1100n

* LOS at chosen times
.meas tran los_hold_min    min v(LOS) from=60n to=415n
.meas tran los_at_430ns    find v(LOS) at=430n
.meas tran los_at_590ns    find v(LOS) at=590n
.meas tran los_at_730ns    find v(LOS) at=730n
.meas tran los_at_750ns    find v(LOS) at=750n
.meas tran los_at_910ns    find v(LOS) at=910n
.meas tran los_at_1050ns   find v(LOS) at=1050n
.meas tran los_at_1070ns   find v(LOS) at=1070n
.meas tran los_at_1090ns   find v(LOS) at=1090n

* LOS edges in ns
* The first rise is the power-on reset at about 0.2 ns.
.meas tran t_clear   when v(LOS)={vdd/2} fall=1
.meas tran t_set     when v(LOS)={vdd/2} rise=2
.meas tran los_clear_ns param='t_clear*1e9'
.meas tran los_set_ns   param='t_set*1e9'

.end
