* delay.sp   decision delay at 5 mV after full opposite overdrive
* ----------------------------------------------------------------------------
* delay.sp   decision delay at 5 mV after full opposite overdrive
* ----------------------------------------------------------------------------

.include ../analog/tw_preamp.sp
.include ../analog/tw_latch.sp
.include ../analog/tw_sr.sp
.include ../analog/tw_core.sp
.include ../analog/tw_bias.sp
.include bench_supplies.inc
.param vdd=1.2

* ------------------------------------------------------------ stimulus
VPD     PD  VSS 0
* Signal: the supply for edges 0 to 3, 0 V for edges 5 to 8, and 5 mV
* across the threshold for the judged edges 4 and 9. It steps 2 ns after
* the edge before each judged one. The threshold moves at edge 5 and has
* three periods behind 25 kOhm to settle.
* Then the threshold moves to the middle of the string (0.5 V) at edge 10,
* and the signal comes from 0 V for edge 14 and from the supply for edge
* 19. The full swing of the wells kicks the threshold's 25 kOhm through
* the pair's common source.
VSIG    SIG VSS PWL(0 {vdd} 72n {vdd} 72.1n 0 172n 0 172.1n {vdd-0.005}
+               212n {vdd-0.005} 212.1n 0 272n 0 272.1n 0.505
+               292n 0.505 292.1n {vdd} 372n {vdd} 372.1n 0.495)
VTH     TH  VSS PWL(0 0.005 112n 0.005 112.1n {vdd-0.010} 212n {vdd-0.010} 212.1n 0.5)

* ------------------------------------------------------------ HI-side core
* signal on INP through 2 kOhm, threshold on INN through 25 kOhm
RSH     SIG  INP_HI 2k
RTH     TH   INN_HI 25k
XHI     VDD VSS INP_HI INN_HI IBN_HI CLK PD OUT_HI tw_core
CHI     OUT_HI VSS 20f

* ------------------------------------------------------------ LO-side core
* threshold on INP through 25 kOhm, signal on INN through 2 kOhm
RTL     TH   INP_LO 25k
RSL     SIG  INN_LO 2k
XLO     VDD VSS INP_LO INN_LO IBN_LO CLK PD OUT_LO tw_core
CLO     OUT_LO VSS 20f

XBIAS   VDD VSS IBIAS PD IBN_HI IBN_LO tw_bias

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(out_hi) v(out_lo)
tran 50p 410n
let clk = v(clk)
let out_hi = v(out_hi)
let out_lo = v(out_lo)
wrdata delay.dat clk out_hi out_lo
.endc
