* ----------------------------------------------------------------------------
* model_step.cir   core, bias and sources of the model bench
* ----------------------------------------------------------------------------

* ------------------------------------------------------------ inputs
* The bench sets both PWL sources with alter before each transient.
VPD     PD  VSS 0
VSP     SP  VSS PWL(0 0 1 0)
VSN     SN  VSS PWL(0 0 1 0)
RSP     SP  INP 2k
RSN     SN  INN 25k

* ------------------------------------------------------------ device
XDUT    VDD VSS INP INN IBN CLK PD OUT tw_core
XBIAS   VDD VSS IBIAS PD IBN IBN_SPARE tw_bias
CLOAD   OUT VSS 20f
RSPARE  IBN_SPARE VDD 200k
