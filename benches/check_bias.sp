* check_bias.sp   mirror output currents of tw_bias
* ----------------------------------------------------------------------------
* check_bias.sp   mirror output currents of tw_bias
* ----------------------------------------------------------------------------

.include ../analog/tw_bias.sp

.param vdd = 1.2

* supply, bias current and output voltages
vdd  vdd    0 {vdd}
vpd  pd     0 0
ibs  vdd    ibias 5u
vhi  ibn_hi 0 0.3
vlo  ibn_lo 0 0.3

xdut vdd 0 ibias pd ibn_hi ibn_lo tw_bias

.control
setplot const
let supply  = 0
let dev_max = 0
let i_hi    = 0
let i_lo    = 0
let tenths  = 0
op
let supply = v(vdd)
let vgs = v(ibias)
echo "ibias_v = $&vgs"

* outputs at 0.3 V and 0.9 V
let tenths = 3
while tenths < 10
  let vout = tenths / 10
  alter vhi dc = $&vout
  alter vlo dc = $&vout
  op
  let i_hi = -i(vhi) * 1e6
  let i_lo = -i(vlo) * 1e6
  echo "ihi_ua_0v$&tenths = $&i_hi"
  echo "ilo_ua_0v$&tenths = $&i_lo"
  if abs(i_hi - 2.5) > dev_max
    let dev_max = abs(i_hi - 2.5)
  end
  if abs(i_lo - 2.5) > dev_max
    let dev_max = abs(i_lo - 2.5)
  end
  let tenths = tenths + 6
end
let dev_pct = dev_max / 2.5 * 100
echo "iout_dev_max_pct = $&dev_pct"

* power-down, outputs at 0.9 V
alter vpd dc = $&supply
op
let off_hi = -i(vhi) * 1e9
let off_lo = -i(vlo) * 1e9
echo "ihi_pd_na = $&off_hi"
echo "ilo_pd_na = $&off_lo"
.endc
.end
