* ----------------------------------------------------------------------------
* tw_bias.sp   NMOS mirror sharing IBIAS between the channels
* ----------------------------------------------------------------------------

* Every branch is a self-cascode: a long bottom device held near triode by
* a wide top device on the same gate. A single long device moved 9 % over
* 0.3 V to 0.9 V of output, the stack moves under 2 %. The input is two
* stacks in parallel, so the ratio is 2:1.
* The gates are kept small (about 100 um2 on IBIAS in all), so that IBIAS
* charges them within about 50 ns after PD falls.

.subckt tw_bias VDD VSS IBIAS PD IBN_HI IBN_LO

* input, two units
xnd1 DIODE  IBIAS VSS   VSS sg13_lv_nmos w=2u  l=8u  ng=1
xcd1 IBIAS  IBIAS DIODE VSS sg13_lv_nmos w=8u  l=1u  ng=1
xnd2 DIODE  IBIAS VSS   VSS sg13_lv_nmos w=2u  l=8u  ng=1
xcd2 IBIAS  IBIAS DIODE VSS sg13_lv_nmos w=8u  l=1u  ng=1

* HI channel output
xnh  FOOT_HI IBIAS VSS     VSS sg13_lv_nmos w=2u  l=8u  ng=1
xch  IBN_HI  IBIAS FOOT_HI VSS sg13_lv_nmos w=8u  l=1u  ng=1

* LO channel output
xnl  FOOT_LO IBIAS VSS     VSS sg13_lv_nmos w=2u  l=8u  ng=1
xcl  IBN_LO  IBIAS FOOT_LO VSS sg13_lv_nmos w=8u  l=1u  ng=1

* power-down, sinks IBIAS and holds the gates near 0 V
xnpd IBIAS PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends tw_bias
