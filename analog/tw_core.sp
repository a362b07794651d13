* ----------------------------------------------------------------------------
* tw_core.sp   one comparator channel: preamp, latch, SR stage
* ----------------------------------------------------------------------------

.subckt tw_core VDD VSS INP INN IBN CLK PD OUT
XPRE    VDD VSS INP INN IBN PD AMPP AMPN tw_preamp
XLATCH  VDD VSS AMPP AMPN CLK PD SET RESET tw_latch
XSR     VDD VSS SET RESET PD OUT tw_sr

* wiring estimate
CWP     AMPP  VSS 3f
CWN     AMPN  VSS 3f
CWS     SET   VSS 2f
CWR     RESET VSS 2f
.ends tw_core
