* ----------------------------------------------------------------------------
* tw_core.sp   one comparator channel: preamp, latch, SR stage
* ----------------------------------------------------------------------------

.subckt tw_core VDD VSS INP INN IBN CLK PD OUT
XPRE    VDD VSS INP INN IBN PD EQ AMPP AMPN tw_preamp
XLATCH  VDD VSS AMPP AMPN CLK PD SET RESET CLKB tw_latch
XSR     VDD VSS SET RESET PD CLKB OUT EQ tw_sr
.ends tw_core
