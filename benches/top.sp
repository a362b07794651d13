* top.sp   whole circuit with the debounce, photodiode input
* ----------------------------------------------------------------------------
* top.sp   whole circuit with the debounce, photodiode input
* ----------------------------------------------------------------------------

.include ../analog/tw_preamp.sp
.include ../analog/tw_latch.sp
.include ../analog/tw_sr.sp
.include ../analog/tw_core.sp
.include ../analog/tw_thresholds.sp
.include ../analog/tw_bias.sp
.include ../analog/tw_top.sp
.include bench_supplies.inc
.include debounce_cosim.inc
.include top_stimulus.inc
.param vdd=1.2

* ------------------------------------------------------------ photodiode
* photocurrent into a 2 kOhm load, which is the source impedance of VIN
RLOAD   PHOTO VSS 2k
CDIODE  PHOTO VSS 200f
RWIRE   PHOTO VIN 10

* ------------------------------------------------------------ pins
RPD     PDS   PD  200

* ------------------------------------------------------------ device
XTOP    VDD VSS VIN VREF IBIAS CLK PD SEL_HI2 SEL_HI1 SEL_HI0
+       SEL_LO2 SEL_LO1 SEL_LO0 HI LO tw_top
CHI     HI  VSS 20f
CLO     LO  VSS 20f
XDEB    CLK PD HI LO LOS VDD tw_debounce_cosim

.control
* XSPICE devices cut trtol from 7 to 1 for the whole deck, which makes the
* transient about ten times longer. Keep the tolerance of every other bench.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(clk) v(hi) v(lo) v(los) i(vvdd) i(vvref)
tran 0.1n 2510n
let clk = v(clk)
let hi = v(hi)
let lo = v(lo)
let los = v(los)
let ivdd = i(vvdd)
let ivref = i(vvref)
wrdata top.dat clk hi lo los ivdd ivref
.endc
