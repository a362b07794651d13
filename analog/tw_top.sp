* ----------------------------------------------------------------------------
* tw_top.sp   both channels with thresholds, bias and wiring
* ----------------------------------------------------------------------------

.subckt tw_top VDD VSS VIN VREF IBIAS CLK PD SEL_HI2 SEL_HI1 SEL_HI0
+ SEL_LO2 SEL_LO1 SEL_LO0 HI LO

* ------------------------------------------------------------ channels
* HI is high above TH_HI, LO is high below TH_LO
XHI     VDD VSS VIN   THH  IBNH CLK PD HI tw_core
XLO     VDD VSS THL   VIN  IBNL CLK PD LO tw_core

* ------------------------------------------------------------ shared blocks
XTH     VDD VSS VREF PD SEL_HI2 SEL_HI1 SEL_HI0 SEL_LO2 SEL_LO1 SEL_LO0 THH THL tw_thresholds
XBIAS   VDD VSS IBIAS PD IBNH IBNL tw_bias

* ------------------------------------------------------------ wiring estimate
* 100 um runs on Metal2 at about 0.1 fF/um
CWV     VIN   VSS 20f
CWTH    THH   VSS 10f
CWTL    THL   VSS 10f
CWIH    IBNH  VSS 10f
CWIL    IBNL  VSS 10f
CWC     CLK   VSS 20f
.ends tw_top
