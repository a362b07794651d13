* ----------------------------------------------------------------------------
* offset_step.cir   core, bias and sources of the offset search
* ----------------------------------------------------------------------------

* ------------------------------------------------------------ inputs
* The search moves VSP with alter before each trial. VSN stays at the
* common mode.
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

* The bias line carries 1 pF to VSS, as a line from a bias generator does.
CIBIAS  IBIAS VSS 1p
RSPARE  IBN_SPARE VDD 200k
