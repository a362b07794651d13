* staircase.sp   staircase decisions of one core at 50 MHz
* ----------------------------------------------------------------------------
* staircase.sp   staircase decisions of one core at 50 MHz
* ----------------------------------------------------------------------------

.include ../analog/tw_preamp.sp
.include ../analog/tw_latch.sp
.include ../analog/tw_sr.sp
.include ../analog/tw_core.sp
.include ../analog/tw_bias.sp
.include bench_supplies.inc
.include staircase_stimulus.inc
.param vdd=1.2

* ------------------------------------------------------------ inputs
VPD     PD  VSS 0
RSP     SP  INP 2k
RSN     SN  INN 2k

* ------------------------------------------------------------ device
XDUT    VDD VSS INP INN IBN CLK PD OUT tw_core
XBIAS   VDD VSS IBIAS PD IBN IBN_SPARE tw_bias
CLOAD   OUT VSS 20f

* spare mirror output sees a diode-like load near VDD
RSPARE  IBN_SPARE VDD 200k

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(out) v(inp) v(inn) v(xdut.xpre.d1) v(xdut.xpre.d2)
tran 0.1n 1010n
let clk = v(clk)
let out = v(out)
let inp = v(inp)
let inn = v(inn)
let d1 = v(xdut.xpre.d1)
let d2 = v(xdut.xpre.d2)
wrdata staircase.dat clk out inp inn d1 d2
.endc
