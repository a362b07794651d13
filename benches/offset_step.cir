* ----------------------------------------------------------------------------
* offset_step.cir   one trip-point trial of a core, for the offset search
* ----------------------------------------------------------------------------

* ------------------------------------------------------------ inputs
VPD     PD  VSS 0
* INN is the threshold side, behind 25 kOhm
VSP     SP  VSS {cm+dvin/2}
VSN     SN  VSS {cm-dvin/2}
RSP     SP  INP 2k
RSN     SN  INN 25k

* ------------------------------------------------------------ device
XDUT    VDD VSS INP INN IBN CLK PD OUT tw_core
XBIAS   VDD VSS IBIAS PD IBN IBN_SPARE tw_bias
CLOAD   OUT VSS 20f
RSPARE  IBN_SPARE VDD 200k

* ------------------------------------------------------------ decision
* second rising edge at 30 ns, read at 45 ns
.control
save v(out)
tran 50p 45n
meas tran out find v(out) at=45n
.endc
