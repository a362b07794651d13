* check_latch.sp   latch and SR delay, polarity and current
* ----------------------------------------------------------------------------
* check_latch.sp   latch and SR delay, polarity and current
* ----------------------------------------------------------------------------


.include ../analog/tw_latch.sp
.include ../analog/tw_sr.sp

.param vdd = 1.2
.param cm  = 0.3

* ---------------------------------------------------------------- supplies

Vvdd     VDD   0     {vdd}
Vvss     VSS   0     0

* clock, rising edges at 10 ns + k x 20 ns
Vclk     CLKSRC 0    pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
Rclk     CLKSRC CLK  200

* power-down over the edge at 130 ns
Vpd      PD    0     pwl(0 0 121n 0 121.1n {vdd} 141n {vdd} 141.1n 0)

* ---------------------------------------------------------------- inputs

* differential per edge: -5m +5m -5m +0.4 -0.4 +5m (+5m under PD) +5m
Vdiff    DIFF  0     pwl(0 -5m  21n -5m   21.5n 5m   41n 5m   41.5n -5m
+                        61n -5m  61.5n 0.4   81n 0.4  81.5n -0.4
+                        101n -0.4 101.5n 5m)
Binp     SRCP  0     v = {cm} + v(DIFF)/2
Binn     SRCN  0     v = {cm} - v(DIFF)/2
Rinp     SRCP  INP   30k
Rinn     SRCN  INN   30k

* ---------------------------------------------------------------- device

Xlatch   VDD VSS INP INN CLK PD OUTP OUTN CLKB tw_latch
Xsr      VDD VSS OUTP OUTN PD CLKB Q EQ tw_sr
Cq       Q     0     20f

.control
save v(CLK) v(Q) v(OUTP) v(OUTN) v(PD) v(VDD) i(Vvdd)
tran 2p 160n

* ---------------------------------------------------------------- delays

meas tran vsupply find v(VDD) at=1n
let half = vsupply / 2

let d_p5 = -1
let d_m5 = -1
let d_p400 = -1
let d_m400 = -1
meas tran d_p5   trig v(CLK) val=$&half rise=2 targ v(Q) val=$&half rise=1 td=25n
meas tran d_m5   trig v(CLK) val=$&half rise=3 targ v(Q) val=$&half fall=1 td=45n
meas tran d_p400 trig v(CLK) val=$&half rise=4 targ v(Q) val=$&half rise=1 td=65n
meas tran d_m400 trig v(CLK) val=$&half rise=5 targ v(Q) val=$&half fall=1 td=85n

* ---------------------------------------------------------------- decisions

meas tran q_m5a  find v(Q) at=19n
meas tran q_p5   find v(Q) at=39n
meas tran q_m5   find v(Q) at=59n
meas tran q_p400 find v(Q) at=79n
meas tran q_m400 find v(Q) at=99n
meas tran q_p5b  find v(Q) at=119n
meas tran q_pd   find v(Q) at=139n
meas tran q_rel  find v(Q) at=159n
meas tran outp_pd max v(OUTP) from=125n to=140n
meas tran outp_p5 find v(OUTP) at=39n
meas tran outp_reset max v(OUTP) from=22n to=29n
meas tran outn_reset max v(OUTN) from=22n to=29n
meas tran outn_p5 find v(OUTN) at=39n

let errors = 0
if q_m5a > half
  let errors = errors + 1
end
if q_p5 < half
  let errors = errors + 1
end
if q_m5 > half
  let errors = errors + 1
end
if q_p400 < half
  let errors = errors + 1
end
if q_m400 > half
  let errors = errors + 1
end
if q_p5b < half
  let errors = errors + 1
end
if q_pd > 0.1 * vsupply
  let errors = errors + 1
end
if outp_pd > 0.1 * vsupply
  let errors = errors + 1
end
if q_rel < half
  let errors = errors + 1
end
if outp_p5 < 0.9 * vsupply or outn_p5 > 0.1 * vsupply
  let errors = errors + 1
end
if outp_reset > 0.1 * vsupply or outn_reset > 0.1 * vsupply
  let errors = errors + 1
end

* a delay that failed or ran past the half period counts as an error
let delays = vector(4)
let delays[0] = d_p5
let delays[1] = d_m5
let delays[2] = d_p400
let delays[3] = d_m400
let k = 0
while k < 4
  if delays[k] <= 0 or delays[k] > 10n
    let errors = errors + 1
  end
  let k = k + 1
end

* ---------------------------------------------------------------- current

meas tran idd_avg avg i(Vvdd) from=10n to=110n
meas tran idd_pd  avg i(Vvdd) from=132n to=139n
let idd_ua = -idd_avg * 1e6
let idd_pd_na = -idd_pd * 1e9

* ---------------------------------------------------------------- report

let delay_p5_ns   = d_p5 * 1e9
let delay_m5_ns   = d_m5 * 1e9
let delay_p400_ns = d_p400 * 1e9
let delay_m400_ns = d_m400 * 1e9
echo "delay_p5_ns = $&delay_p5_ns"
echo "delay_m5_ns = $&delay_m5_ns"
echo "delay_p400_ns = $&delay_p400_ns"
echo "delay_m400_ns = $&delay_m400_ns"
echo "idd_ua = $&idd_ua"
echo "idd_pd_na = $&idd_pd_na"
echo "errors = $&errors"
.endc

.end
