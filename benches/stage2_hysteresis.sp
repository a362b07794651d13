* stage2_hysteresis.sp   preamp swept up and down, latch in reset
* ----------------------------------------------------------------------------
* stage2_hysteresis.sp   preamp swept up and down, latch in reset
* ----------------------------------------------------------------------------

.include ../analog/tw_preamp.sp
.include ../analog/tw_latch.sp
.include ../analog/tw_sr.sp
.include ../analog/tw_core.sp
.include ../analog/tw_bias.sp
.param vdd=1.2 ibias=5u

* ------------------------------------------------------------ supplies
VVDD    VDD   0   {vdd}
VVSS    VSS   0   0
IIBIAS  VSS   IBIAS {ibias}

* ------------------------------------------------------------ stimulus
* CLK low holds the latch in reset and EQ low, so the stage-2 outputs
* follow the input. The differential input is split over both wells.
VPD     PD    VSS 0
VCLK    CLKL  VSS 0
VCM     CM    VSS 0.3
VDIFF   DIFF  VSS 0
EINP    SRCP  CM  DIFF VSS  0.5
EINN    SRCN  CM  DIFF VSS -0.5
RINP    SRCP  INP 2k
RINN    SRCN  INN 2k

XDUT    VDD VSS INP INN IBN CLKL PD OUT tw_core
XBIAS   VDD VSS IBIAS PD IBN IBN_SPARE tw_bias
RSPARE  IBN_SPARE VDD 240k

.control
* The cross-coupled loads latch if their conductance exceeds the diodes'
* under mismatch, and then the two sweeps cross zero apart.
dc vdiff -0.04 0.04 0.0002
let out = v(xdut.ampp) - v(xdut.ampn)
meas dc up_v when out=0 cross=1
meas dc cm_v find v(xdut.ampp) when out=0 cross=1
let gain_at_zero = deriv(out)
meas dc gain find gain_at_zero when out=0 cross=1
let up_mv = up_v * 1000
echo "up_mv = $&up_mv"
echo "output_cm_v = $&cm_v"
echo "preamp_gain = $&gain"

dc vdiff 0.04 -0.04 -0.0002
let out = v(xdut.ampp) - v(xdut.ampn)
meas dc down_v when out=0 cross=1
let down_mv = down_v * 1000
let hysteresis_mv = abs(down_mv - dc1.up_mv)
echo "down_mv = $&down_mv"
echo "hysteresis_mv = $&hysteresis_mv"
.endc
