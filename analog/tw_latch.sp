* ----------------------------------------------------------------------------
* tw_latch.sp   PMOS-input StrongARM latch with clock buffer
* ----------------------------------------------------------------------------

.subckt tw_latch VDD VSS INP INN CLK PD OUTP OUTN CLKB

* ---------------------------------------------------------------- clock buffer

* clock input, kept small for the bench driver
XCKI_N   CLKN  CLK   VSS    VSS  sg13_lv_nmos w=0.5u  l=0.13u
XCKI_P   CLKN  CLK   VDD    VDD  sg13_lv_pmos w=0.5u  l=0.13u

* evaluate = CLK and not PD
XEV_P1   EVMID PD    VDD    VDD  sg13_lv_pmos w=2u    l=0.13u ng=2
XEV_P2   EVAL  CLKN  EVMID  VDD  sg13_lv_pmos w=2u    l=0.13u ng=2
XEV_N1   EVAL  CLKN  VSS    VSS  sg13_lv_nmos w=0.5u  l=0.13u
XEV_N2   EVAL  PD    VSS    VSS  sg13_lv_nmos w=0.5u  l=0.13u

* latch clock, low during evaluation
XCKB_N   CLKB  EVAL  VSS    VSS  sg13_lv_nmos w=2u    l=0.13u ng=2
XCKB_P   CLKB  EVAL  VDD    VDD  sg13_lv_pmos w=2u    l=0.13u ng=2

* ---------------------------------------------------------------- latch

* tail
* The tail node rises by about 0.6 V at the evaluate edge and the input gates
* follow it through Cgs, so a 30 kOhm source sees a common-mode kick of about
* 0.3 V that settles before the next decision.
XTAIL    TAIL  CLKB  VDD    VDD  sg13_lv_pmos w=4u    l=0.13u ng=2

* input pair, about 1.2 mV of offset from 6.4 um2 each
XIN_P    FN    INP   TAIL   VDD  sg13_lv_pmos w=16u   l=0.4u  ng=4
XIN_N    FP    INN   TAIL   VDD  sg13_lv_pmos w=16u   l=0.4u  ng=4

* cross-coupled pairs, lengths set by matching (about 1.1 mV each)
XCP_P    OUTP  OUTN  FP     VDD  sg13_lv_pmos w=3u    l=0.3u
XCP_N    OUTN  OUTP  FN     VDD  sg13_lv_pmos w=3u    l=0.3u
XCN_P    OUTP  OUTN  VSS    VSS  sg13_lv_nmos w=2u    l=0.5u
XCN_N    OUTN  OUTP  VSS    VSS  sg13_lv_nmos w=2u    l=0.5u

* reset to ground
XRS_FP   FP    CLKB  VSS    VSS  sg13_lv_nmos w=0.5u  l=0.13u
XRS_FN   FN    CLKB  VSS    VSS  sg13_lv_nmos w=0.5u  l=0.13u
XRS_OP   OUTP  CLKB  VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
XRS_ON   OUTN  CLKB  VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u

.ends tw_latch
