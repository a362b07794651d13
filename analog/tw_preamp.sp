* ----------------------------------------------------------------------------
* tw_preamp.sp   bulk-driven PMOS preamplifier, two static stages
* ----------------------------------------------------------------------------

.subckt tw_preamp VDD VSS INP INN IBN PD OUTP OUTN

* ------------------------------------------------------------ power-down
* PD high pulls the mirror gate to VDD, which turns off every tail
XPDINP  PDB PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XPDINN  PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPDOFF  IBN PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* ------------------------------------------------------------ tail mirror
* unit 2u/1u carries 2.5 uA. The mirror gate must settle from VDD within
* ten decisions after PD falls, on 2.5 uA, so its capacitance is kept
* near 0.7 pF: sixteen tail fingers plus the gate capacitor.
XBIAS   IBN  IBN VDD VDD sg13_lv_pmos w=2u l=1u ng=1

* gate held to VDD, with the tails' own Cgs, against supply ripple
XCAP    VDD IBN VDD VDD sg13_lv_pmos w=3u l=3u ng=1

* stage-1 tail, 8 fingers of the bias unit = 20 uA, so that the 10 kOhm
* loads settle in 2.5 ns
XT1     CS1 IBN VDD VDD sg13_lv_pmos w=16u l=1u ng=8

* stage-2 tail, 8 fingers = 20 uA, so that 30 kOhm loads recover from a
* full-scale swing within one clock period
XT2     CS2 IBN VDD VDD sg13_lv_pmos w=16u l=1u ng=8

* ------------------------------------------------------------ stage 1
* Gates at VSS and wells as inputs. Each side is two 25 um2 units in
* wells of their own (ABBA). Larger units slow the recovery of a
* threshold input behind 25 kOhm beyond one clock period.
XM1A    D1 VSS CS1 INP sg13_lv_pmos w=25u l=1u ng=5
XM2A    D2 VSS CS1 INN sg13_lv_pmos w=25u l=1u ng=5
XM2B    D2 VSS CS1 INN sg13_lv_pmos w=25u l=1u ng=5
XM1B    D1 VSS CS1 INP sg13_lv_pmos w=25u l=1u ng=5

* loads 10 kOhm hold the drains near 0.1 V at 10 uA
XR1     D1 VSS VSS rppd w=1u l=38u b=0
XR2     D2 VSS VSS rppd w=1u l=38u b=0

* n-well to substrate, estimate per unit well (10 x 30 um)
CWA1    INP VSS 30f
CWA2    INP VSS 30f
CWB1    INN VSS 30f
CWB2    INN VSS 30f

* ------------------------------------------------------------ stage 2
* D2 is the positive stage-1 output: a higher well starves M1
XM3     OUTN D2 CS2 VDD sg13_lv_pmos w=16u l=1u ng=4
XM4     OUTP D1 CS2 VDD sg13_lv_pmos w=16u l=1u ng=4

* loads 30 kOhm, output common mode near 0.3 V at 10 uA
XR3     OUTN VSS VSS rppd w=0.5u l=57u b=0
XR4     OUTP VSS VSS rppd w=0.5u l=57u b=0

* ------------------------------------------------------------ wiring estimate
CW1     CS1  VSS 10f
CW2     CS2  VSS 5f
CW3     D1   VSS 5f
CW4     D2   VSS 5f
CW5     IBN  VSS 5f

.ends tw_preamp
