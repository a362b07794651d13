* select_hi_below.sp   SEL_HI changes, VIN 5 mV below a threshold
* ----------------------------------------------------------------------------
* select_hi_below.sp   SEL_HI changes, VIN 5 mV below a threshold
* ----------------------------------------------------------------------------

.include ../analog/tw_preamp.sp
.include ../analog/tw_latch.sp
.include ../analog/tw_sr.sp
.include ../analog/tw_core.sp
.include ../analog/tw_thresholds.sp
.include ../analog/tw_bias.sp
.include bench_supplies.inc
.include select_hi_stimulus.inc
.param vdd=1.2
.param side=-1

* ------------------------------------------------------------ pins
VVREF   VREF  VSS 1.0
VPD     PD    VSS 0
RVIN    VINS  VIN 2k
RSH2    SEL_HI2S SEL_HI2 200
RSH1    SEL_HI1S SEL_HI1 200
RSH0    SEL_HI0S SEL_HI0 200
RSL2    SEL_LO2S SEL_LO2 200
RSL1    SEL_LO1S SEL_LO1 200
RSL0    SEL_LO0S SEL_LO0 200

* ------------------------------------------------------------ device
.include top_blocks.inc
CHI     HI  VSS 20f
CLO     LO  VSS 20f

.control
* A 1 ns step limit and a relative tolerance of 5e-4, as in the
* whole-circuit bench, keep one run inside the processor budget.
option reltol=5e-4
set wr_singlescale
set wr_vecnames
save v(clk) v(hi) v(lo) v(thh) v(thl) v(vin)
tran 0.1n 2406n 0 1n
let clk = v(clk)
let hi = v(hi)
let lo = v(lo)
let thh = v(thh)
let thl = v(thl)
let vin = v(vin)
wrdata select.dat clk hi lo thh thl vin
.endc
