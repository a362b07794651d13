* bias.sp   output current error and wake-up of tw_bias
* ----------------------------------------------------------------------------
* bias.sp   output current error and wake-up of tw_bias
* ----------------------------------------------------------------------------

.param vdd = 1.2

* supply, power-down, bias current and outputs
* Both outputs are swept together from one source through their own
* ammeters, as the two tail mirrors hold them in use.
vdd   vdd   0 {vdd}
vpd   pd    0 dc 0 pulse({vdd} 0 20n 0.1n 0.1n 1 2)
ibs   vdd   ibias 5u
vout  out   0 0.6
vmhi  out   ibn_hi 0
vmlo  out   ibn_lo 0

xdut vdd 0 ibias pd ibn_hi ibn_lo tw_bias

.control
setplot const
let supply    = 0
let error_max = 0
let microamps = 4
let bias      = 0
let half      = 0
let error_hi  = 0
let error_lo  = 0

op
let const.supply = v(vdd)
let gate = v(ibias)
echo "ibias_v = $&gate"

* signed error of each output at 5 uA and 0.6 V
let signed_hi = (i(vmhi) / 2.5e-6 - 1) * 100
let signed_lo = (i(vmlo) / 2.5e-6 - 1) * 100
echo "signed_error_hi_pct = $&signed_hi"
echo "signed_error_lo_pct = $&signed_lo"

* error against IBIAS / 2, outputs at 0.3 V to 0.9 V, IBIAS at 4, 5 and 6 uA
while const.microamps < 7
  let const.bias = const.microamps * 1e-6
  let const.half = const.bias / 2
  alter ibs dc = $&const.bias
  dc vout 0.3 0.9 0.05
  let const.error_hi = vecmax(abs(i(vmhi) / const.half - 1)) * 100
  let const.error_lo = vecmax(abs(i(vmlo) / const.half - 1)) * 100
  echo "error_hi_pct_$&const.microamps = $&const.error_hi"
  echo "error_lo_pct_$&const.microamps = $&const.error_lo"
  if const.error_hi > const.error_max
    let const.error_max = const.error_hi
  end
  if const.error_lo > const.error_max
    let const.error_max = const.error_lo
  end
  let const.microamps = const.microamps + 1
end
echo "error_pct = $&const.error_max"

* power-down at 5 uA, outputs at 0.6 V
alter ibs dc = 5e-6
alter vpd dc = $&const.supply
op
let pin_mv = v(ibias) * 1000
let off_hi = i(vmhi) * 1e9
let off_lo = i(vmlo) * 1e9
echo "pd_ibias_mv = $&pin_mv"
echo "pd_ihi_na = $&off_hi"
echo "pd_ilo_na = $&off_lo"

* wake-up: PD falls at 20 ns, time until both outputs stay within 2 %
* of their own final value, which a mismatch sample may hold below 98 %
* of IBIAS / 2
alter vpd dc = 0
tran 0.1n 300n
meas tran final_hi find i(vmhi) at = 300n
meas tran final_lo find i(vmlo) at = 300n
let level_hi = 0.98 * final_hi
let level_lo = 0.98 * final_lo
meas tran settle_hi when i(vmhi) = $&level_hi cross = last
meas tran settle_lo when i(vmlo) = $&level_lo cross = last
let peak = max(vecmax(i(vmhi)) / final_hi, vecmax(i(vmlo)) / final_lo) * 100 - 100
let wake = (max(settle_hi, settle_lo) - 20.05e-9) * 1e9
echo "wake_ns = $&wake"
echo "wake_overshoot_pct = $&peak"
.endc
.end
