* input_current.sp   current drawn from VIN at 0 V
* ----------------------------------------------------------------------------
* input_current.sp   current drawn from VIN at 0 V
* ----------------------------------------------------------------------------

.include ../analog/tw_preamp.sp
.include ../analog/tw_latch.sp
.include ../analog/tw_sr.sp
.include ../analog/tw_core.sp
.include ../analog/tw_thresholds.sp
.include ../analog/tw_bias.sp
.include ../analog/tw_top.sp
.include bench_supplies.inc
.param vdd=1.2

* ------------------------------------------------------------ pins
VVIN    VINS  VSS 0
RVIN    VINS  VIN 2k
VVREF   VREF  VSS 1.0
VPD     PD    VSS 0
VSELH   SELH  VSS 0
VSELL   SELL  VSS 0

* ------------------------------------------------------------ device
XTOP    VDD VSS VIN VREF IBIAS CLK PD SELH SELH SELH
+       SELL SELL SELL HI LO tw_top
CHI     HI  VSS 20f
CLO     LO  VSS 20f

* ------------------------------------------------------------ ten periods
.control
save i(vvin)
tran 0.1n 250n
meas tran iin avg i(vvin) from=50n to=250n
let iin_ua = abs(iin) * 1e6
print iin_ua
.endc
