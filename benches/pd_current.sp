* pd_current.sp   current of the IP in power-down, clock running and stopped
* ----------------------------------------------------------------------------
* pd_current.sp   current of the IP in power-down, clock running and stopped
* ----------------------------------------------------------------------------

.include ../analog/tw_preamp.sp
.include ../analog/tw_latch.sp
.include ../analog/tw_sr.sp
.include ../analog/tw_core.sp
.include ../analog/tw_thresholds.sp
.include ../analog/tw_bias.sp
.param vdd=1.2

* ------------------------------------------------------------ supplies
VVDD    VDD   0   {vdd}
VVSS    VSS   0   0
IIBIAS  VSS   IBIAS 5u

* ------------------------------------------------------------ clock
* 50 MHz, 100 ps edges through 200 Ohm, 50 periods and then low
VCLK    CLKS  VSS PULSE(0 {vdd} 10n 100p 100p 9.9n 20n 50)
RCLK    CLKS  CLK 200

* ------------------------------------------------------------ pins
* The input is dark and VREF at its highest, where the string would carry
* the most current.
VVIN    VINS  VSS 0
RVIN    VINS  VIN 2k
VVREF   VREF  VSS {vdd-0.05}
VPDS    PDS   VSS {vdd}
RPD     PDS   PD  200
VSEL    SEL   VSS 0

* ------------------------------------------------------------ device
* The body of tw_top sits at the top level, so that .probe reaches the
* supply pins of each block.
.include top_blocks.inc
CHI     HI  VSS 20f
CLO     LO  VSS 20f
VSELH2  SEL_HI2 SEL 0
VSELH1  SEL_HI1 SEL 0
VSELH0  SEL_HI0 SEL 0
VSELL2  SEL_LO2 SEL 0
VSELL1  SEL_LO1 SEL 0
VSELL0  SEL_LO0 SEL 0

* ------------------------------------------------------------ block currents
* VDD of both cores, the string and the bias (pin 1), VREF of the string
* (pin 3) and IBIAS of the bias (pin 3)
.probe i(XHI:1) i(XLO:1) i(XTH:1) i(XTH:3) i(XBIAS:1) i(XBIAS:3)

* ------------------------------------------------------------ 1 us running, 1 us stopped
.control
save i(vvdd) i(vvref) i(vvin) v(ibias)
tran 0.1n 2000n 0 1n

meas tran idd_run    avg i(vvdd)        from=100n  to=1000n
meas tran iref_run   avg i(vvref)       from=100n  to=1000n
meas tran iin_run    avg i(vvin)        from=100n  to=1000n
meas tran ibias_run  avg i(xbias:ibias) from=100n  to=1000n
meas tran idd_stop   avg i(vvdd)        from=1100n to=2000n
meas tran iref_stop  avg i(vvref)       from=1100n to=2000n
meas tran iin_stop   avg i(vvin)        from=1100n to=2000n
meas tran ibias_stop avg i(xbias:ibias) from=1100n to=2000n
meas tran vibias     avg v(ibias)       from=1100n to=2000n

meas tran hi_run     avg i(xhi:vdd)     from=100n  to=1000n
meas tran lo_run     avg i(xlo:vdd)     from=100n  to=1000n
meas tran th_run     avg i(xth:vdd)     from=100n  to=1000n
meas tran bias_run   avg i(xbias:vdd)   from=100n  to=1000n
meas tran hi_stop    avg i(xhi:vdd)     from=1100n to=2000n
meas tran lo_stop    avg i(xlo:vdd)     from=1100n to=2000n
meas tran th_stop    avg i(xth:vdd)     from=1100n to=2000n
meas tran bias_stop  avg i(xbias:vdd)   from=1100n to=2000n

* Sources read the current into their + node, so drawn current is -i.
* The input current is positive out of VIN, and the bias current positive
* into IBIAS.
let pd_idd_running_ua        = -idd_run * 1e6
let pd_iref_running_ua       = -iref_run * 1e6
let pd_iin_running_ua        = iin_run * 1e6
let pd_ibias_running_ua      = ibias_run * 1e6
let pd_idd_stopped_ua        = -idd_stop * 1e6
let pd_iref_stopped_ua       = -iref_stop * 1e6
let pd_iin_stopped_ua        = iin_stop * 1e6
let pd_ibias_stopped_ua      = ibias_stop * 1e6
let pd_ibias_v               = vibias
let pd_supply_running_ua     = pd_idd_running_ua + pd_iref_running_ua
let pd_supply_stopped_ua     = pd_idd_stopped_ua + pd_iref_stopped_ua
let pd_idd_core_hi_running_ua    = hi_run * 1e6
let pd_idd_core_lo_running_ua    = lo_run * 1e6
let pd_idd_thresholds_running_ua = th_run * 1e6
let pd_idd_bias_running_ua       = bias_run * 1e6
let pd_idd_core_hi_stopped_ua    = hi_stop * 1e6
let pd_idd_core_lo_stopped_ua    = lo_stop * 1e6
let pd_idd_thresholds_stopped_ua = th_stop * 1e6
let pd_idd_bias_stopped_ua       = bias_stop * 1e6
print pd_idd_running_ua pd_iref_running_ua pd_iin_running_ua pd_ibias_running_ua
print pd_idd_stopped_ua pd_iref_stopped_ua pd_iin_stopped_ua pd_ibias_stopped_ua pd_ibias_v
print pd_supply_running_ua pd_supply_stopped_ua
print pd_idd_core_hi_running_ua pd_idd_core_lo_running_ua pd_idd_thresholds_running_ua pd_idd_bias_running_ua
print pd_idd_core_hi_stopped_ua pd_idd_core_lo_stopped_ua pd_idd_thresholds_stopped_ua pd_idd_bias_stopped_ua
.endc
