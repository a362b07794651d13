* check_preamp.sp   preamp operating point and gain ahead of the latch
* ----------------------------------------------------------------------------
* check_preamp.sp   preamp operating point and gain ahead of the latch
* ----------------------------------------------------------------------------

.include ../analog/tw_preamp.sp
.include ../analog/tw_latch.sp
.include ../analog/tw_bias.sp

.param vdd = 1.2

* ---------------------------------------------------------------- supplies
Vvdd     VDD   0     {vdd}
Vvss     VSS   0     0
Iibias   VSS   IBIAS 5u
Vpd      PD    0     0

* ---------------------------------------------------------------- inputs
* differential drive of 1 V ac split over the two wells
Vcm      CM    0     0.3025
Vdiff    DIFF  0     0 ac 1
Einp     SRCP  CM    DIFF 0  0.5
Einn     SRCN  CM    DIFF 0 -0.5
Rinp     SRCP  INP   2k
Rinn     SRCN  INN   2k

* ---------------------------------------------------------------- device
* The latch sits in reset with CLK low, so it loads the preamp with its
* input gates as it does before each evaluation.
XBIAS    VDD VSS IBIAS PD IBN IBN_SPARE tw_bias
Rspare   IBN_SPARE VDD 200k
XPRE     VDD VSS INP INN IBN PD VSS AMPP AMPN tw_preamp
XLATCH   VDD VSS AMPP AMPN VSS PD SET RESET CLKB tw_latch

* ---------------------------------------------------------------- gain at three common modes
.control
op
let supply_value = v(vdd)
set supply = "$&supply_value"

alter vcm dc = 0.0025
op
let drain_v_ground = v(xpre.d1)
let source_v_ground = v(xpre.cs1)
let out_v_ground = v(ampp)
echo "drain_v_ground = $&drain_v_ground"
echo "source_v_ground = $&source_v_ground"
echo "out_v_ground = $&out_v_ground"
let stage1_vsd_ground = source_v_ground - drain_v_ground
echo "stage1_vsd_ground = $&stage1_vsd_ground"
ac lin 1 1k 1k
let stage1_gain_ground = mag(v(xpre.d1) - v(xpre.d2))
let preamp_gain_ground = mag(v(ampp) - v(ampn))
echo "stage1_gain_ground = $&stage1_gain_ground"
echo "preamp_gain_ground = $&preamp_gain_ground"

alter vcm dc = 0.5025
op
let drain_v_mid = v(xpre.d1)
let source_v_mid = v(xpre.cs1)
echo "drain_v_mid = $&drain_v_mid"
echo "source_v_mid = $&source_v_mid"
ac lin 1 1k 1k
let stage1_gain_mid = mag(v(xpre.d1) - v(xpre.d2))
let preamp_gain_mid = mag(v(ampp) - v(ampn))
echo "stage1_gain_mid = $&stage1_gain_mid"
echo "preamp_gain_mid = $&preamp_gain_mid"

alter vcm dc = $supply
op
let drain_v_supply = v(xpre.d1)
let source_v_supply = v(xpre.cs1)
echo "drain_v_supply = $&drain_v_supply"
echo "source_v_supply = $&source_v_supply"
ac lin 1 1k 1k
let stage1_gain_supply = mag(v(xpre.d1) - v(xpre.d2))
let preamp_gain_supply = mag(v(ampp) - v(ampn))
echo "stage1_gain_supply = $&stage1_gain_supply"
echo "preamp_gain_supply = $&preamp_gain_supply"

* ---------------------------------------------------------------- full overdrive
* INP at 0 V and INN at the supply: D1 carries the whole tail, which the
* drain clamp must hold down so that the input wells draw no junction current
let half_supply = $supply / 2
alter vcm dc = $&half_supply
alter vdiff dc = -$supply
op
let drain_full_v = v(xpre.d1)
let drain_idle_v = v(xpre.d2)
echo "drain_full_v = $&drain_full_v"
echo "drain_idle_v = $&drain_idle_v"
.endc
