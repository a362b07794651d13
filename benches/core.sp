* core.sp   eight decisions of one core on an ideal bias current
* ----------------------------------------------------------------------------
* core.sp   eight decisions of one core on an ideal bias current
* ----------------------------------------------------------------------------

.include ../analog/tw_preamp.sp
.include ../analog/tw_latch.sp
.include ../analog/tw_sr.sp
.include ../analog/tw_core.sp
.param vdd = 1.2

* ---------------------------------------------------------------- supplies
VVDD     VDD   0     {vdd}
VVSS     VSS   0     0
VPD      PD    VSS   0

* one mirror unit of tw_bias, drawn out of the tail mirror gate
IIBN     IBN   VSS   2.5u

* 50 MHz, 100 ps edges through 200 Ohm, rising edges at 10 ns + k x 20 ns
VCLK     CLKS  VSS   pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
RCLK     CLKS  CLK   200

* ---------------------------------------------------------------- inputs
* Signal on INP through 2 kOhm, threshold on INN through 25 kOhm, as in
* the HI channel. The threshold moves to 0.1 V, 0.6 V, just under the
* supply and just above ground, and is left one period to settle. The
* next two edges are judged, with the signal 5 mV above and then 5 mV
* below it. The signal steps 2 ns after an edge.
VSIG     SIG   VSS   pwl(0 0.105 32n 0.105 32.1n 0.095
+                        52n 0.095 52.1n 0.605 92n 0.605 92.1n 0.595
+                        112n 0.595 112.1n {vdd-0.005} 152n {vdd-0.005} 152.1n {vdd-0.015}
+                        172n {vdd-0.015} 172.1n 0.010 212n 0.010 212.1n 0.000)
VTH      TH    VSS   pwl(0 0.1 52n 0.1 52.1n 0.6 112n 0.6 112.1n {vdd-0.01}
+                        172n {vdd-0.01} 172.1n 0.005)
RSIG     SIG   INP   2k
RTH      TH    INN   25k

* ---------------------------------------------------------------- device
XCORE    VDD VSS INP INN IBN CLK PD OUT tw_core
COUT     OUT   VSS   20f

.control
save v(OUT) v(VDD)
tran 50p 250n

* ---------------------------------------------------------------- decisions
* OUT is read 15 ns after each judged edge. It must be high after the
* edges at 30, 90, 150 and 210 ns and low after those at 50, 110, 170
* and 230 ns. A measure that fails counts as an error.
meas tran vsupply find v(VDD) at=1n
let half = vsupply / 2
let errors = 0
let k = 0
while k < 4
  let high_at = 45n + k * 60n
  let low_at = 65n + k * 60n
  let out_high = -1
  let out_low = 2 * vsupply
  meas tran out_high find v(OUT) at=$&high_at
  meas tran out_low find v(OUT) at=$&low_at
  if out_high < half
    let errors = errors + 1
  end
  if out_low > half
    let errors = errors + 1
  end
  let k = k + 1
end
echo "errors = $&errors"
.endc

.end
