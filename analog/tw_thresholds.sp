* ----------------------------------------------------------------------------
* tw_thresholds.sp   reference string and two 8:1 tap selectors
* ----------------------------------------------------------------------------

* --------------------------------------------------------------------------
* One decoded tap: NAND3 and two inverters drive a transmission gate
* --------------------------------------------------------------------------
.subckt tw_thresholds_tap VDD VSS VREF A B C IN OUT

* enable decode
xna1  ENB    A   STACK1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xna2  STACK1 B   STACK2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xna3  STACK2 C   VSS    VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xpa1  ENB    A   VDD    VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xpa2  ENB    B   VDD    VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xpa3  ENB    C   VDD    VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xni   EN     ENB VSS    VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpi   EN     ENB VDD    VDD sg13_lv_pmos w=1u   l=0.13u ng=1

* PMOS gate drive on VREF
* The PMOS gate swings between 0 V and VREF, not VDD. VREF is above every
* tap, so an off gate stays off, and the overlap of seven off gates on OUT
* no longer couples supply ripple onto the threshold.
xnr   ENR    EN  VSS    VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1
xpr   ENR    EN  VREF   VREF sg13_lv_pmos w=1u   l=0.13u ng=1

* pass gate
* Both halves are near threshold for a tap around VDD/2 at ss, 1.08 V,
* -40 C. This width keeps string plus gate at 20.4 kOhm there, under the
* 25 kOhm limit. Wider gates add drain capacitance that slows settling.
* The PMOS well sits on VREF, which no tap exceeds, so that its drain
* junctions do not carry supply ripple onto the threshold.
xnp   OUT    EN  IN     VSS sg13_lv_nmos w=20u  l=0.13u ng=10
xpp   OUT    ENR IN     VREF sg13_lv_pmos w=20u  l=0.13u ng=10
.ends tw_thresholds_tap

* --------------------------------------------------------------------------
* 8:1 selector, IN0 chosen by code 000
* --------------------------------------------------------------------------
.subckt tw_thresholds_mux VDD VSS VREF S2 S1 S0 IN0 IN1 IN2 IN3 IN4 IN5 IN6 IN7 OUT

* select complements
xn2 S2B S2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xp2 S2B S2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xn1 S1B S1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xp1 S1B S1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xn0 S0B S0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xp0 S0B S0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* tap gates
xt0 VDD VSS VREF S2B S1B S0B IN0 OUT tw_thresholds_tap
xt1 VDD VSS VREF S2B S1B S0  IN1 OUT tw_thresholds_tap
xt2 VDD VSS VREF S2B S1  S0B IN2 OUT tw_thresholds_tap
xt3 VDD VSS VREF S2B S1  S0  IN3 OUT tw_thresholds_tap
xt4 VDD VSS VREF S2  S1B S0B IN4 OUT tw_thresholds_tap
xt5 VDD VSS VREF S2  S1B S0  IN5 OUT tw_thresholds_tap
xt6 VDD VSS VREF S2  S1  S0B IN6 OUT tw_thresholds_tap
xt7 VDD VSS VREF S2  S1  S0  IN7 OUT tw_thresholds_tap
.ends tw_thresholds_mux

* --------------------------------------------------------------------------
* Block
* --------------------------------------------------------------------------
.subckt tw_thresholds VDD VSS VREF PD SEL_HI2 SEL_HI1 SEL_HI0 SEL_LO2 SEL_LO1 SEL_LO0 TH_HI TH_LO

* string, 16 x 3.125 kOhm, tap 16 is VREF
* A 23.9 um segment reads 3.125 kOhm with its two contact heads.
xr16 VREF T15 VSS rppd w=2u l=23.9u b=0
xr15 T15  T14 VSS rppd w=2u l=23.9u b=0
xr14 T14  T13 VSS rppd w=2u l=23.9u b=0
xr13 T13  T12 VSS rppd w=2u l=23.9u b=0
xr12 T12  T11 VSS rppd w=2u l=23.9u b=0
xr11 T11  T10 VSS rppd w=2u l=23.9u b=0
xr10 T10  T9  VSS rppd w=2u l=23.9u b=0
xr9  T9   T8  VSS rppd w=2u l=23.9u b=0
xr8  T8   T7  VSS rppd w=2u l=23.9u b=0
xr7  T7   T6  VSS rppd w=2u l=23.9u b=0
xr6  T6   T5  VSS rppd w=2u l=23.9u b=0
xr5  T5   T4  VSS rppd w=2u l=23.9u b=0
xr4  T4   T3  VSS rppd w=2u l=23.9u b=0
xr3  T3   T2  VSS rppd w=2u l=23.9u b=0
xr2  T2   T1  VSS rppd w=2u l=23.9u b=0
xr1  T1   BOT VSS rppd w=2u l=23.9u b=0

* foot switch
* About 12 Ohm on at ss, 1.08 V, -40 C, which lifts tap 1 by 0.2 mV. The
* length is minimum because longer devices of this kit leak more when off.
xnpd PDB PD  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xppd PDB PD  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1
xnsw BOT PDB VSS VSS sg13_lv_nmos w=60u  l=0.13u ng=12

* selectors
xhi VDD VSS VREF SEL_HI2 SEL_HI1 SEL_HI0 T9 T10 T11 T12 T13 T14 T15 VREF TH_HI tw_thresholds_mux
xlo VDD VSS VREF SEL_LO2 SEL_LO1 SEL_LO0 T1 T2  T3  T4  T5  T6  T7  T8   TH_LO tw_thresholds_mux
.ends tw_thresholds
