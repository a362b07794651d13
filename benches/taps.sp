* taps.sp   worst tap error of the threshold block alone
* ----------------------------------------------------------------------------
* taps.sp   worst tap error of the threshold block alone
* ----------------------------------------------------------------------------

.include ../analog/tw_thresholds.sp
.param vdd=1.2

* ------------------------------------------------------------ supplies and selects
vdd  vdd    0 {vdd}
vref vref   0 1.0
vpd  pd     0 0
vh2  sel_h2 0 0
vh1  sel_h1 0 0
vh0  sel_h0 0 0
vl2  sel_l2 0 0
vl1  sel_l1 0 0
vl0  sel_l0 0 0

* ------------------------------------------------------------ load
* two input wells of a core on each threshold, about 55 fF
xchi th_hi 0 cap_cmim w=6u l=6u
xclo th_lo 0 cap_cmim w=6u l=6u

xdut vdd 0 vref pd sel_h2 sel_h1 sel_h0 sel_l2 sel_l1 sel_l0 th_hi th_lo tw_thresholds

.control
* loop variables live in the const plot, so every analysis sees them
setplot const
let supply   = 0
let worst    = -1
let worst_tap  = 0
let worst_vref = 0
let index    = 0
let ref      = 0
let code_hi  = 0
let code_lo  = 0
let bit      = 0
let error_hi = 0
let error_lo = 0
op
let supply = v(vdd)

* every pair of codes at VREF = 1.0 V and 0.9 V
let index = 0
while index < 2
  let ref = 1.0 - 0.1 * index
  alter vref dc = $&ref
  let code_hi = 0
  while code_hi < 8
    let bit = floor(code_hi / 4) * supply
    alter vh2 dc = $&bit
    let bit = (floor(code_hi / 2) - 2 * floor(code_hi / 4)) * supply
    alter vh1 dc = $&bit
    let bit = (code_hi - 2 * floor(code_hi / 2)) * supply
    alter vh0 dc = $&bit
    let code_lo = 0
    while code_lo < 8
      let bit = floor(code_lo / 4) * supply
      alter vl2 dc = $&bit
      let bit = (floor(code_lo / 2) - 2 * floor(code_lo / 4)) * supply
      alter vl1 dc = $&bit
      let bit = (code_lo - 2 * floor(code_lo / 2)) * supply
      alter vl0 dc = $&bit
      op
      let error_hi = 1000 * (v(th_hi) - ref * (9 + code_hi) / 16)
      let error_lo = 1000 * (v(th_lo) - ref * (1 + code_lo) / 16)
      if abs(error_hi) > worst
        let worst = abs(error_hi)
        let worst_tap = 9 + code_hi
        let worst_vref = ref
      end
      if abs(error_lo) > worst
        let worst = abs(error_lo)
        let worst_tap = 1 + code_lo
        let worst_vref = ref
      end
      let code_lo = code_lo + 1
    end
    let code_hi = code_hi + 1
  end
  let index = index + 1
end

* A run in which no operating point was read leaves worst below zero, and
* the missing figure then fails the bench.
if worst >= 0
  echo "error_mv = $&worst"
  echo "worst_tap = $&worst_tap"
  echo "worst_vref = $&worst_vref"
end
.endc
.end
