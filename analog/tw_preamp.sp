* ----------------------------------------------------------------------------
* tw_preamp.sp   bulk-driven PMOS preamplifier, two static stages
* ----------------------------------------------------------------------------

.subckt tw_preamp VDD VSS INP INN IBN PD EQ OUTP OUTN

* ------------------------------------------------------------ power-down
* PD high pulls the mirror gate to VDD, which turns off every tail
XPDINP  PDB  PD   VDD  VDD  sg13_lv_pmos w=0.6u l=0.13u ng=1
XPDINN  PDB  PD   VSS  VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
XPDOFF  IBN  PDB  VDD  VDD  sg13_lv_pmos w=1u   l=0.13u ng=1

* ------------------------------------------------------------ tail mirror
* unit 2u/1u carries 2.5 uA. The mirror gate must settle from VDD within
* a few decisions after PD falls, on 2.5 uA, so its capacitance is kept
* small: eight tail fingers plus the gate capacitor.
XBIAS   IBN  IBN  VDD  VDD  sg13_lv_pmos w=2u   l=1u   ng=1

* gate held to VDD, with the tails' own Cgs, against supply ripple
XCAP    VDD  IBN  VDD  VDD  sg13_lv_pmos w=3u   l=3u   ng=1

* stage-1 tail, 4 units = 10 uA
XT1     CS1  IBN  VDD  VDD  sg13_lv_pmos w=8u   l=1u   ng=4

* stage-2 tail, 4 units = 10 uA
XT2     CS2  IBN  VDD  VDD  sg13_lv_pmos w=8u   l=1u   ng=4

* ------------------------------------------------------------ stage 1
* Thick-oxide pair, gates at VSS and wells as inputs. Its body effect is
* three times that of the thin-oxide device (gm/gmb 1.6 to 2.7), which
* sets the gain from the wells. Each side is two 50 um2 units in wells of
* their own (ABBA). The card takes fingers of 10 um at most.
XM1A    D1   VSS  CS1  INP  sg13_hv_pmos w=50u  l=0.5u ng=5
XM2A    D2   VSS  CS1  INN  sg13_hv_pmos w=50u  l=0.5u ng=5
XM2B    D2   VSS  CS1  INN  sg13_hv_pmos w=50u  l=0.5u ng=5
XM1B    D1   VSS  CS1  INP  sg13_hv_pmos w=50u  l=0.5u ng=5

* loads 31.5 kOhm at 5 uA a side: drains at 0.16 V, at most 0.18 V at ff
* with wcs resistors, where the pair is still saturated with its wells
* at 0 V
XR1     D1   VSS  VSS  rppd w=1u l=120u b=0
XR2     D2   VSS  VSS  rppd w=1u l=120u b=0

* drain clamps
* A side that carries the whole tail rises to about 0.38 V with wcs
* resistors. These diodes take the excess above about 0.3 V at 105 C, so
* the drain-well junction of an input unit in full overdrive stays
* reversed or nearly so. At the normal 0.16 V they carry under 1 % of
* the load current.
XC1     D1   D1   VSS  VSS  sg13_lv_nmos w=2u   l=0.5u ng=1
XC2     D2   D2   VSS  VSS  sg13_lv_nmos w=2u   l=0.5u ng=1

* equaliser
* EQ is asserted only after the latch has decided and falls with CLK, so
* both stages start every reset phase from balance and never have to
* recover from a full swing.
XEQ1    D1   EQ   D2   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1

* ------------------------------------------------------------ stage 2
* D2 is the positive stage-1 output: a higher well starves M1
XM3     OUTN D2   CS2  VDD  sg13_lv_pmos w=12u  l=1u   ng=2
XM4     OUTP D1   CS2  VDD  sg13_lv_pmos w=12u  l=1u   ng=2

* loads
* Each side is a diode and a device gated by the other output, on a shared
* rppd source resistor of 12.6 kOhm. The diode sets the output common mode
* at VGS + I RS, 0.19 V to 0.41 V over the corners, which moves by about
* 20 mV when IBIAS is 20 % high where I R on rppd loads moved 80 mV. The
* cross device cancels 12/16 of the diode's conductance for the
* differential signal, and RS divides both the rest and the current that
* the devices' threshold mismatch injects by 1 + gm RS, about three at tt.
* The ratio must stay below one under mismatch, or the stage latches
* (stage2_hysteresis bench).
XND3    OUTN OUTN LSN  VSS  sg13_lv_nmos w=16u  l=0.5u ng=5
XND4    OUTP OUTP LSP  VSS  sg13_lv_nmos w=16u  l=0.5u ng=5
XNX3    OUTN OUTP LSN  VSS  sg13_lv_nmos w=12u  l=0.5u ng=5
XNX4    OUTP OUTN LSP  VSS  sg13_lv_nmos w=12u  l=0.5u ng=5
XRS3    LSN  VSS  VSS  rppd w=1u l=48u b=0
XRS4    LSP  VSS  VSS  rppd w=1u l=48u b=0

XEQ2    OUTP EQ   OUTN VSS  sg13_lv_nmos w=1u   l=0.13u ng=1

.ends tw_preamp
