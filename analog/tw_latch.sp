* ----------------------------------------------------------------------------
* tw_latch.sp   PMOS-input StrongARM latch with clock buffer
* ----------------------------------------------------------------------------

.subckt tw_latch VDD VSS INP INN CLK PD OUTP OUTN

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
XTAIL    TAIL  CLKB  VDD    VDD  sg13_lv_pmos w=4u    l=0.13u ng=2

* input pair, 2.2 mV um per device puts about 1.3 mV of offset here
XIN_P    FN    INP   TAIL   VDD  sg13_lv_pmos w=16u   l=0.4u  ng=4
XIN_N    FP    INN   TAIL   VDD  sg13_lv_pmos w=16u   l=0.4u  ng=4

* cross-coupled pairs
XCP_P    OUTP  OUTN  FP     VDD  sg13_lv_pmos w=2u    l=0.3u 
XCP_N    OUTN  OUTP  FN     VDD  sg13_lv_pmos w=2u    l=0.3u 
XCN_P    OUTP  OUTN  VSS    VSS  sg13_lv_nmos w=2u    l=0.5u 
XCN_N    OUTN  OUTP  VSS    VSS  sg13_lv_nmos w=2u    l=0.5u 

* reset to ground
XRS_FP   FP    CLKB  VSS    VSS  sg13_lv_nmos w=0.5u  l=0.13u
XRS_FN   FN    CLKB  VSS    VSS  sg13_lv_nmos w=0.5u  l=0.13u
XRS_OP   OUTP  CLKB  VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u
XRS_ON   OUTN  CLKB  VSS    VSS  sg13_lv_nmos w=0.3u  l=0.13u

.ends tw_latch
