* ----------------------------------------------------------------------------
* tw_thresholds.sp   reference string and two 8:1 tap selectors
* ----------------------------------------------------------------------------

* --------------------------------------------------------------------------
* Tap cells
* --------------------------------------------------------------------------
* Each tap decodes its own code. A select literal is the bit itself where
* the code bit is 0 (NOR3 cells) or 1 (NAND3 cell). Every decoder turns
* its switch off through parallel devices and on through a long series
* stack, so the old tap opens before the new one closes, and a skew of the
* select bits through another code is too short to turn that tap on.

* low taps, 1 to 4: NMOS only
.subckt tw_thresholds_tapn VDD VSS A B C IN OUT
xpa  STACK1 A   VDD    VDD sg13_lv_pmos w=0.5u l=0.3u  ng=1
xpb  STACK2 B   STACK1 VDD sg13_lv_pmos w=0.5u l=0.3u  ng=1
xpc  EN     C   STACK2 VDD sg13_lv_pmos w=0.5u l=0.3u  ng=1
xna  EN     A   VSS    VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xnb  EN     B   VSS    VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xnc  EN     C   VSS    VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* A gate at VDD and a tap under VREF / 4 leave at least 0.8 V of drive.
xns  OUT    EN  IN     VSS sg13_lv_nmos w=1u   l=0.13u ng=1
.ends tw_thresholds_tapn

* middle taps, 5 to 12: transmission gate
.subckt tw_thresholds_tapt VDD VSS VREF A B C IN OUT
xpa  STACK1 A   VDD    VDD sg13_lv_pmos w=0.5u l=0.3u  ng=1
xpb  STACK2 B   STACK1 VDD sg13_lv_pmos w=0.5u l=0.3u  ng=1
xpc  EN     C   STACK2 VDD sg13_lv_pmos w=0.5u l=0.3u  ng=1
xna  EN     A   VSS    VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xnb  EN     B   VSS    VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xnc  EN     C   VSS    VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* PMOS gate on VREF
* The PMOS gate swings between 0 V and VREF, not VDD, so an off gate stays
* above every tap and carries no supply ripple onto the threshold. The
* thick-oxide pull-down is slow, which keeps the break ahead of the make,
* and leaks little from VREF. A longer thin-oxide NMOS would leak more.
xpr  ENR    EN  VREF   VREF sg13_lv_pmos w=1u   l=0.13u ng=1
xnr  ENR    EN  VSS    VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1

* Near their threshold both halves conduct more at these lengths than at
* the minimum (halo implants), and the PMOS leaks less. The widths give a
* worst source impedance of 22.5 kOhm at ss, 1.08 V, -40 C (tap 9), under
* the 25 kOhm limit. Wider gates load the bus, whose charge moves the
* other channel's threshold after a select change. The PMOS well sits on
* VREF, above every tap.
xns  OUT    EN  IN     VSS  sg13_lv_nmos w=2u   l=0.25u ng=1
xps  OUT    ENR IN     VREF sg13_lv_pmos w=4u   l=0.18u ng=1
.ends tw_thresholds_tapt

* high taps, 13 to 16: PMOS only
* The pull-down stack is thick oxide and slow because a transmission-gate
* tap turns its PMOS off through two gates, and this tap must close after
* it.
.subckt tw_thresholds_tapp VDD VSS VREF A B C IN OUT
xpa  ENR    A   VREF   VREF sg13_lv_pmos w=0.5u l=0.13u ng=1
xpb  ENR    B   VREF   VREF sg13_lv_pmos w=0.5u l=0.13u ng=1
xpc  ENR    C   VREF   VREF sg13_lv_pmos w=0.5u l=0.13u ng=1
xna  ENR    A   STACK1 VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
xnb  STACK1 B   STACK2 VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1
xnc  STACK2 C   VSS    VSS  sg13_hv_nmos w=0.6u l=0.45u ng=1

* A tap above 0.8 VREF leaves at least 0.7 V of drive.
xps  OUT    ENR IN     VREF sg13_lv_pmos w=2u   l=0.18u ng=1
.ends tw_thresholds_tapp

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
* Thick oxide, because a thin-oxide switch of the same resistance leaks
* about 0.3 uA from VREF in power-down at the fast, hot corner. About
* 16 Ohm on at ss, 1.08 V, -40 C, which lifts tap 1 by 0.27 mV.
xnpd PDB PD  VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1
xppd PDB PD  VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1
xnsw BOT PDB VSS VSS sg13_hv_nmos w=400u l=0.45u ng=40

* select complements
xnh2 HI2B SEL_HI2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xph2 HI2B SEL_HI2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xnh1 HI1B SEL_HI1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xph1 HI1B SEL_HI1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xnh0 HI0B SEL_HI0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xph0 HI0B SEL_HI0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xnl2 LO2B SEL_LO2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpl2 LO2B SEL_LO2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xnl1 LO1B SEL_LO1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpl1 LO1B SEL_LO1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xnl0 LO0B SEL_LO0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xpl0 LO0B SEL_LO0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* LO selector, taps 1 to 8
xl1  VDD VSS      SEL_LO2 SEL_LO1 SEL_LO0 T1   TH_LO tw_thresholds_tapn
xl2  VDD VSS      SEL_LO2 SEL_LO1 LO0B    T2   TH_LO tw_thresholds_tapn
xl3  VDD VSS      SEL_LO2 LO1B    SEL_LO0 T3   TH_LO tw_thresholds_tapn
xl4  VDD VSS      SEL_LO2 LO1B    LO0B    T4   TH_LO tw_thresholds_tapn
xl5  VDD VSS VREF LO2B    SEL_LO1 SEL_LO0 T5   TH_LO tw_thresholds_tapt
xl6  VDD VSS VREF LO2B    SEL_LO1 LO0B    T6   TH_LO tw_thresholds_tapt
xl7  VDD VSS VREF LO2B    LO1B    SEL_LO0 T7   TH_LO tw_thresholds_tapt
xl8  VDD VSS VREF LO2B    LO1B    LO0B    T8   TH_LO tw_thresholds_tapt

* HI selector, taps 9 to 16
xh9  VDD VSS VREF SEL_HI2 SEL_HI1 SEL_HI0 T9   TH_HI tw_thresholds_tapt
xh10 VDD VSS VREF SEL_HI2 SEL_HI1 HI0B    T10  TH_HI tw_thresholds_tapt
xh11 VDD VSS VREF SEL_HI2 HI1B    SEL_HI0 T11  TH_HI tw_thresholds_tapt
xh12 VDD VSS VREF SEL_HI2 HI1B    HI0B    T12  TH_HI tw_thresholds_tapt
xh13 VDD VSS VREF SEL_HI2 HI1B    HI0B    T13  TH_HI tw_thresholds_tapp
xh14 VDD VSS VREF SEL_HI2 HI1B    SEL_HI0 T14  TH_HI tw_thresholds_tapp
xh15 VDD VSS VREF SEL_HI2 SEL_HI1 HI0B    T15  TH_HI tw_thresholds_tapp
xh16 VDD VSS VREF SEL_HI2 SEL_HI1 SEL_HI0 VREF TH_HI tw_thresholds_tapp
.ends tw_thresholds
