* check_thresholds.sp   taps, source impedance and string current
* ----------------------------------------------------------------------------
* check_thresholds.sp   taps, source impedance and string current
* ----------------------------------------------------------------------------

.include ../analog/tw_thresholds.sp

.param vdd = 1.2

* supplies and selects
* The select sources step from code 0 to code 7 at 10 ns in the transient only.
vdd  vdd    0 {vdd}
vref vref   0 1.0
vpd  pd     0 0
vh2  sel_h2 0 dc 0 pwl(0 0 10n 0 10.1n {vdd})
vh1  sel_h1 0 dc 0 pwl(0 0 10n 0 10.1n {vdd})
vh0  sel_h0 0 dc 0 pwl(0 0 10n 0 10.1n {vdd})
vl2  sel_l2 0 dc 0 pwl(0 0 10n 0 10.1n {vdd})
vl1  sel_l1 0 dc 0 pwl(0 0 10n 0 10.1n {vdd})
vl0  sel_l0 0 dc 0 pwl(0 0 10n 0 10.1n {vdd})

* the input of one core on each threshold
* The bulk-driven pair's threshold side loads its tap with about 180 fF
* (AC at ss, -40 C), of which the well junctions are only 55 fF.
chi  th_hi 0 180f
clo  th_lo 0 180f

* test currents, 1 A AC so that v(TH) reads the impedance in ohms
ihi  0 th_hi dc 0 ac 1
ilo  0 th_lo dc 0 ac 0

xdut vdd 0 vref pd sel_h2 sel_h1 sel_h0 sel_l2 sel_l1 sel_l0 th_hi th_lo tw_thresholds

.control
* loop variables live in the const plot, so every analysis sees them
setplot const
let supply  = 0
let err_max = 0
let z_max   = 0
let code    = 0
let index   = 0
let tap_lo  = 0
let tap_hi  = 0
let err_lo  = 0
let err_hi  = 0
let z_lo    = 0
let z_hi    = 0
let b2      = 0
let b1      = 0
let b0      = 0
let ref     = 0
let z_tap   = 0
let z_ref   = 0
op
let supply = v(vdd)

* tap errors at VREF = 1.0 V
let code = 0
while code < 8
  let b2 = floor(code / 4) * supply
  let b1 = (floor(code / 2) - 2 * floor(code / 4)) * supply
  let b0 = (code - 2 * floor(code / 2)) * supply
  alter vh2 dc = $&b2
  alter vh1 dc = $&b1
  alter vh0 dc = $&b0
  alter vl2 dc = $&b2
  alter vl1 dc = $&b1
  alter vl0 dc = $&b0
  op
  let tap_lo = code + 1
  let tap_hi = code + 9
  let err_lo = 1000 * (v(th_lo) - tap_lo / 16)
  let err_hi = 1000 * (v(th_hi) - tap_hi / 16)
  echo "err_mv_tap$&tap_lo = $&err_lo"
  echo "err_mv_tap$&tap_hi = $&err_hi"
  if abs(err_lo) > err_max
    let err_max = abs(err_lo)
  end
  if abs(err_hi) > err_max
    let err_max = abs(err_hi)
  end
  let code = code + 1
end
echo "tap_err_max_mv = $&err_max"

* string current, select code 0
alter vh2 dc = 0
alter vh1 dc = 0
alter vh0 dc = 0
alter vl2 dc = 0
alter vl1 dc = 0
alter vl0 dc = 0
op
let i_string = -1e6 * i(vref)
let i_logic  = -1e9 * i(vdd)
echo "string_ua = $&i_string"
echo "vdd_na = $&i_logic"

* source impedance at every tap, VREF at 0.9 V, 1.0 V and VDD
let index = 0
while index < 3
  let ref = (index lt 2) * (0.9 + 0.1 * index) + (index gt 1) * supply
  alter vref dc = $&ref
  let code = 0
  while code < 8
    let b2 = floor(code / 4) * supply
    let b1 = (floor(code / 2) - 2 * floor(code / 4)) * supply
    let b0 = (code - 2 * floor(code / 2)) * supply
    alter vh2 dc = $&b2
    alter vh1 dc = $&b1
    alter vh0 dc = $&b0
    alter vl2 dc = $&b2
    alter vl1 dc = $&b1
    alter vl0 dc = $&b0
    alter @ihi[acmag] = 1
    alter @ilo[acmag] = 0
    ac lin 1 1 1
    let z_hi = mag(v(th_hi)) / 1000
    alter @ihi[acmag] = 0
    alter @ilo[acmag] = 1
    ac lin 1 1 1
    let z_lo = mag(v(th_lo)) / 1000
    if z_hi > z_max
      let z_max = z_hi
      let z_tap = code + 9
      let z_ref = ref
    end
    if z_lo > z_max
      let z_max = z_lo
      let z_tap = code + 1
      let z_ref = ref
    end
    let code = code + 1
  end
  let index = index + 1
end
echo "zout_max_kohm = $&z_max"
echo "zout_worst_tap = $&z_tap"
echo "zout_worst_vref = $&z_ref"

* settling to 1 mV after the select step, taps 1 to 8 and 9 to 16
alter vref dc = 1.0
tran 0.1n 160n
meas tran th_hi_end find v(th_hi) at=160n
meas tran th_lo_end find v(th_lo) at=160n
let hi_near = th_hi_end - 1m
let lo_near = th_lo_end - 1m
meas tran hi_done when v(th_hi)=$&hi_near cross=last
meas tran lo_done when v(th_lo)=$&lo_near cross=last
let settle_hi = (hi_done - 10n) * 1e9
let settle_lo = (lo_done - 10n) * 1e9
echo "settle_hi_ns = $&settle_hi"
echo "settle_lo_ns = $&settle_lo"

* power-down
alter vref dc = 1.0
alter vpd dc = $&supply
op
let i_pd_ref = -1e9 * i(vref)
let i_pd_vdd = -1e9 * i(vdd)
echo "pd_vref_na = $&i_pd_ref"
echo "pd_vdd_na = $&i_pd_vdd"
.endc
.end
