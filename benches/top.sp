* top.sp   whole circuit with the debounce, photodiode input
* ----------------------------------------------------------------------------
* top.sp   whole circuit with the debounce, photodiode input
* ----------------------------------------------------------------------------

.include ../analog/tw_preamp.sp
.include ../analog/tw_latch.sp
.include ../analog/tw_sr.sp
.include ../analog/tw_core.sp
.include ../analog/tw_thresholds.sp
.include ../analog/tw_bias.sp
.include bench_supplies.inc
.include debounce_cosim.inc
.include top_stimulus.inc
.param vdd=1.2

* ------------------------------------------------------------ photodiode
* photocurrent into a 2 kOhm load, which is the source impedance of VIN
RLOAD   PHOTO VSS 2k
CDIODE  PHOTO VSS 200f
RWIRE   PHOTO VIN 10

* ------------------------------------------------------------ pins
RPD     PDS   PD  200

* ------------------------------------------------------------ device
* ngspice-45 places .probe sources only on instances at the top level of
* the deck, not inside tw_top. The bench therefore takes the body of tw_top
* from an include that make generates from analog/tw_top.sp.
.include top_blocks.inc
CHI     HI  VSS 20f
CLO     LO  VSS 20f
XDEB    CLK PD SEL_HI2 SEL_HI1 SEL_HI0 SEL_LO2 SEL_LO1 SEL_LO0 HI LO LOS VDD tw_debounce_cosim

* ------------------------------------------------------------ block currents
* Zero-volt sources on the supply pins: VDD of both cores, the string, the
* bias and the debounce glue (pin 1 or 12), and VREF of the string (pin 3)
.probe i(XHI:1) i(XLO:1) i(XTH:1) i(XTH:3) i(XBIAS:1) i(XDEB:12)

.control
* XSPICE devices cut trtol from 7 to 1 for the whole deck, which makes the
* transient about ten times longer, so trtol is set back to 7.
set xtrtol=7

* The whole circuit runs 2.8 us with a 1 ns step limit. A relative
* tolerance of 2e-3 took the transient at ss_cold from 185 s at 1e-3 to
* 149 s and moved the supply current by 0.22 % at most. The default Sparse
* solver is kept, because with the cross-coupled loads of stage 2 KLU took
* six times as many Newton iterations (15,358 against 2,551 over the first
* 150 ns at tt) and four times the processor time.
option reltol=2e-3
set wr_singlescale
set wr_vecnames
save v(clk) v(hi) v(lo) v(los) i(vvdd) i(vvref) v(ibnh) v(ibnl)
tran 0.1n 2770n 0 1n
let clk = v(clk)
let hi = v(hi)
let lo = v(lo)
let los = v(los)
let ivdd = i(vvdd)
let ivref = i(vvref)
let ibnh = v(ibnh)
let ibnl = v(ibnl)
let idd_hi = i(xhi:vdd)
let idd_lo = i(xlo:vdd)
let idd_th = i(xth:vdd)
let iref_th = i(xth:vref)
let idd_bias = i(xbias:vdd)
let idd_deb = i(xdeb:vdd)
wrdata top.dat clk hi lo los ivdd ivref ibnh ibnl idd_hi idd_lo idd_th iref_th idd_bias idd_deb
.endc
