* ----------------------------------------------------------------------------
* tw_bias.sp   NMOS mirror sharing IBIAS between the channels
* ----------------------------------------------------------------------------

* Every branch is a self-cascode: a long bottom device held near triode by
* a wide top device on the same gate. A single long device moved 9 % over
* 0.3 V to 0.9 V of output. The stack stays within 1.6 % of IBIAS / 2 over
* that range at IBIAS of 4 uA to 6 uA. The input is two stacks in
* parallel, so the ratio is 2:1.
* The gates are kept small (108 um2 on IBIAS in all), so that the outputs
* settle within 50 ns after PD falls.
* The top device is long (2 um) because its own output resistance sets the
* error at 0.9 V. One of 8 um by 1 um in four fingers gave 2.5 % at
* ss_cold.

.subckt tw_bias VDD VSS IBIAS PD IBN_HI IBN_LO

* input, two units
* Each unit keeps its own middle node, as drawn. The two carry the same
* current, so the nodes sit at the same voltage.
xnd1 DIODE1 IBIAS VSS    VSS sg13_lv_nmos w=1u  l=3u  ng=1
xcd1 IBIAS  IBIAS DIODE1 VSS sg13_lv_nmos w=12u l=2u  ng=3
xnd2 DIODE2 IBIAS VSS    VSS sg13_lv_nmos w=1u  l=3u  ng=1
xcd2 IBIAS  IBIAS DIODE2 VSS sg13_lv_nmos w=12u l=2u  ng=3

* HI channel output
xnh  FOOT_HI IBIAS VSS     VSS sg13_lv_nmos w=1u  l=3u  ng=1
xch  IBN_HI  IBIAS FOOT_HI VSS sg13_lv_nmos w=12u l=2u  ng=3

* LO channel output
xnl  FOOT_LO IBIAS VSS     VSS sg13_lv_nmos w=1u  l=3u  ng=1
xcl  IBN_LO  IBIAS FOOT_LO VSS sg13_lv_nmos w=12u l=2u  ng=3

* power-down
* The switch keeps sinking IBIAS and holds the mirror gates near 0 V, so
* the bias source never leaves its compliance and needs no recovery when
* PD falls.
xnpd IBIAS PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends tw_bias
