* ----------------------------------------------------------------------------
* offset_step.cir   core, bias and sources of the offset search
* ----------------------------------------------------------------------------

* ------------------------------------------------------------ inputs
* The search sets VSP and VSN with alter before each trial.
VPD     PD  VSS 0
* INN is the threshold side, behind 25 kOhm
VSP     SP  VSS {cm}
VSN     SN  VSS {cm}
RSP     SP  INP 2k
RSN     SN  INN 25k

* ------------------------------------------------------------ device
XDUT    VDD VSS INP INN IBN CLK PD OUT tw_core
XBIAS   VDD VSS IBIAS PD IBN IBN_SPARE tw_bias
CLOAD   OUT VSS 20f
RSPARE  IBN_SPARE VDD 200k
