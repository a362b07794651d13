* noise.sp   input noise estimate of one channel, latch in reset
* ----------------------------------------------------------------------------
* noise.sp   input noise estimate of one channel, latch in reset
* ----------------------------------------------------------------------------
* Every figure of this deck is an estimate. ngspice has no periodic noise
* analysis and its devices are silent in a transient, so the static stages
* are taken from .noise at the operating point before an evaluation, and
* the latch is added from a replica of its input pair (python/twbench/noise.py).
*
* Only the total output noise and the bench resistors are read. The noise
* summary of the kit's OSDI devices (MOS and rppd) is not usable: single
* entries exceed the total, which agrees with the integral of the density.
* The rppd does make thermal noise in .noise. A single stage-1 load
* (w = 1 um, l = 80 um, 20.6 kOhm at tt, in a one-off deck not kept here)
* gave 0.897 pA/rtHz into a short at 1 MHz, which is 4kT/R.

.include ../analog/tw_preamp.sp
.include ../analog/tw_latch.sp
.include ../analog/tw_sr.sp
.include ../analog/tw_core.sp
.include ../analog/tw_bias.sp

.param vdd = 1.2

* ---------------------------------------------------------------- supplies
VVDD     VDD   0     {vdd}
VVSS     VSS   0     0
IIBIAS   VSS   IBIAS 5u
VPD      PD    VSS   0

* CLK low holds the latch in reset, so it loads the preamp with its input
* gates as it does before each evaluation, and EQ is off.
VCLK     CLKS  VSS   0
RCLK     CLKS  CLK   200

* ---------------------------------------------------------------- inputs
* signal behind 2 kOhm, threshold behind 25 kOhm, 1 V ac split over both
VCM      CM    0     0.0025
VDIFF    DIFF  0     0 ac 1
ESIGNAL  SRCP  CM    DIFF 0  0.5
ETHRESH  SRCN  CM    DIFF 0 -0.5
RSIGNAL  SRCP  INP   2k
RTHRESH  SRCN  INN   25k

* ---------------------------------------------------------------- device
XCORE    VDD VSS INP INN IBN CLK PD OUT tw_core
XBIAS    VDD VSS IBIAS PD IBN IBN_SPARE tw_bias
RSPARE   IBN_SPARE VDD 200k
COUT     OUT   VSS   20f

* ---------------------------------------------------------------- latch replica
* One half of tw_latch at the first instant of an evaluation: tail on, FN
* and FP held at 0 V by their sources, input gates at the preamp output
* common mode (set from the core's operating point), cross-coupled and
* reset devices off. The sizes must follow analog/tw_latch.sp.
VRGATE   RGATE 0     0.4
XRTAIL   RTAIL VSS   VDD   VDD  sg13_lv_pmos w=4u   l=0.13u ng=2
XRINP    RFN   RGATE RTAIL VDD  sg13_lv_pmos w=16u  l=0.4u  ng=4
XRINN    RFP   RGATE RTAIL VDD  sg13_lv_pmos w=16u  l=0.4u  ng=4
XRCPN    VSS   VSS   RFN   VDD  sg13_lv_pmos w=3u   l=0.3u
XRRSN    RFN   VSS   VSS   VSS  sg13_lv_nmos w=0.5u l=0.13u
VRFN     RFN   0     0 ac 1
* wiring of FN in the drawn core, from its extraction
CRWIRE   RFN   VSS   12f
VRFP     RFP   0     0
BRDIFF   RDIFF 0     V = i(vrfn) - i(vrfp)

* Integration ends when FN reaches the threshold of the cross-coupled PMOS,
* read on a copy with its source at 0.5 V and its gate and drain at 0 V.
VRVT     RVT   0     0.5
XRVT     VSS   VSS   RVT   VDD  sg13_lv_pmos w=3u   l=0.3u

.control
* Output noise is integrated from 1 kHz to 10 GHz. At tt near ground the
* total grows by 0.2 % up to 100 GHz and falls by 0.4 % from 100 kHz, so
* the band holds nearly all of the noise.
op
let supply_value = v(vdd)
set supply = "$&supply_value"
let top_value = supply_value - 0.0075
set cm_high = "$&top_value"

* ---------------------------------------------------------------- near ground
alter vcm dc = 0.0025
op
let gate = (v(xcore.ampp) + v(xcore.ampn)) / 2
set gate = "$&gate"
alter vrgate dc = $gate
op
let latch_id_ua = 1e6 * abs(@n.xrinp.nsg13_lv_pmos[ids])
let latch_gm_us = 1e6 * @n.xrinp.nsg13_lv_pmos[gm]
let latch_dv_v = abs(@n.xrvt.nsg13_lv_pmos[vth])
echo "latch_gate_v_cm_low = $gate"
echo "latch_id_ua_cm_low = $&latch_id_ua"
echo "latch_gm_us_cm_low = $&latch_gm_us"
echo "latch_dv_v_cm_low = $&latch_dv_v"
ac lin 1 1k 1k
let gain = mag(v(xcore.ampp) - v(xcore.ampn))
set gain = "$&gain"
echo "preamp_gain_cm_low = $gain"
ac lin 1 100meg 100meg
let latch_c_ff = 1e15 * abs(imag(i(vrfn))) / (2 * pi * 100e6)
echo "latch_c_ff_cm_low = $&latch_c_ff"
noise v(rdiff) vrfn lin 1 1g 1g
let latch_noise = 1e12 * onoise_spectrum
echo "latch_noise_pa_cm_low = $&latch_noise"
noise v(xcore.ampp, xcore.ampn) vdiff dec 20 1k 10g 1
let vin = 1e6 * onoise_total / $gain
let source = 1e6 * sqrt(onoise_total_rsignal^2 + onoise_total_rthresh^2) / $gain
echo "vin_rms_uv_cm_low = $&vin"
echo "vin_source_uv_cm_low = $&source"

* ---------------------------------------------------------------- middle
alter vcm dc = 0.5025
op
let gate = (v(xcore.ampp) + v(xcore.ampn)) / 2
set gate = "$&gate"
alter vrgate dc = $gate
op
let latch_id_ua = 1e6 * abs(@n.xrinp.nsg13_lv_pmos[ids])
let latch_gm_us = 1e6 * @n.xrinp.nsg13_lv_pmos[gm]
let latch_dv_v = abs(@n.xrvt.nsg13_lv_pmos[vth])
echo "latch_gate_v_cm_mid = $gate"
echo "latch_id_ua_cm_mid = $&latch_id_ua"
echo "latch_gm_us_cm_mid = $&latch_gm_us"
echo "latch_dv_v_cm_mid = $&latch_dv_v"
ac lin 1 1k 1k
let gain = mag(v(xcore.ampp) - v(xcore.ampn))
set gain = "$&gain"
echo "preamp_gain_cm_mid = $gain"
ac lin 1 100meg 100meg
let latch_c_ff = 1e15 * abs(imag(i(vrfn))) / (2 * pi * 100e6)
echo "latch_c_ff_cm_mid = $&latch_c_ff"
noise v(rdiff) vrfn lin 1 1g 1g
let latch_noise = 1e12 * onoise_spectrum
echo "latch_noise_pa_cm_mid = $&latch_noise"
noise v(xcore.ampp, xcore.ampn) vdiff dec 20 1k 10g 1
let vin = 1e6 * onoise_total / $gain
let source = 1e6 * sqrt(onoise_total_rsignal^2 + onoise_total_rthresh^2) / $gain
echo "vin_rms_uv_cm_mid = $&vin"
echo "vin_source_uv_cm_mid = $&source"

* ---------------------------------------------------------------- near the supply
alter vcm dc = $cm_high
op
let gate = (v(xcore.ampp) + v(xcore.ampn)) / 2
set gate = "$&gate"
alter vrgate dc = $gate
op
let latch_id_ua = 1e6 * abs(@n.xrinp.nsg13_lv_pmos[ids])
let latch_gm_us = 1e6 * @n.xrinp.nsg13_lv_pmos[gm]
let latch_dv_v = abs(@n.xrvt.nsg13_lv_pmos[vth])
echo "latch_gate_v_cm_high = $gate"
echo "latch_id_ua_cm_high = $&latch_id_ua"
echo "latch_gm_us_cm_high = $&latch_gm_us"
echo "latch_dv_v_cm_high = $&latch_dv_v"
ac lin 1 1k 1k
let gain = mag(v(xcore.ampp) - v(xcore.ampn))
set gain = "$&gain"
echo "preamp_gain_cm_high = $gain"
ac lin 1 100meg 100meg
let latch_c_ff = 1e15 * abs(imag(i(vrfn))) / (2 * pi * 100e6)
echo "latch_c_ff_cm_high = $&latch_c_ff"
noise v(rdiff) vrfn lin 1 1g 1g
let latch_noise = 1e12 * onoise_spectrum
echo "latch_noise_pa_cm_high = $&latch_noise"
noise v(xcore.ampp, xcore.ampn) vdiff dec 20 1k 10g 1
let vin = 1e6 * onoise_total / $gain
let source = 1e6 * sqrt(onoise_total_rsignal^2 + onoise_total_rthresh^2) / $gain
echo "vin_rms_uv_cm_high = $&vin"
echo "vin_source_uv_cm_high = $&source"
.endc
