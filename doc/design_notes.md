# tetrel-window design notes

## 1. Body effect of the input device

Each side of the stage-1 pair is two thick-oxide sg13_hv_pmos units (w = 50 um, l = 0.5 um, 5 fingers) at 7.5 uA, gate at 0 V and drain at 0.15 V. The operating point below comes from the body_effect bench (`make bench BENCH=body_effect CORNER=...`, schematic, nominal devices). The source voltage is the common-source node of stage 1.

| Corner | Well (V) | gm/gmb | gm/I (1/V) | Source (V) |
|---|---|---|---|---|
| tt, 1.20 V, 27 C | 0 | 1.62 | 19.1 | 0.388 |
| tt | 0.6 | 2.13 | 20.4 | 0.595 |
| tt | 1.20 | 2.54 | 21.1 | 0.774 |
| ss_cold, 1.08 V, -40 C | 0 | 1.64 | 22.8 | 0.480 |
| ss_cold | 0.6 | 2.11 | 24.1 | 0.688 |
| ss_cold | 1.08 | 2.43 | 24.7 | 0.834 |
| ff_hot, 1.32 V, 105 C | 0 | 1.59 | 15.6 | 0.278 |
| ff_hot | 0.6 | 2.14 | 17.1 | 0.485 |
| ff_hot | 1.32 | 2.66 | 17.9 | 0.695 |

The thin-oxide sg13_lv_pmos of the first build (two units of w = 25 um, l = 1 um a side at 10 uA, drain at 0.1 V, the same bench in its earlier revision) gave gm/gmb of 3.9 to 4.5 with the well at 0 V and 6.9 to 7.1 with the well at the supply, so the thick-oxide device has about three times its body effect. The lowest common source (0.278 V at ff_hot with the well at 0 V) leaves 0.14 V across a pair device whose drain sits at 0.14 V. The highest (0.834 V at ss_cold with the well at 1.08 V) leaves 0.25 V for the tail.

## 2. Design failures

Each entry gives the run that showed the failure, its cause and the fix.

### 2.1 Stage-2 recovery longer than a clock period

The delay bench at tt (schematic) first gave no decision at all at the judged edges, so the figure was the whole period (20 ns). Stage 2 had 10 uA in 60 kOhm loads driving the latch inputs (about 130 fF), a time constant near 8 ns. After a full opposite overdrive its outputs swung 0.75 V apart and needed about 35 ns to come back to the sign of a 5 mV input. The stage-2 tail was doubled to 20 uA and the loads halved to 30 kOhm, which keeps the 0.3 V output common mode and halves the time constant. The delay at tt then became 1.17 ns.

### 2.2 Threshold input settling behind 25 kOhm

With 100 um2 of input device a side, the delay bench at ss_cold still missed both supply-side edges (20 ns). When the signal well stepped from 0 V to the supply, the common source rose by 0.13 V, and the source-to-well capacitance of the other side kicked the threshold well by 14 mV. Behind 25 kOhm and about 0.5 pF, that kick took longer than the 18 ns before the judged edge to fall below the 5 mV input. The input units were halved to 25 um2 (50 um2 a side), which halves the time constant. The delay at ss_cold became 1.99 ns. The cost is offset: the pair now refers about 3.1 mV instead of 2.2 mV near the supply.

### 2.3 Bias too slow after power-down

The top bench at tt (schematic) gave seven wrong outputs. With the input dark, LO was still low at the twelfth and thirteenth decisions after PD fell, and those in-window decisions cleared LOS four decisions early. PD holds the tail mirror gate at VDD, and after the release the 2.5 uA of IBN alone must pull it down by one Vsg. The gate carried 2.2 pF of tail devices (sixteen 8 um2 units) and 3.5 pF of bypass capacitor, which is about 1.5 us of slewing. The tail units were cut to 2 um2 (2u/1u, same current density) and the bypass capacitor to 9 um2, so the gate holds about 0.7 pF and settles in about 0.2 us, and the tails' own gate capacitance to VDD now does most of the bypassing. The latch also evaluates once when PD falls while CLK is high, and since the debounce ignores that decision, the bench no longer judges it.

### 2.4 Ripple shift at 250 MHz

The ripple bench at tt, 250 MHz (schematic) gave a worst shift of 2.56 mV against the limit of 2 mV, on the middle taps of the string, so the ripple reached the tap node through the selector. The gates of the seven off PMOS devices and of the on NMOS device of the 20 um transmission gates sat at VDD, which put roughly 0.1 pF from VDD onto a node of up to 12.5 kOhm, and the drain and source junctions, the largest part of what the tap node sees, lay in wells on VDD. The wells were first moved to VREF, above every tap. That gave 1.875 mV at 250 MHz but 2.375 mV at 10 MHz, where the shift followed the slope of the supply with a time constant of about 1.2 ns, a current of C dV/dt through the gate overlap of the off PMOS devices. Each tap now has a second inverter, on VREF, that drives its PMOS gate between 0 V and VREF, so an off gate sits at a quiet node above every tap. The worst source impedance stayed at 19.7 kOhm (check_thresholds, ss_cold) against the 25 kOhm of the delay and offset benches, and the ripple bench (schematic) gave 0.625 mV at every corner at 10 MHz, and 0.625 mV at tt and 0.875 mV at ff_hot at 250 MHz. The bench steps the ripple phase at the start of each slot, 38 ns before the judged edge, and is kept so, because a one-off variant with a continuous phase gave less (1.875 mV against 2.375 mV, second attempt, tt, 10 MHz).

### 2.5 Offset at ff_hot

The offset bench at ff_hot (schematic of the first build, 20 fixed-seed samples at each common mode) gave a sigma of 11.3 mV near ground, 13.4 mV at 0.3025 V and, once the search window was widened from ±30 mV to ±60 mV, 19.4 mV at VDD - 7.5 mV, against the limit of 8 mV. Sample by sample the ff_hot offsets were 2.1 to 2.7 times those at tt. The gain from the wells to the latch inputs (check_preamp, schematic, nominal devices) was 1.68 near ground and 1.03 near the supply at tt, 2.56 and 1.67 at ss_cold, and 1.06 and 0.64 at ff_hot, so the latch's own offset reached the input almost undivided. With the latch's mismatch switched off, sample 8 at ff_hot and 0.3025 V moved from +20.6 mV to +0.4 mV (one-off copies of the deck, not kept). Latch input devices of twice the width gave 10.8 mV and cross-coupled devices of four times the area 15.9 mV against 13.4 mV, and a larger stage-2 gain kept stage 2 from recovering from full overdrive within a period in the delay bench at ss_cold. The second build follows the revised plan (design review, section 3). Stage 1 is four thick-oxide units with rppd loads of about 16 kOhm (w = 1 um, l = 60 um), which hold the drains near 0.16 V, where the pair stays saturated at ff_hot with its wells at 0 V (stage-1 source-drain voltage 0.15 V). NMOS diode clamps hold the drain of a side that carries the whole tail at 0.24 V at ff_hot, 0.29 V at tt and 0.33 V at ss_cold, and stage 2 is a pair of sg13_lv_pmos (w = 12 um, l = 1 um) with 40 kOhm loads. An NMOS switch across the outputs of each stage, turned on by the SR stage once the latch has decided and off when CLK falls, starts every evaluation from balance, so the larger loads never recover from a full swing. The gain to the latch became 7.23 near ground and 4.99 near VDD at tt, 11.5 and 8.00 at ss_cold, and 3.70 and 2.64 at ff_hot, and the offset at ff_hot 2.95 mV to 4.17 mV (section 3). The measurement code no longer takes a singular matrix that ngspice meets and passes during gmin stepping as a failure.

### 2.6 Thick-oxide units and the threshold kick

The first thick-oxide units were w = 50 um and l = 1 um, as in the plan. The delay bench (`signoff sim ... delay --corner CORNER`, schematic) met the ground-side edges (1.1 ns at tt, 2.14 ns at ss_cold, 0.79 ns at ff_hot) but gave no decision at the supply-side edges. When the signal well steps from 0 V to the supply, the common source rises, and the source-to-well capacitance of the threshold side kicks its well, which lies behind 25 kOhm, past the 5 mV input. The units were shortened to l = 0.5 um, which halves that capacitance, and the supply-side delay became 1.15 ns at tt, 2.21 ns at ss_cold and 0.82 ns at ff_hot. The same runs cover the steps from full overdrive to 5 mV either side of a threshold of 0.5 V behind 25 kOhm (1.07 ns to 1.12 ns at tt, 2.07 ns to 2.17 ns at ss_cold, 0.75 ns to 0.80 ns at ff_hot).

### 2.7 Wake-up margin after PD

The top bench at tt (schematic) of the first build gave HI and LO right from the tenth decision after PD fell, while the debounce counts from the eleventh, so the margin was one decision. A one-off transient of the bias and one preamp (not kept in the project) showed that the NMOS mirror of tw_bias held 768 um2 of gate on IBIAS, which the 5 uA input current took about 100 ns to charge before the 2.5 uA of IBN started to pull the tail mirror gate down from VDD. The bias devices were scaled to a quarter of their length and width (bottom devices 2 um by 8 um, top devices 8 um by 1 um, the same ratios), about 100 um2 in all, and the output currents still move by under 1.6 % from 0.3 V to 0.9 V at every corner (check_bias bench). The top bench now also takes the wake-up from the tail mirror gates, because an unbiased latch can give the right answer by chance. The figures are in section 3.

### 2.8 Run time of the top bench

With the thick-oxide core the top bench took 296 CPU s at tt and 333 CPU s at ss_cold (`make bench BENCH=top`, schematic), over the 300 s that one run of a bench may take. The step limit was raised from 0.1 ns to 1 ns and the relative tolerance of that deck alone from 1e-4 to 5e-4. The run at ss_cold then took 157 CPU s, the decisions were unchanged, and the supply current moved by 0.1 % at most (144.03 uA against 143.89 uA at ff_hot).

### 2.9 Coupling in the first drawing of the core

The first drawing passed DRC and LVS, but the core bench on its extraction (`signoff sim signoff/tw_core.toml core --corner ff_hot`) got two of its eight decisions wrong, the -5 mV ones at 0.6 V and just under the supply, which the schematic got right. A decision that followed a +5 mV one needed 5 mV to 8 mV the other way. Switching nets coupled into the stage-1 drains behind 16 kOhm (4.0 fF from the latch node FN to D2 and 2.4 fF to D1, 2.2 fF from FP to D1, and about 1 fF from nets of the SR stage), and the latch inputs were unequal (AMPP 15.3 fF, AMPN 20.7 fF, with 6.7 fF from AMPP to D2), so the latch's kick reached stage 1 unequally. The core was redrawn with the stage-1 drains and stage-2 outputs on shielded tracks of equal length and the latch in mirror-image blocks (section 9). The stage-1 drains now couple at most 0.04 fF to any switching net, every difference above 0.25 fF between the members of a pair lies inside the devices (section 9.2), and the core bench got every decision right at tt, ss_cold and ff_hot. The decision after a +5 mV one then turned at +0.5 mV to +1.0 mV, close to the static offset of 0.64 mV to 0.76 mV that the offset bench gives at ff_hot with nominal devices. When the input-well junctions were added (27.35 fF a well, section 9.1), the delay bench made no decision at the supply-side judged edges at every corner, because INP and INN ran side by side (7.8 fF between them) and the rail-to-rail swing of INP through 2 kOhm kicked INN behind 25 kOhm. A VSS track now runs between them, and 0.08 fF remains.

### 2.10 Supply current of the extracted core

With every bench on the extracted core, the top bench gave a supply current of 149.5 uA at tt (`signoff sim signoff/tetrel_window.toml top --corner tt`), against 132.6 uA on the schematic and a limit of 150 uA. The wiring of the drawn latch and SR stage adds about 8 uA a channel of switching current at 50 MHz. The stage-1 tail was cut from eight units to six (20 uA to 15 uA) and its loads lengthened from 60 um to 80 um, so that the drains stay at 0.16 V and the gain from the wells stays about the same. The check_preamp bench then gave a gain to the latch of 7.58 near ground and 5.28 near VDD at tt, 12.2 and 8.54 at ss_cold, and 3.69 and 2.68 at ff_hot, against 7.23, 4.99, 11.5, 8.00, 3.70 and 2.64 before, and the full-overdrive drain at ff_hot fell from 0.24 V to 0.23 V. The supply current became 138.8 uA at tt. The other figures after that change are in the README.

### 2.11 Setup slack of the debounce

The first flow runs (`signoff sim signoff/tetrel_window.toml flow --corner tt`) gave a setup slack of -0.864 ns at the slow corner and -0.405 ns at the fast one. The constraints let HI and LO change up to 10 ns after the rising edge, which is the falling edge where they are sampled. HI and LO are now constrained to settle within the 4 ns that the delay row bounds at 5 mV of overdrive, and the slack became 3.97 ns and 4.49 ns (section 7.3).

### 2.12 Model thresholds at time zero

The logic bench at first saw HI = 1 with VIN at 0.5 V, because the model computed its thresholds in an `always @*` block, which runs only when an input changes, so inputs given at time zero left both thresholds at 0 V. The thresholds are now continuous assignments.

### 2.13 Supply current of the debounce

The power estimate of the routed debounce (section 7.3) was 53.5 uW with 10 flops, about 45 uA at 1.2 V, against the 10 uA that the power budget gives bias and logic together. Since the debounce synchronises the selects it has 30 flops, and the estimate is 127 uW, about 106 uA: 67 % in the registers and 26 % in the clock tree, most of it at every clock edge whether a flop changes or not. On transistors the routed netlist drew 55 uA at tt in a steady stretch (section 7.4). Every flop now takes its clock from the kit's clock gate, which passes only the edges at which some flop would change, and a steady stretch draws 1.6 uA at tt (section 2.28).

### 2.14 Select change on a shared string

A change of SEL_LO from 000 to 111 pulled TH_HI 43.6 mV low at the next rising edge and 9.7 mV low at the one after (select_lo_below bench, ss_cold, first selector), so HI was wrong twice with VIN 5 mV below TH_HI and SEL_HI unchanged. Each bus carried 260 fF to 380 fF of 20 um transmission gates, and moving it across half of VREF drew its charge out of the one string that feeds both selectors. The selectors were redrawn as one decoded tap cell a tap with small switches (NMOS alone on taps 1 to 4, NMOS and PMOS on taps 5 to 12, PMOS alone on taps 13 to 16), which carry 30 fF to 70 fF a bus, and TH_HI then moved 17.8 mV and 0.8 mV at the same two edges. Switches of twice, 1.5 times and half the width gave 26.2 mV, 17.6 mV and 20.9 mV, so the floor is the core's threshold input (172 fF to 183 fF, AC at ss_cold, not the 55 fF of its well junctions alone) behind 13 kOhm to 14 kOhm of string. The first decisions after a change are therefore declared invalid in the datasheet, and the debounce takes the selects and ignores the decision in progress at a change and the three after it (section 2.24).

### 2.15 Selector leakage at 105 C

The tap error reached 2.75 mV at ff_hot at tap 8 (check_thresholds, first selector). With both selects at 7 the HI bus sits at VREF, and the seven off PMOS gates, whose gates and wells are on VREF, leaked 44 nA to 75 nA each from VREF into taps 9 to 15 (436 nA in all) with their source-gate voltage at zero, which lifted the lower half of the string. The PMOS switches are now 0.18 um long, which leaks 1.7 nA/um against 3.75 nA/um at 0.13 um and carries 1.56 times the on-current at ss_cold, and they are narrower, and taps 13 to 16 have no NMOS. The worst tap error of the block is now 0.33 mV at ff_hot and 0.38 mV at the crossings.

### 2.16 Leakage of the string's foot switch

In power-down the 60 um thin-oxide foot switch leaked 0.30 uA from VREF at ff_hot. A thick-oxide NMOS of 400 um / 0.45 um has the same 16 Ohm on at ss_cold and leaks about 9 nA off at ff_hot. The block now draws 56 nA from VDD and 8 nA from VREF in power-down at ff_hot by an operating point of its schematic (check_thresholds), and in the CI run of revision 2cca31c the extracted IP drew 13 nA from VREF in power-down at ff_hot, with 35 nA of the block's VDD current (pd_current bench).

### 2.17 Power-down current of the cores

With PD high and the clock running each core still draws 0.65 uA (tt) to 0.87 uA (ff_hot) from VDD (pd_current bench, extracted), about 11 fF switched at every clock period in the clock input gates of the latch, which PD does not stop. With the clock stopped a core draws 0.14 uA at ff_hot. Gating the clock input with PD changes the drawn core, which the power work redraws, so this stays open, and the datasheet asks for the clock to be stopped in power-down.

### 2.18 Break-before-make of the first decoders

The first flat decoders, with thin-oxide pull-downs throughout, turned tap 16 on 61 ps before tap 9 was off when SEL_HI went from 000 to 111 at ss_cold. Longer thin-oxide pull-downs fixed the order but raised the leakage from VREF to 76 nA at ff_hot, because the kit's thin-oxide NMOS leaks more at longer lengths (6.5 nA at 0.3 um against 0.9 nA at 0.13 um for w = 0.3 um). The pull-downs on VREF are now thick-oxide devices and the NOR3 PMOS stacks are 0.3 um long. Every gap between the old switch turning off and the new one turning on is at least 140 ps at ss_cold and ff_hot, and a skew of 50 ps between the select bits through code 000 lifts the gate of tap 1 to 0.06 V at most.

### 2.19 Bias row with split top devices

The first drawing of the bias split each top device into four fingers, and the output error reached 2.08 % at tt and 2.49 % at ss_cold (bias bench, schematic and extracted alike), because 2 um fingers moved the foot of the self-cascode to 0.18 V and cut its output resistance. The old sizes also reached 2.25 % at ff_hot with IBIAS at 6 uA. Each unit is now a 1 um / 3 um bottom device under a 12 um / 2 um top device in three fingers, which gives 1.22 %, 0.86 % and 1.57 % over 0.3 V to 0.9 V and IBIAS of 4 uA to 6 uA, and wakes within 44 ns to 51 ns after PD falls (62 ns to 83 ns before).

### 2.20 Dummy loads of the clock tree

With the selects synchronised the debounce grew to 30 flops, and the flow stopped on parasitics missing on five nets. The clock tree synthesis had inserted five dummy load cells to balance the tree, whose outputs float and have no parasitics. `flow/config.mk` now passes -dont_use_dummy_load to the clock tree step.

### 2.21 Processor time of the ripple and offset searches

With the thresholds extracted one ripple run took 386 CPU s at ff_hot and 250 MHz on a loaded machine, against 300 s for one run. Three changes were made (section 5.2). KLU solves each time point of the ripple and top benches about a fifth faster than the Sparse solver with the same trips, but with KLU 4 of 16 offset searches at ss_cold then stopped with too many iterations at the first read. Once every search paused first before the first edge (section 2.22), KLU ran all 160 searches of the offset bench at ss_cold with the same sigma at every common mode as the CI run of revision 2cca31c, in 974 CPU s (`make bench BENCH=offset CORNER=ss_cold`, extracted), and the offset bench now uses it. The offset search itself became one transient with one decision a trial (section 5.1), which took a search from about 10 s to about 7 s at ss_cold.

### 2.22 Too many iterations at the first pause of a search

The first CI run with the one-transient offset search lost 67 of its 480 searches: ngspice reported "too many iterations without convergence" at the first pause and the measurement code voided the run. The report came at the first pause wherever that pause lay, even 0.1 ns into the transient before anything moved, and every later pause of the same run was clean, with all ten trials printed. It is the last code of the operating point, whose gmin stepping completed, handed back at the first pause. The search now pauses once at 0.1 ns before the first edge, and only that pause may carry the code (unit tests). Forty searches at tt (`signoff sim signoff/tetrel_window.toml offset --corner tt --at cm=0.0025,vdd-0.0075 --samples 20`) then all gave a figure, 11 of them past that code, with sigmas of 1.30 mV and 2.04 mV.

### 2.23 Two layout builds at once

A CI run on a clean clone of revision 3d623c0 failed at the faults of tw_core: the build of stage2_gates_crossed stopped in the kit's PCell library with FileNotFoundError on pnpMPA_code_pre.py in the temporary folder, and KLayout then failed in the core's layout script. The library writes each preprocessed PCell module into the temporary folder under a fixed name and deletes it after loading, and the sign-off command builds the two faults of tw_core at the same time, so each build could delete the other's files. Every KLayout run that the Makefile starts (the three layout scripts and the pictures) now gets a temporary folder of its own through TMPDIR, removed when its shell exits. The project's rule script reads GDS files with the klayout Python module and does not load the kit's PCells. `make fault-repeats FAULT_CONFIGS=signoff/tw_core.toml` then ran the fault check of tw_core ten times in a row with no failure (section 8).

### 2.24 Select change just before a decision

Every select change of the benches fell 2 ns after a rising edge, and the datasheet declared invalid only the first decision of the other channel after a change. A change of SEL_LO from 000 to 111 0.3 ns before a rising edge, with VIN 5 mV below TH_HI, left the first decision right and made the second wrong at all three corners. The change pulls TH_HI down by up to 112 mV within 4 ns at ss_cold, and the tap returns with a time constant of about 9.5 ns, the string's 12 kOhm at the tap against both buses and both core inputs, so it is still 4.7 mV low 30 ns after the change (select_lo_jumps_below, ss_cold, extracted, revision bf1bd40). The second decision comes 20.3 ns after a change just before a rising edge and 30 ns after one at the falling edge. The select-change benches now move each select at four phases of the clock, and the datasheet declares the first two decisions of both channels invalid after any change (datasheet, section 11), which the debounce's window of three decisions covers wherever the change falls. A shorter settling would take a lower string impedance, which costs string current, or less capacitance on the buses, whose floor is the core's threshold input (section 2.14). In the walk benches a change whose first decision comes within half a period gets one decision more, because at ss_cold TH_HI still moved by 1.1 mV between the last two decisions after a step at the falling edge.

### 2.25 Wake-up of the bias under mismatch

The bias bench took the wake-up after PD as the last crossing of 2.45 uA, 98 % of IBIAS / 2, by each output. Under mismatch an output that settles below that level never crosses it, and the measure failed in 37 to 89 of 300 samples a corner, which voided those runs. The bench now measures each output against 98 % of its own value at the end of the transient. All 900 samples of `make bias-mismatch` then ran, and the nominal wake-up reads 48.0 ns at tt, 44.7 ns at ss_cold and 53.8 ns at ff_hot.

### 2.26 Stage-2 output common mode and the bias current

Stage 2 ran 10 uA a side into rppd loads of 40 kOhm, so its output common mode was I R, about 0.40 V at ss_cold, and followed IBIAS. The PMOS-input latch slows steeply as its input common mode rises at 1.08 V and -40 C, and the delay at 5 mV reached 4.32 ns at ss_cold with IBIAS at 6 uA (design review, F2). A schematic sweep gave 1.70 ns, 2.06 ns and 2.73 ns at 4 uA, 5 uA and 6 uA. Each stage-2 load is now an NMOS diode beside an NMOS gated by the other output, on a shared rppd source resistor, and the output common mode is the diode's VGS plus I RS, which moves by about 20 mV for 20 % of IBIAS where I R moved 80 mV. The extracted core then gave 2.49 ns, 2.59 ns and 2.74 ns at ss_cold for 4 uA, 5 uA and 6 uA (`signoff sim signoff/tetrel_window.toml delay --corner ss_cold --at ibias=...`, revision c2bdf54). The loads were reviewed before they were drawn (design review, section 7).

The first loads had no source resistor, a cross device of 14/16 of the diode and 5 uA of stage-2 current. At the falling edge the latch's reset kicked both outputs about 0.5 V below ground, where the diodes are off and only the tail current recharges them, so the output common mode at the next rising edge was 0.17 V at 4 uA and 0.33 V at 6 uA (ss_cold, schematic). Stage 2 went back to 10 uA. With 10 uA and the cross device at 14/16 the offset at ff_hot near the supply was 8.16 mV on the extracted core (20 samples), over the specification's 8 mV, where the rppd loads had given 3.36 mV. On the schematic, with source resistors of 8.4 kOhm, latch pairs of a half and a quarter of the width or of twice the length, load devices of twice the length and longer stage-1 loads gave 5.1 mV to 6.2 mV (20 or 40 samples at ff_hot), none better than the latch pair of the full width (5.11 mV), and more source degeneration helped: 12.6 kOhm under each side, with the cross device at 12/16, gave 5.51 mV (`signoff sim ... offset --corner ff_hot --samples 20 --at cm=vdd-0.0075`, extracted). The latch input pair kept its 16 um.

### 2.27 Supply current of the whole IP

The whole IP drew 138.6 uA at tt without the debounce, and the routed debounce about 55 uA more (section 7.4), against about 100 uA in the power budget. Three attempts were made on the channels. Stage 1 at 10 uA with longer loads and stage 2 at 10 uA on the loads of section 2.26 brought the top bench to 108.8 uA at tt, and the clock gate of the debounce brought its steady current to 1.6 uA, so the whole IP draws 110.4 uA (top bench, extracted, CI run of revision cc918f2), and 110.3 uA with the top bench of section 2.30 (CI run of revision f3de47b). A latch input pair of half the width saved 2.5 uA a channel on the schematic and was not kept, because the offset at ff_hot rose to 5.51 mV against 5.11 mV with the full pair (40 samples, schematic). Stage 2 at 5 uA was not kept, because its output common mode at the decision edge followed IBIAS (section 2.26). The stretch row ip_current stays open at 110.3 uA.

### 2.28 Clock gate of the debounce

The first gated debounce read 7.9 uA in a steady stretch, because the measured window started 1 ns before the rising edge, where the last gated clock pulse was still falling. The windows now start 1.5 ns after the edge, before the inputs move at 2 ns. An inverter from CLK into the clock gate left 1.12 uA with PD high and CLK running at tt, and the gate's clock input is now the NAND of CLK and not-PD, which PD holds still (0.03 uA). The first gated RTL passed the RTL benches and broke every other Icarus compile, because the instantiated kit cell had no model there, so the kit's cell models are now compiled with the RTL everywhere.

### 2.29 KLU and the cross-coupled loads

With the new stage-2 loads the top bench took 12 minutes at tt against about 2 minutes before. Over the first 150 ns KLU needed 15,358 Newton iterations for 885 time points, the Sparse solver 2,551, and the count moved between 2,700 and 29,600 with small changes to the deck, such as the current probes. The top deck now uses the Sparse solver, and the whole bench took 330 s at ss_cold, the transistor run of the debounce included.

### 2.30 Processor time of the top bench

With the flow and the transistor run of the debounce added to its post-processing, one run of the top bench took 340 s of processor time at ss_cold when run alone (`time signoff sim signoff/tetrel_window.toml top --corner ss_cold`), over the 300 s that one bench run may take: 185 s in the transient, about 52 s in the flow and 85 s in the 23 in-window decisions of the debounce. A relative tolerance of 2e-3 in the transient took it to 149 s, and the supply current moved by 0.02 % at tt and 0.22 % at ff_hot, with the same wrong decisions (none) and wake-ups. A steady dark stretch settles seven decisions sooner than one inside the window, because the first counted dark decision hands a LOS that PD set to the input and nothing moves after it, so the debounce now runs 16 dark decisions (70 s). Its current differs from the in-window one by 0.4 % to 0.5 % (section 7.4). Three runs at once then took 303 s of processor time at ss_cold.

## 3. Offset and wake-up of the second build

The offset bench (`signoff sim signoff/tetrel_window.toml offset --corner CORNER --samples 20`, schematic with the estimated wire loads, before the core was drawn) gives the sigma of 20 fixed-seed samples at each common mode below. Every search gave a figure.

| Common mode (V) | 0.0025 | 0.1025 | 0.2025 | 0.3025 | 0.5025 | 0.8025 | 0.9975 | VDD - 0.0075 |
|---|---|---|---|---|---|---|---|---|
| tt (mV) | 1.62 | 1.71 | 1.80 | 1.90 | 2.09 | 2.38 | 2.55 | 2.75 |
| ss_cold (mV) | 1.52 | 1.63 | 1.71 | 1.79 | 1.98 | 2.27 | 2.45 | 2.52 |
| ff_hot (mV) | 2.95 | 3.00 | 3.08 | 3.19 | 3.39 | 3.67 | 3.86 | 4.17 |

The worst figure, 4.17 mV at ff_hot, is about half the specification's 8 mV, so the row holds even if the true sigma lies 16 % above the figure of 20 samples. Each corner took about 3,300 CPU s with the search of that revision, one ngspice process a trial.

On the extracted core (Magic's capacitance with the input-well junctions, section 9.1) and with the stage-1 tail at 15 uA, the same bench gives the figures below (`signoff sim signoff/tetrel_window.toml offset --corner CORNER --samples 20`, the search with its ±60 mV window and trials at a relative tolerance of 1e-4). Every search gave a figure.

| Common mode (V) | 0.0025 | 0.1025 | 0.2025 | 0.3025 | 0.5025 | 0.8025 | 0.9975 | VDD - 0.0075 |
|---|---|---|---|---|---|---|---|---|
| tt (mV) | 1.29 | 1.35 | 1.43 | 1.49 | 1.62 | 1.80 | 1.93 | 2.03 |
| ss_cold (mV) | 1.15 | 1.21 | 1.29 | 1.35 | 1.45 | 1.63 | 1.73 | 1.79 |
| ff_hot (mV) | 2.38 | 2.39 | 2.45 | 2.55 | 2.72 | 2.95 | 3.12 | 3.36 |

The extracted core gives less offset than the schematic of the first table. The two differ in the stage-1 tail and in the wire loads, and the share of each was not separated. Each corner took about 1,600 CPU s on a machine that ran other simulations at the same time, so the search was shortened (section 5.1).

The top bench (`signoff sim ... top --corner CORNER`, schematic) counts the wake-up from the fall of PD with the input dark. The first decision after the release is number 1, and the debounce counts from number 11.

| Corner | HI and LO right from | Tail mirror gates settled from | Wake-up | Margin |
|---|---|---|---|---|
| tt | 4 | 7 | 7 | 4 |
| ss_cold | 4 | 6 | 6 | 5 |
| ff_hot | 4 | 7 | 7 | 4 |

## 4. Crossings

The locked corners pair slow devices with the cold end, the low supply and wcs passives, and fast devices with the hot end, the high supply and bcs passives. The runs below cross them once, outside CI, with `make crossings`, which runs the staircase, delay, top, input_current, check_preamp, check_thresholds and check_bias benches at each crossing through the configuration crossings/crossings.toml. That configuration includes the project's own and adds two corners, ss_res_bcs (slow devices at -40 C and 1.08 V with bcs resistors and capacitors) and ff_res_wcs (fast devices at 105 C and 1.32 V with wcs ones). The other four crossings move one setting of a locked corner with `--at`. Every figure is from the schematic of the second build, with nominal devices, before the core was drawn. The input_current row always runs at 105 C, so its figure at the cold crossing is taken at -40 C.

| Crossing | Staircase errors (nominal, 1.0 V) | Top errors | Wake-up, margin (decisions) | Delay (ns) | Supply current (uA) | Input current (uA) |
|---|---|---|---|---|---|---|
| ss_cold at 105 C (1.08 V) | 0, 0 | 0 | 7, 4 | 2.02 | 124.9 | 0.023 |
| ss_cold at 1.32 V (-40 C) | 0, 0 | 0 | 6, 5 | 1.09 | 132.0 | 0.024 |
| ff_hot at -40 C (1.32 V) | 0, 0 | 0 | 6, 5 | 0.68 | 141.6 | 0.0001 |
| ff_hot at 1.08 V (105 C) | 0, 0 | 0 | 7, 4 | 1.18 | 134.8 | 0.0044 |
| ss_res_bcs | 0, 0 | 0 | 6, 5 | 1.79 | 128.5 | 0.022 |
| ff_res_wcs | 0, 0 | 0 | 7, 4 | 0.85 | 138.0 | 0.0046 |

Every row of the specification that these benches carry is met at every crossing. At ff_hot at -40 C the sign-off command printed the input current (86 pA) but did not judge it, because a figure that small looks to it like one with a missing unit prefix. The block checks give the figures below at the same crossings.

| Crossing | Stage-1 source-drain, wells at 0 V (V) | Full-overdrive drain (V) | Preamp gain near VDD | Worst tap error (mV) | Worst tap impedance (kOhm) | Bias output change, 0.3 V to 0.9 V (%) |
|---|---|---|---|---|---|---|
| ss_cold at 105 C | 0.184 | 0.309 | 4.60 | 0.28 | 14.8 | 1.97 |
| ss_cold at 1.32 V | 0.316 | 0.341 | 7.97 | 0.14 | 14.1 | 1.54 |
| ff_hot at -40 C | 0.275 | 0.274 | 5.18 | 0.18 | 11.3 | 1.31 |
| ff_hot at 1.08 V | 0.153 | 0.239 | 2.72 | 2.78 | 11.6 | 1.49 |
| ss_res_bcs | 0.350 | 0.276 | 5.50 | 0.25 | 17.3 | 1.54 |
| ff_res_wcs | 0.128 | 0.266 | 3.21 | 3.31 | 14.0 | 1.49 |

Nothing failed. Two figures are the weakest of the table. The stage-1 source-drain voltage at ff_res_wcs (0.128 V, wells at 0 V) is the least of all runs, because wcs resistors raise the drains while fast devices lower the common source, so the pair is closest to triode there, but its gain from the wells is still 3.2 to the latch. The tap error at 105 C with fast devices (2.8 mV to 3.3 mV, against 0.2 mV to 0.5 mV elsewhere; 2.75 mV in the check_thresholds bench at ff_hot itself) is largest at tap 8, the top of the LO selector. It comes with a leakage of the selectors from VDD of 205 nA in that bench (3.6 nA at ss_cold at 105 C), which points to subthreshold leakage of the off transmission gates, but its path was not traced. No row of the specification bounds the tap error, and the datasheet will state it.

The flat selectors of the threshold block (section 2.14) were run at the same crossings on the block's schematic with the check_thresholds and taps benches (`signoff sim` with a copy of the models configuration that holds the block as schematic and the two passive corners), with the figures below. Before them the tap error was 2.78 mV at ff_hot at 1.08 V and 3.31 mV at ff_res_wcs.

| Crossing | Tap error (mV) | Largest source impedance (kOhm) | Power-down, VDD / VREF (nA) |
|---|---|---|---|
| ss_cold at 105 C | 0.38 | 17.6 | 1.43 / 0.57 |
| ss_cold at 1.32 V | 0.15 | 15.6 | 0.03 / 0.03 |
| ff_hot at -40 C | 0.13 | 12.1 | 0.39 / 0.32 |
| ff_hot at 1.08 V | 0.38 | 13.1 | 47.9 / 12.1 |
| ss_res_bcs | 0.33 | 20.1 | 0.01 / 0.03 |
| ff_res_wcs | 0.36 | 15.0 | 56.1 / 8.35 |

## 5. Trip-point searches

The offset and ripple benches find trip points by repeated transients, and each search runs in one ngspice process. The measurement code writes a control section that runs the whole search and prints one line for each trial, with its inputs and the output levels it read. Python then replays the search from those lines through its own bisection. A figure is printed only when every trial that the search asks for was run at the same inputs (to six printed digits), every output is clearly high or low, and no trial is left over. Any ngspice error, an operating point that fell back to a transient one, or a trial line that cannot be read means no figure. The sources are changed with `alter` between transients, so the circuit is read once and the mismatch sample stays the same for every trial.

### 5.1 Offset

Each trial starts from its own operating point at the trial's input, so the threshold input behind 25 kOhm has settled exactly. CLK rises at 0.2 ns and again 20 ns later, and OUT is read 6 ns after the second edge. The largest time step is 1 ns, where the earlier search, with one ngspice process a trial, used 50 ps. A trial that judged the first edge alone took half the time, but it moved the trip point of sample 2 at ff_hot and 0.3025 V from -2.285 mV to -1.816 mV, because the kickback of the first decision is still settling at the second edge. The first decision therefore stays in.

The table below compares the two searches on the schematic of the first build, with its thin-oxide pair (`signoff sim signoff/tetrel_window.toml offset --corner CORNER --at cm=... --samples 2`, and `--seed 7` for the last four rows at tt). The resolution is 0.2 mV, and the last interval of the bisection is 0.117 mV wide.

| Corner | Common mode (V) | Sample | Earlier search (mV) | One process (mV) |
|---|---|---|---|---|
| tt | 0.0025 | 1 | -0.9961 | -0.9961 |
| tt | 0.0025 | 2 | -0.4102 | -0.4102 |
| tt | 0.3025 | 1 | -1.1133 | -1.1133 |
| tt | 0.3025 | 2 | -0.5273 | -0.5273 |
| tt | 0.5025 | 1 | -1.2305 | -1.2305 |
| tt | 0.5025 | 2 | -0.5273 | -0.5273 |
| tt | 0.9975 | 1 | -1.4648 | -1.5820 |
| tt | 0.9975 | 2 | -0.7617 | -0.6445 |
| tt | VDD - 0.0075 | 1 | -1.5820 | -1.5820 |
| tt | VDD - 0.0075 | 2 | -0.7617 | -0.7617 |
| tt | 0.1025 | seed 7, 1 | -1.1133 | -1.1133 |
| tt | 0.1025 | seed 7, 2 | 1.9336 | 1.9336 |
| tt | 0.8025 | seed 7, 1 | -1.5820 | -1.5820 |
| tt | 0.8025 | seed 7, 2 | 2.5195 | 2.5195 |
| ss_cold | 0.3025 | 1 | -0.6445 | -0.6445 |
| ss_cold | 0.3025 | 2 | -0.6445 | -0.6445 |
| ss_cold | VDD - 0.0075 | 1 | -0.7617 | -0.7617 |
| ss_cold | VDD - 0.0075 | 2 | -0.8789 | -0.8789 |
| ff_hot | 0.3025 | 1 | -0.5273 | -0.5273 |
| ff_hot | 0.3025 | 2 | -2.2852 | -2.2852 |
| ff_hot | VDD - 0.0075 | 1 | -0.7617 | -0.7617 |
| ff_hot | VDD - 0.0075 | 2 | -3.4570 | -3.4570 |

Twenty of the 22 trip points are the same, and the two at 0.9975 V differ by one last interval, inside the resolution. Over these runs a search took 16 s to 23 s of processor time before and 4.9 s to 6.2 s now, with the sign-off command's own time shared out. That is above the 3 s aimed at, because every trial keeps the first decision and the reset after it, and pays for an operating point that needs gmin stepping.

On the extracted core a search took about 10 CPU s (1,600 s a corner, on a machine running other simulations), so the search was shortened in two ways. The window was narrowed from ±60 mV to ±20 mV, six times the worst sigma of section 3 (3.36 mV at ff_hot), which takes ten trials instead of twelve, and a trip outside it still ends the search with no figure. Trials at a relative tolerance of 3e-4 instead of 1e-4 were tried as well. In 20 searches on the extracted core (`signoff sim ... offset --corner CORNER --at cm=0.3025,vdd-0.0075 --samples 5` at tt and ff_hot) no trip moved by more than 0.1 mV, and the processor time fell from 102 s to 64 s for the ten searches of each corner. In the CI run on a clean clone, however, two of the 160 searches at ss_cold stopped on a time step too small at the bias node IBIAS, and a gate capacitor of 16 um2 on that node did not prevent it, so the trials stay at 1e-4. A tolerance of 1e-3 moved a trip by more than the resolution in a single search.

#### 5.1.1 One transient a search

Each trial above pays for an operating point and three clock edges. The search now runs as one transient with one decision a trial. The transient pauses 6 ns after each rising edge (a stop condition of the control section), the trial's level is read, the next input is set with `alter`, and the transient resumes. Only the 2 kOhm side moves, and it has 14 ns to settle before the next edge, while the threshold side behind 25 kOhm, whose time constant is near a period, stays at the common mode. Every judged decision thus follows another one by one period, as in steady operation. The bias line carries 1 pF, as in the ripple bench. ngspice reports each pause as an interrupted simulation, so the measurement code takes out exactly the lines of a pause that a stop condition met, and any other interruption still voids the run (unit tests).

The two searches are compared below on the extracted core at ff_hot, where the kickback is largest (`signoff sim signoff/tetrel_window.toml offset --corner ff_hot --at cm=0.3025,vdd-0.0075 --samples 4`, revision 30e0a70 and the new search). Seven of eight trips are the same, and one moved by one last interval. The eight searches took 80 CPU s before and 54 CPU s after, on a shared machine, and 16 searches at ss_cold took 114 CPU s (7.1 s a search).

| Common mode (V) | Sample | Earlier search (mV) | One transient (mV) |
|---|---|---|---|
| 0.3025 | 1 | 1.0156 | 1.0156 |
| 0.3025 | 2 | -0.2344 | -0.3906 |
| 0.3025 | 3 | -0.3906 | -0.3906 |
| 0.3025 | 4 | 4.1406 | 4.1406 |
| VDD - 0.0075 | 1 | 0.3906 | 0.3906 |
| VDD - 0.0075 | 2 | -1.1719 | -1.1719 |
| VDD - 0.0075 | 3 | -0.3906 | -0.3906 |
| VDD - 0.0075 | 4 | 5.3906 | 5.3906 |

A relative tolerance of 3e-4 saved another 17 % at ss_cold and moved three of 16 trips by one last interval, and KLU saved 22 % with the same trials, but with KLU 4 of 16 searches at ss_cold stopped with too many iterations at the first read. The tolerance is not used. KLU is used since the warm-up pause of section 2.22: at tt, 8 searches at a common mode of 0.0025 V took 44.6 CPU s with KLU and 49.8 s without, with the same trips (`signoff sim signoff/tetrel_window.toml offset --corner tt --samples 8 --at cm=0.0025`, extracted, on revision 5cfd7b5 with and without the KLU option).

### 5.2 Ripple

Each transient holds eight slots of two clock periods, as before, and the ripple phase steps at the start of each slot, 38 ns before the judged edge. The control section sets the signal of all eight slots with one `alter` of each signal PWL, strobes both outputs 15 ns after each judged edge, and runs both settings, each with three reference transients without ripple and then five with it. The ripple comes from a behavioural source, amplitude x (cos p sin 2πft + sin p cos 2πft), where cos p and sin p are PWL sources that change once a slot. The earlier PWL of the sine had a point every 0.25 ns at 250 MHz and every 1 ns at 10 MHz, and ngspice cuts its step to a tenth after every breakpoint. The step is now bounded by 1/16 of the ripple period at 250 MHz, and by 1 ns at 10 MHz and in the reference transients, with trtol raised from 7 to 14. The ripple phase now changes over the same 100 ps as the signal level at each slot start, where the earlier bench stepped it in 1 ps, so that the two share their breakpoints. A bound of 1/8 of the period at 250 MHz saved a seventh of the time points at ss_cold but moved five of the 32 phase trips by one step, so it was not kept.

Slots of one clock period were tried as well. The bench then differs in two ways: the phase step at the slot start is smaller at 10 MHz (0.075 of a ripple period instead of 0.275), and each judged decision follows one made at another level. At tt and 10 MHz this moved the trips at phases 5 and 6 by 0.25 mV, and the shift of the LO channel on the string middle fell from 0.625 mV to 0.375 mV, so the slots stay two periods long.

The table below compares the worst shift of each channel with the earlier bench at tt (schematic of the first build, nominal devices, `signoff sim signoff/tetrel_window.toml ripple --corner tt --at ripple_hz=...`).

| Setting and channel | 10 MHz, earlier (mV) | 10 MHz, one process (mV) | 250 MHz, earlier (mV) | 250 MHz, one process (mV) |
|---|---|---|---|---|
| mid_and_ground, HI on tap 9 | 0.625 | 0.625 | 0.375 | 0.375 |
| mid_and_ground, LO on tap 1 | 0.125 | 0.125 | 0.375 | 0.375 |
| supply_and_mid, HI on tap 16 | 0.125 | 0.125 | 0.125 | 0.125 |
| supply_and_mid, LO on tap 8 | 0.625 | 0.625 | 0.625 | 0.625 |

At 10 MHz all 32 phase trips and the four reference trips are the same as before. At 250 MHz one phase trip moved by one step of the resolution (HI on tap 9, phase 0, from -0.125 mV to +0.125 mV against its reference), and no worst shift changed. The worst shifts at ss_cold (0.625 mV at 10 MHz, 0.375 mV at 250 MHz) and at ff_hot (0.625 mV and 0.875 mV) are also those that the earlier bench gave.

The processor time of one run, one ngspice process of 16 transients, is given below. The earlier bench took 645 s at 10 MHz and 880 s at 250 MHz at tt on the same machine.

| Corner | 10 MHz | 250 MHz |
|---|---|---|
| tt | 252 s | 251 s |
| ss_cold | 203 s | 230 s |
| ff_hot | 225 s | 251 s |

The aim of 150 s is not met. A transient of 16 clock periods still takes about 1,850 time points at 10 MHz and 2,300 at 250 MHz, most of them at the clock edges, where both latches evaluate and reset, and every time point evaluates the 207 transistors of the threshold block as well as the 100 of the two cores.

On the extracted core one run took up to 453 CPU s (ss_cold, two runs at once on a machine running other simulations), over the 300 s that a run may take. The reference window was narrowed from ±30 mV to ±7.5 mV and the ripple window from ±4 mV to ±2 mV, so that each setting needs two reference transients and four with ripple, twelve in all instead of sixteen. The trip without ripple lies within 4 mV of its tap at every corner and crossing (tap error and nominal offset together), and a shift beyond 1.75 mV ends the run with no figure, where the limit is 2 mV. At tt the worst shift of every channel at both frequencies was the same as with sixteen transients. Twelve transients still took 297 CPU s at ff_hot and 250 MHz on an otherwise idle machine, and a step limit of a twelfth of the ripple period instead of a sixteenth saved only 4 % there (284 s), and still took 302 s at tt. Trials at a relative tolerance of 3e-4 with trtol at 7, where they run at 1e-4 with trtol at 14, took 246 CPU s at tt and 250 MHz. In four runs (tt and ff_hot, both frequencies) one phase trip at tt and 250 MHz and the reference trip of the LO channel on tap 8 at ff_hot moved by one step of the resolution, and no worst shift changed. But in the CI run on a clean clone the run at ss_cold and 10 MHz stopped on a time step too small at the bias node IBIAS, as did a run at tt and 10 MHz with 3e-4 and trtol at 14, so the tolerance stays at 1e-4. The next CI run, at 1e-4, stopped the same way at ss_cold and 10 MHz. The bench now puts 1 pF from the bias line to VSS, as a line from a bias generator carries, and the run at ss_cold then passed at both frequencies (0.625 mV and 0.125 mV, 554 CPU s for the two). One run at ff_hot and 250 MHz therefore needs about 297 CPU s on an idle machine, at the limit of 300 s, and this stands as an open item in `signoff/pending`. Slots of one clock period would halve the time, but they lowered the worst shift of the LO channel on tap 8 at tt and 10 MHz from 0.625 mV to 0.375 mV, so the slots stay two periods long.

#### 5.2.1 Run time with the drawn blocks

With the thresholds and the bias extracted, one run took 386 CPU s at ff_hot and 250 MHz on a machine running other simulations (`signoff sim signoff/tetrel_window.toml ripple --corner ff_hot --at ripple_hz=2.5e8`), against 200 s aimed at and 300 s allowed. The table below gives the attempts, each measured alongside other simulations, so the figures carry 10 % to 40 % of load.

| Attempt | ff_hot, 250 MHz | ss_cold, 10 MHz | Worst shift at ff_hot, 250 MHz |
|---|---|---|---|
| Before | 386 s | | 0.125 mV |
| Relative tolerance 3e-4 | 351 s | | 0.125 mV |
| KLU | 322 s | | 0.125 mV |
| KLU and one-period slots in the reference transients | 262 s | | 0.125 mV |
| KLU, one-period reference slots and 0.5 mV steps with ripple (kept) | 214 s and 251 s | 232 s | 0.25 mV |
| The same with a relative tolerance of 3e-4 | 238 s | 200 s | 0.25 mV |

The reference transients carry no ripple, so each of their slots is one period long, and each judged decision follows the one of the slot before, as in the offset search. The transients with ripple keep slots of two periods. Their search now resolves 0.5 mV in three transients, so a shift beyond 1.5 mV ends the run with no figure, where the limit is 2 mV, and the figures come in steps of 0.25 mV. With the looser tolerance a run at ss_cold stopped on a time step too small in an earlier revision, so it is not used. The aim of 200 s is not met and stays open in `signoff/pending`.

## 6. Real-number model

### 6.1 Law

`tw_channel_model` decides at every rising edge of CLK. Its overdrive is dVin = INP - INN - offset(cm), where cm is the mean of the two inputs and the offset is linear in cm between three points and constant outside them. OUT takes the sign of dVin after

t = max(FLOOR_NS, T ln(Va / |dVin|))

from the edge. A decision that would take half a period or longer is lost and OUT keeps its level, as the SR stage does when the latch has not decided by the falling edge of CLK. At dVin = 0 the model therefore holds its previous output. `tw_window_model` drives two such channels from the taps of the string and feeds their outputs to `tw_debounce`.

Va lies far above any input (2,349 V at tt), because the law also carries the fixed delay of the clock buffer, the SR stage and the output inverter. T is the regeneration time constant of the latch as it appears at OUT. The floor stands for the delay with stage 2 and the latch input pair fully steered, where the transistors stop following the logarithm. Without it the law gives 0.85 ns at full overdrive at tt, where the core takes 1.02 ns to 1.07 ns.

### 6.2 Fit

The model bench (`python/twbench/model.py`, a command bench on the cells `tw_core` and `tw_bias`) simulates one extracted core with the bias schematic through the sign-off command's header and netlist, in two ngspice processes. The signal reaches INP through 2 kOhm and the threshold reaches INN through 25 kOhm (`benches/model_step.cir`). The common mode of a point is the threshold on INN, and its overdrive is counted from the trip point of the transistors at that threshold.

The first process finds the trip point at five thresholds (0.05 V, 0.3 V, VDD/2, 0.9 V and VDD - 0.05 V) by bisection in a window of ±10 mV. Each trial starts from its own operating point, decides twice and reads OUT 6 ns after the second edge, as in the offset bench (section 5.1). Eleven trials (both ends and nine halvings) leave a last interval of 0.039 mV, which bounds the resolution of every trip figure below.

The second process runs one transient for each threshold. INP steps 2 ns after each edge. Each overdrive is set up once on its negative side and is then judged rising and falling, so that every judged decision moves OUT. The delay is taken from CLK crossing VDD/2 to OUT crossing VDD/2. A judged decision that does not move OUT within half a period gives no figure. The largest overdrive of a transient comes first, because a first decision after an operating point went the wrong way 0.5 mV below the trip in a one-off run at tt, which is not kept in the project.

The fit takes three parts of these runs:

- T and Va from a least-squares line of delay against ln|dVin| over 0.5 mV, 5 mV and 50 mV at 0.05 V, VDD/2 and VDD - 0.05 V, both directions (18 delays),
- the floor as the mean of the two delays at ±0.4 V about VDD/2,
- the offset points as the trip points at the same three thresholds.

A fit that cannot be made stops the bench with no figure. That covers fewer than two distinct overdrives, a delay that is not positive, a delay that does not fall with overdrive, and two trip points at one threshold.

### 6.3 Comparison

The bench writes a testbench into its run folder, compiles it with `model/*.sv` and `rtl/tw_debounce.sv` (`iverilog -g2012`), and feeds the fitted model exactly the input voltages of every transistor decision. The compared points are those that the fit did not use:

- 2 mV and 20 mV at the three fitted thresholds,
- 0.5, 2, 5, 20 and 50 mV at 0.3 V and 0.9 V,
- full overdrive with one input at 0 V and the other at VDD, in both orders,
- the trip points at 0.3 V and 0.9 V.

`delay_error_pct` is the worst of |model - transistor| / transistor over the compared delays, and `trip_error_mv` is the worst difference of the trip points. A model decision that is missing or goes the wrong way counts as half a period.

dVin = 0 is the model's trip point. It is compared with the trip point of the transistors from a fresh bisection at the same threshold, and that difference is the trip error. The transistors have no hold point that could be timed, because in a noiseless run the latch resolves every input that a bisection can reach. By the fitted law, 0.02 mV takes 2.1 ns at tt. The model's trip point is found by a bisection of 40 steps on the model itself, each trial after a decision to 0. The bench also sets dVin to exactly zero (one input at 0 V and the other at OFFSET_LOW_V, below CM_LOW_V) after a decision to 1 and after one to 0. The model must keep OUT in both cases, or the bench gives no figure.

The delays and trip points of every point are written to `model_delays.csv` and `model_trips.csv` in the run folder, for the datasheet's plots.

### 6.4 Figures

The figures below come from the extracted core (with the bias schematic) through `signoff sim signoff/tetrel_window.toml model --corner CORNER`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| T (`t_ns`) | 0.1130 ns | 0.3099 ns | 0.0806 ns |
| Va (`va_v`) | 2,349 V | 25.3 V | 2,817 V |
| Floor (`floor_ns`) | 1.043 ns | 1.574 ns | 0.784 ns |
| Offset at 0.05 V (`offset_low_mv`) | 0.606 mV | 0.410 mV | 0.918 mV |
| Offset at VDD/2 (`offset_mid_mv`) | 0.566 mV | 0.371 mV | 0.801 mV |
| Offset at VDD - 0.05 V (`offset_high_mv`) | 0.527 mV | 0.371 mV | 0.762 mV |
| Trip error (`trip_error_mv`, limit 1 mV) | 0.021 mV | 0.020 mV | 0.030 mV |
| Delay error (`delay_error_pct`, limit 20 %) | 4.17 % | 9.26 % | 2.97 % |
| Worst compared delay | 20 mV at 1.15 V | -50 mV at 0.3 V | -20 mV at 0.05 V |
| Processor time | 95.8 s | 91.7 s | 97.9 s |

Both rows are met at every corner. The processor times are user and system time of the whole `signoff sim` run, and the ss_cold and ff_hot runs ran side by side. The CI run of revision a25b6c7 gave the same figures and the same tables at every corner.

The errors come from two sources. Rising decisions are slower than falling ones by up to 0.05 ns at tt and 0.1 ns at ss_cold, and the model has one delay for both. At ss_cold the delay also falls faster between 5 mV and 50 mV (0.42 ns a neper at VDD/2) than between 0.5 mV and 5 mV (0.20 ns a neper), so a single logarithm misses the fitted delays at 5 mV by up to 9 % and those at 50 mV by up to 11 %. The trip errors are below the 0.039 mV resolution of the transistor search.

### 6.5 Planted fault

`tests/cases/latch_pmos_pair_narrow.patch` draws the cross-coupled PMOS pair of the latch 0.3 um wide instead of 3 um, in the schematic and in the layout script alike, so LVS still matches. The model bench at tt on a scratch copy with the patch applied (`signoff sim signoff/tetrel_window.toml model --corner tt`) gave the figures below.

| Figure at tt | Design | With the fault |
|---|---|---|
| T | 0.1130 ns | 0.2084 ns |
| Va | 2,349 V | 263.7 V |
| Floor | 1.043 ns | 1.647 ns |
| Offset at 0.05 V, VDD/2, VDD - 0.05 V | 0.606, 0.566, 0.527 mV | 0.566, 0.527, 0.488 mV |
| Trip error | 0.021 mV | 0.021 mV |
| Delay error | 4.17 % | 3.24 % |

The fault nearly doubles T. The model still follows the faulty core, so the model rows do not see it, and the [[fault]] entry is aimed at the delay row, the shortest bench that does. With the fault that bench gave 4.39 ns at ss_cold against the limit of 4 ns, and `signoff run signoff/tetrel_window.toml --only faults` reported the fault as caught by spec:delay. Because no spec check had run in the same job, that run first made the whole spec check on the clean worktree as its baseline, which took most of its 6,750 CPU s (two cores, 57 minutes). The baseline gave the same model figures as section 6.4 at every corner.

## 7. Debounce bench, reset test and flow

The debounce is checked by three command benches of `signoff/tetrel_window.toml`, which run once because no corner of the analog blocks bears on them. `make logic`, `make reset` and `make flow` run each of them alone, and `signoff sim signoff/tetrel_window.toml logic --corner tt` (or `reset`, `flow`) runs them as the sign-off command does. The figures below come from those `signoff sim` runs, with the model's parameters at defaults that were placeholders at the time. The CI run of revision a25b6c7, with the tt fit as the defaults, gave the same counts of judged decisions and failures.

### 7.1 Logic bench

The bench (`benches/logic/tw_logic_tb.sv`) drives the real-number model `tw_window_model` with VIN equal to the photocurrent times 2 kOhm, updated every 2.5 ns and 1.25 ns away from every clock edge. The expected HI and LO of each decision come from VIN at the rising edge against the nominal thresholds, VREF x (9 + SEL_HI) / 16 and VREF x (1 + SEL_LO) / 16. Within 8 mV of a threshold either answer is accepted, and so is any answer in the three periods after VREF has moved and at the first two decisions of both channels after a select has moved, which the datasheet declares invalid. The reference also checks that each of those two decisions falls inside the window that the debounce ignores after a change. The debounce table is written again in `benches/logic/tw_debounce_reference.sv`, which follows the set of (LOS, count) pairs that the accepted answers allow. LOS is judged half a period after each falling edge wherever every pair of the set agrees, and HI and LO are judged at each falling edge from the first counted decision after a release. LOS may change only at a falling edge of CLK or when PD rises. The design's own HI, LO and LOS never enter the expected values.

The cases of the bench are listed below. The default VREF is 1.0 V with both selects at 3, which gives thresholds of 0.75 V and 0.25 V.

| Case | Stimulus |
|---|---|
| Release in the dark | PD released while CLK is high with VIN at 0 V, then 120 periods of darkness |
| Fades | a fade from 500 mV into the dark with a time constant of 150 periods and 3 mV rms of noise, and back with 120 periods |
| Short dips | dips below LO of one to nine decisions from inside the window |
| HI inside a count | a one-period overload (0.9 V) after one to seven decisions of each count, in the dark and in the window |
| Broken runs | runs of seven below-LO decisions broken by one in the window, and the reverse |
| HI with LO | both channel outputs forced high for one to three decisions inside each count, and for 30 decisions with LOS set and clear |
| Select changes | SEL_LO and SEL_HI moved across a steady VIN, so that it falls below LO, returns to the window, and lies above HI |
| PD with LOS clear | PD raised while CLK is high, released while CLK is low with VIN in the window |
| Release window | VIN at 0 V and both channel outputs forced low (in the window) for the first 10 or 25 decisions after a release, with CLK high or low at the release |
| Narrow window | VREF 1.15 V, SEL_HI 0, SEL_LO 7 (a 72 mV window), a noisy fade from overload into the dark and back |
| Lowest taps | VREF 0.9 V, both selects at 0 (LO at 56 mV), a fade over 700 periods with 2 mV rms of noise |
| Long record | 40 fades of random depth, time constant and length, with 4 mV rms of noise |
| Direct stream | a second `tw_debounce` fed 5,000 seeded decisions straight from the bench, in runs of 1 to 12 of each kind including HI with LO, with random PD pulses and select changes at eight phases of the clock |
| Select changes inside a count | at every count position from 1 to 7, SEL_LO moved in a run below LO and SEL_HI in a run inside the window, each change 1.25 ns before or after a rising or a falling edge |
| Select changes before the sampling edge | at every count position from 1 to 6, a select moved 0.5 ns before a falling edge in a run below LO and in a run inside the window, with the two invalid decisions after it forced to the answer that would break the run |
| Overload after an input-set LOS | 12 dark decisions, 30 above HI (LOS stays set), 12 in the window |
| PD before and after | the input above HI, in the window and dark before a PD pulse, each with the same three after it, released with CLK high or low |
| PD-set LOS through the dark | PD, 30 dark decisions, 20 above HI (LOS stays set, because the dark decisions hand it to the input), 20 in the window |

The model's thresholds cannot give HI and LO together, so that case is made by forcing the model's channel outputs from 1.25 ns before a rising edge and releasing them at the same phase, and by the direct stream. The guard band of 8 mV is the specification's limit on the offset sigma. The bench passed with the model's offset defaults raised to 6 mV at every common mode and failed with 10 mV, on a copy of the model outside the project.

A run is void, and the bench exits with an error, unless it judged at least 15,000 LOS values and 15,000 HI and LO decisions, saw at least 100 assertions and 100 clearings of the expected LOS, 14 HI decisions and 14 HI-with-LO decisions inside a count of the model, 50 LOS values inside release windows, and 80 invalid decisions after select changes for each debounce. The results are given below.

| Figure | Value |
|---|---|
| LOS values judged (model and direct stream) | 19,196 |
| HI and LO decisions judged, each channel apart | 18,320 |
| Invalid decisions after a select change, each inside the ignored window | 98 (model) and 328 (direct stream) |
| Failures (`logic.failures`) | 0 |
| Processor time | 1.5 s |

These figures come from `make logic` on the bench with the select changes before the sampling edge. Copies of the RTL with one slip each were run through the bench outside the project, with the results below. The rows of the select window were run on the bench of this revision, and the others on the bench before the select changes before the sampling edge and the check of the invalid decisions were added. The last slip changes nothing that the outputs can show, because the count stays cleared until the settling count ends.

| Slip | Failures |
|---|---|
| LOS toggles at the seventh decision (RUN_LENGTH - 2) | 348 |
| A HI decision keeps the count | 235 |
| Eight or ten decisions ignored after the release instead of nine | 10 each |
| HI with LO counted as below LO | 488 |
| HI with LO counted as in the window | 635 |
| One synchroniser flop | 10 |
| PD clears LOS | 653 |
| The count kept when LOS toggles | 48 |
| The count not cleared while settling | 0 |
| SELECT_SKIP of 1, 2 or 4 instead of 3 | 328, 100 and 174 |
| An ignored decision clears the count | 310 |
| No select window at all | 584 |
| A change taken one synchroniser stage early | 59 |
| SEL_LO left out of the synchroniser | 300 |
| HI and LO delayed by one flop instead of two | 307 |
| A PD-set LOS cleared only inside the window | 122 |
| The PD flag never cleared | 1,174 |
| A PD-set LOS not handed to the input by a dark decision | 53 |

The planted fault `tests/cases/debounce_hi_counts_in_window.patch` leaves HI out of the in-window term, so that a HI decision helps to clear LOS. `signoff run signoff/tetrel_window.toml --only faults` reported it caught by the logic_bench row with 497 failures, in 47 s of wall time. On the clock-gated RTL the logic bench, run by hand on a patched copy, gives 631 failures, as the RTL before the gate did with the same patch.

### 7.2 Reset test

The reset test (`benches/logic/tw_reset_tb.sv`) powers up a lone `tw_debounce` with CLK stopped and HI and LO unknown, and the whole model with its clock running. It raises PD for exactly two periods of CLK (40 ns), the shortest pulse that the pin table allows at start-up, starts the lone clock with the inputs still unknown, releases PD while CLK is high, moves a select inside a count, and raises and releases PD again while the decisions change. Every output (LOS of the lone debounce, and HI, LO and LOS of the model) is read every 2.5 ns from 1 ns after PD first rises, 1,038 times each. `reset.unknown_outputs` is the number of outputs found unknown or floating at any read, over two views: the RTL, and the netlist of the flow's synthesis step (`make synth` with `flow/config.mk`) with the kit's cell models. It was 0 in both, in 4.1 s of user and 2.3 s of system time.

The flow script runs the same test on the routed netlist and stops with an error if any output is unknown there.

### 7.3 Flow

`flow/run.sh` runs the stock flow of the kit (ORFS, platform ihp-sg13g2) to the end of `make finish` in `build/flow` or the bench's own folder, with make started from that folder so that nothing is written under FLOW_HOME. The settings are listed below.

| Setting | Value |
|---|---|
| Frontend | read_slang |
| Die and core | 100 um x 100 um, core 65 um x 65 um (the TopMetal2 straps need a core wider than 54 um) |
| Placement density | 0.60 |
| Corners repaired | slow (1.08 V, 125 C) and fast (1.32 V, -40 C), hold margin 0.1 ns |
| Clock tree | cluster size 8, buffer distance 100 um |
| Tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3 |
| Fill cells | sg13g2_fill_1 and sg13g2_fill_2, no decap |
| Cores | 2 |

The constraints (`flow/constraint.sdc`) give CLK a period of 20 ns with 0.1 ns of uncertainty. HI and LO settle from 0 ns to 4 ns after the rising edge, which is the delay row's bound at 5 mV of overdrive, and the registers sample them on the falling edge. PD is bounded to 10 ns with no hold check, because at its release every register but the first synchroniser stage already holds its reset value at D. LOS must settle 5 ns before the rising edge into 20 fF. Cell and net delays are derated by 0.95 early and 1.05 late. After the flow, one OpenROAD session at each corner reads only that corner's Liberty, the routed database, the constraints and the flow's extracted parasitics (one set of rules for both corners), with the clock propagated. The figures are listed below.

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack | 3.457 ns | 4.281 ns |
| Worst hold slack | 0.385 ns | 0.103 ns |
| Setup and hold slack of the clock gate's enable | 4.80 ns and 1.08 ns | 5.45 ns and 0.39 ns |
| Routing and antenna violations | 0 | |
| Design area after routing, without fill | 2,694 um2 (69 % of the core, 30 flops, 145 cells) | |
| Processor time of the whole script | 45 s user, 11 s system | |

The figures come from `make flow` on the clock-gated debounce (the RTL of revision bbf96c3). Before the gate the same flow gave setup slacks of 3.805 ns and 4.424 ns and hold slacks of 0.366 ns and 0.097 ns with 154 cells. The selects are false paths, because they are synchronised and held for at least two periods. The clock tree step runs without dummy loads (design failures, section 2.20). A first run gave the inputs an input delay of 10 ns, the whole half period, and missed the setup row by 0.864 ns at the slow corner, because an input that may change up to the sampling edge leaves no time for the gates behind it. The input delay is now the 4 ns that the delay row bounds at 5 mV of overdrive. A decision nearer its threshold resolves later, at the latch's regeneration rate, and one that lands inside the setup window of the falling edge would need an overdrive of femtovolts by the model's delay law. Such a decision is not constrained, because either answer is correct that close to a threshold, and a late sample can only move the count by one decision.

OpenSTA estimates the power of the routed debounce with `flow/power.tcl` (typical Liberty at 1.2 V and 25 C, the routed database and parasitics, 50 MHz, an activity of 0.05 on HI and LO and none on PD). On the routed debounce of the CI run of revision a25b6c7, with 10 flops, it gave 53.5 uW, about 45 uA at 1.2 V: 64 % in the registers, most of it their internal power at every clock edge, 20 % in the clock tree and 16 % in the gates. On the route of revision 3c0e900, with the 30 flops that the select synchroniser needs, it gives 127 uW, about 106 uA: 67 % in the registers and 26 % in the clock tree. It was run by hand with the environment of `flow/timing.tcl` (TIMING_LIBERTY, TIMING_ODB, TIMING_SPEF, TIMING_SDC), and no CI step runs it. An earlier estimate of 37 uW, from a route made before the input delay was settled and with settings that were not kept, is replaced by this one. The estimate was about twice what the transistors draw (section 7.4), and no figure of the project rests on it now.

### 7.4 Debounce on transistors

The debounce_power bench (`python/twbench/debounce_power.py`) runs the flow into its own folder at each corner, types the routed Verilog as SPICE instances of the kit's standard-cell transistor netlists, and adds each net's wiring capacitance from the flow's SPEF (0.32 pF in all). CLK has 100 ps edges through 200 Ohm, and HI and LO move 2 ns after each rising edge, as a core's outputs do. The record is PD for four edges, 16 dark decisions, 13 in-window decisions and a fade of 24 decisions into LOS and back out, 1.15 us in all. LOS is read before every rising edge against the debounce's table, and a wrong read or a failed simulation voids the run. Each steady stretch is measured over its last three decisions, once LOS and the count have settled, and the fade over all of its decisions. The top bench runs the same netlist through 16 dark decisions for its figure of the whole IP, measured over the last three (section 2.30).

The table below gives the mean supply current of each stretch, before and after the clock gate (runs of the bench by `signoff sim signoff/tetrel_window.toml debounce_power --corner C` on the RTL before and after revision bbf96c3).

| Stretch | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|---|---|---|---|---|---|---|
| PD high, CLK running | 54.97 uA | 0.032 uA | 47.76 uA | 0.0037 uA | 67.74 uA | 2.347 uA |
| Steady dark | 54.99 uA | 1.547 uA | 47.79 uA | 1.327 uA | 67.94 uA | 4.650 uA |
| Steady in-window | 55.06 uA | 1.553 uA | 47.81 uA | 1.332 uA | 68.02 uA | 4.627 uA |
| Fade | 61.05 uA | 50.63 uA | 53.01 uA | 43.77 uA | 75.41 uA | 62.87 uA |

At ff_hot 2.3 uA of the steady current is leakage, which PD does not remove (datasheet, section 10). A relative tolerance of 1e-4 moved the steady figures by 2 % and the fade by 0.6 % for 2.3 times the processor time, and a step limit of 0.2 ns moved every mean by 0.3 % at most. One run takes 245 s to 262 s of processor time, of which the flow takes about 60 s.

## 8. Repeated fault checks

The sign-off command builds the faults of a configuration at the same time, so a layout build of one fault can meet that of another (section 2.23). `make fault-repeats` runs `signoff run CONFIG --only faults -j N` (N from `nproc`) on every configuration with two or more faults, ten times in a row, keeps each run's output in `build/fault_repeats`, and counts the logs of the run that hold FileNotFoundError. Its runs of revisions 543f01a and 53952ff, which differ in comments only, on 8 cores with no other simulation running, are listed below.

| Configuration | Faults and their builds | Runs | Failed | Logs with FileNotFoundError | Time of all runs |
|---|---|---|---|---|---|
| tw_core | quad_well_on_wrong_input (`make -B gds`) and stage2_gates_crossed (`make -B wells`), two layout builds at once | 10 | 0 | 0 | 291 s wall, 777 s of processor time |
| tetrel_window | latch_pmos_pair_narrow (`make -B wells`) and debounce_hi_counts_in_window (no build), one layout build | 6 of 10 | 0 | 0 | 1,260 s to 1,383 s wall a run |

The fault check of tetrel_window reruns the whole specification as its clean baseline, with the offset and ripple searches, so each run took about 22 minutes on 8 cores. Six runs ended, all passed, and a seventh was stopped by hand before its end to leave the machine to the CI run, so the ten runs of that configuration were not completed. Its faults start only one layout build, so the two builds of section 2.23 cannot meet there. The race itself is rare: on this machine the core's layout script started twice at once, each in a copy of the project with one shared temporary folder, ran 80 times without a failure, where the review saw 2 failures in 30 runs.

## 9. Core layout

The channel core `tw_core` is drawn by `layout/tw_core.py` from the kit's PCells, and `make gds` writes `build/gds/tw_core.gds` from it. The four thick-oxide input units sit in a row (XM1A, XM2A, XM2B, XM1B), each in its own n-well tied by an n+ ring, inside a p+ ladder, and the rppd loads lie beside them. Below them lie row A (tails, stage 2 and the latch input pair, with the clamps and equalisers of the preamp at its end), row N (NMOS) and row C (PMOS), with Metal2 channels between the rows. Stage 2 is common-centroid with end dummies, the latch input pair is common-centroid in two-finger units, and each cross-coupled pair has a dummy at both ends.

The routing is built around the differential pairs. The stage-1 drains and the stage-2 outputs run in the channel above row A and in the upper half of the channel below it, where no clocked net runs, and each pair lies on two neighbouring tracks of equal length between two shields of one supply. The latch and its reset devices form mirror-image blocks in rows N and C, centred under the latch input pair, with the set-reset input inverters at their ends, and FP, FN, SET and RESET run as mirrored pairs between shields in the same way. SET and RESET keep one empty track from each other and from their shields, because the capacitance of the latch outputs sets most of the decision time. INP and INN lie in the top channel with a VSS shield between them, so that the full swing of the signal through 2 kOhm does not couple into the threshold behind 25 kOhm. The nets of the set-reset logic and the clock buffer are placed on the open tracks of each channel by the script.

`signoff/tw_core.toml` checks the cell alone (DRC, LVS and a capacitance-only extraction) and runs the core bench on the extracted netlist. The bench makes eight decisions at 5 mV, at four common modes, with the signal behind 2 kOhm, the threshold behind 25 kOhm and an ideal 2.5 uA drawn from IBN.

### 9.1 Input-well junctions

The MOS model holds no junction between the n-well of a bulk-driven device and the substrate, and the kit's Magic rules extract no capacitance there. The netlist that `signoff/tw_core.toml` simulates is therefore Magic's netlist with one capacitor from INP or INN to VSS for each input well. `make wells`, which `make build` runs, writes it to `build/extracted/tw_core_wells.spice`. The layout script records the net, area and perimeter of each input well in `build/gds/tw_core_wells.txt`, and `python/twlayout/wells.py` sizes each capacitor at the zero-bias junction of the kit's n-well to substrate model (doutcaparea_mod of ddnwpsub at xd = 0, in the kit's diode model library), 0.0701 fF/um2 of area and 0.471 fF/um of perimeter. Each well is 105.0 um2 with a perimeter of 42.44 um, which gives 27.35 fF a well and 54.7 fF on each input. Note that the kit's model also has a corner term (doutcapcorner_mod, about 5.6 fF a well at zero bias), which these capacitors leave out.

### 9.2 Figures

The figures of `signoff run signoff/tw_core.toml` in the CI run of revision cc918f2 and of the two extracted netlists of that revision, with the stage-2 loads of section 2.26, are listed below.

| Figure | Value |
|---|---|
| Area (`tw_core.area_um2`) | 5,984 um2 |
| Wiring capacitance of the simulated netlist (`tw_core.wiring_fF`) | 623.8 fF |
| Wiring capacitance of Magic's netlist alone | 514.4 fF |
| Input-well junction | 27.35 fF a well, 4 wells |
| Wiring capacitance on INP and on INN, Magic | 30.5 fF and 30.7 fF (26.1 fF and 26.3 fF to VSS) |
| Core bench, wrong decisions of 8, simulated netlist | 0 at tt, ss_cold and ff_hot |

The pairs balance as follows in Magic's netlist of this revision, where the capacitance between two nets is the sum of the capacitors between them.

| Pair | Totals | Between the two | Largest difference to one third net |
|---|---|---|---|
| INP, INN | 30.5 fF, 30.7 fF | 0.08 fF | 2.06 fF (D2) |
| D1, D2 | 44.5 fF, 44.7 fF | 14.3 fF | 2.06 fF (INP) |
| AMPP, AMPN | 41.1 fF, 40.9 fF | 16.3 fF | 1.94 fF (LSN) |
| FP, FN | 12.0 fF, 12.1 fF | 3.3 fF | 0.38 fF (SET) |
| SET, RESET | 12.7 fF, 12.8 fF | 3.0 fF | 0.39 fF (FP) |

By reading the drawing, not by extracting single devices, every difference above 0.25 fF lies inside the devices and is mirrored on the other side of the pair. The strips of D1 cross the INP wells as those of D2 cross the INN wells, and each output strip of stage 2 and of the cross-coupled pairs lies beside its own gate. The stage-1 drains couple at most 0.04 fF to any switching net (EQ). The stage-2 outputs couple 0.34 fF to FN or FP and 0.27 fF to the latch tail, which by the same reading lies inside the latch input devices that they drive. Each stage-2 output couples to the source node of its own loads (AMPP to LSP 2.44 fF, AMPN to LSN 2.62 fF) and, through the gate of the other side's cross device, to the other source node (AMPP to LSN 0.67 fF, AMPN to LSP 0.53 fF), and those mirror pairs agree within 0.18 fF.

The first drawing missed two decisions of the core bench at ff_hot, and its causes and the redrawing are in section 2.9.

Two planted faults come with the core, as patches that the sign-off command applies to a copy of the project. `tests/cases/quad_well_on_wrong_input.patch` joins the well of XM1B to INN in the layout script, and LVS finds the mismatch. `tests/cases/stage2_gates_crossed.patch` takes the stage-2 gates from the wrong stage-1 drains in the schematic and in the layout script alike, so LVS still matches, and the core row finds eight wrong decisions of eight. The picture `doc/tw_core_layout.png` is generated by `make png` (`layout/picture.py`) and committed.

## 10. Threshold block and bias layout

The threshold block `tw_thresholds` is drawn by `layout/tw_thresholds.py` and the bias `tw_bias` by `layout/tw_bias.py`, both from the kit's PCells, and `make build` writes and extracts both (`make thresholds-gds`, `make bias-gds` and their `-pex` targets). The string is one row of 18 rppd segments in one orientation, 16 in the string and a dummy at each end with both heads on VSS. Every tap leaves downwards into one selector slice a tap at the string's pitch, the decoders of each slice sit in n-wells on VDD and its switches and VREF-level gates in n-wells on VREF, and the thick-oxide foot switch has a row of its own under the LO selector. TH_HI and TH_LO run on the top track of their channel beside the taps, away from VREF. The bias is one row of self-cascode units (dummy, input, HI, LO, input, dummy) between two substrate ties.

`signoff/tw_thresholds.toml` and `signoff/tw_bias.toml` check each block alone (DRC, LVS and a capacitance-only extraction) and hold one row each: the worst tap error of the extracted threshold block over every pair of codes at VREF = 0.9 V and 1.0 V, at most 1 mV, and the error of each bias output against IBIAS / 2 over 0.3 V to 0.9 V of output and IBIAS of 4 uA to 6 uA, at most 2 %. In `signoff/tetrel_window.toml` both blocks carry their layouts, so every bench of the IP simulates all three leaves extracted. The planted fault `tests/cases/string_dummy_in_string.patch` lets the loop that joins the bottom heads of the string run one segment too far, so the right dummy is wired into the string next to VREF, and LVS finds the short. The pictures `doc/tw_thresholds_layout.png` and `doc/tw_bias_layout.png` are generated by `make png`.

## 11. Layout rules

Beside the kit's DRC, which the sign-off command runs, two of the kit's rules are measured on each drawn block by a script of the project's own. `make rules` runs it on `build/gds/tw_core.gds`, `build/gds/tw_thresholds.gds` and `build/gds/tw_bias.gds`, and it can be run on any GDS as `PYTHONPATH=python build/venv/bin/python -m twlayout.rules GDS [--top CELL]`. `make check` runs it, and each of the three blocks gives zero on every count.

The script prints one count a line, as `name = number`. Each count is the number of separate marker areas, so a space that breaks both rules of a layer, or two wide lines facing each other, counts once. The counts and the limits behind them are listed below.

| Count | Rules | Limit |
|---|---|---|
| `lu_b_violations` | LU.b | every part of N+Activ inside PWell lies within 20 um of a substrate tie |
| `metal1_wide_space_violations` | M1.e, M1.f | 0.22 um beside a line wider than 0.3 um over a parallel run above 1 um, and 0.6 um where width and run both exceed 10 um |
| `metal2_wide_space_violations` to `metal5_wide_space_violations` | Mn.e, Mn.f | 0.24 um beside a line wider than 0.39 um over a parallel run above 1 um, and 0.6 um where width and run both exceed 10 um |
| `topmetal2_wide_space_violations` | TM2.bR | 5 um beside a line wider than 5 um over a parallel run above 50 um, outside IND |
| `metal_wide_space_violations` | | sum of the five metal counts above |

The limits and the derived layers are those of the SG13G2 Layout Rules (sections 4.2, 5.16, 5.17, 5.25 and 7.2.2). N+Activ is Activ outside pSD and nSD:block, or under nSD:drawing. PWell is the area outside NWell and PWell:block, or under PWell:drawing. A substrate tie is Activ under pSD inside PWell. The wide part of a line and its parallel run are derived as in the kit's KLayout deck. The wide part is what survives shrinking and regrowing the metal by half the width limit, and the run is the projected length over which the space is short. LU.b is measured on every part of an N+ area, as the rule text says, where that deck passes a whole N+ shape if any of it is near a tie. The 20 um reach is a true distance in every direction, so the corner of a tie reaches 20 um along its diagonal too.

The script exits with 0 when every count is zero and with 1 when any is above zero. It exits with 2 and prints no count when the layout cannot be measured: the file is missing or unreadable, the named top cell is missing, there is no single top cell and none is named, or the cell holds no Activ or no Metal1. A layout with N+Activ in PWell and no substrate tie at all gets a note, and all of its N+ areas count against LU.b.

## 12. Bench run times

The table below gives the time of one run of each bench in the CI run of revision cc918f2, taken from the first to the last file that the run wrote in its folder. Every bench run is one ngspice or Icarus process of one thread, so this is its processor time give or take the start of the process, on a machine of 8 cores that ran eight simulations at once. Such a load puts 10 % to 40 % on the time of a run alone.

| Bench | Runs at one corner | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| staircase | 2 transients (nominal supply and 1.0 V) | 35 s and 28 s | 33 s and 26 s | 37 s and 32 s |
| delay | 3 transients (IBIAS 5 uA, 4 uA and 6 uA) | 42 s, 44 s and 41 s | 38 s, 42 s and 40 s | 39 s, 48 s and 45 s |
| offset | 160 searches, each one transient in one ngspice process | 5.3 s a search, 843 s | 5.5 s, 874 s | 5.0 s, 806 s |
| ripple, 10 MHz | one ngspice process of 10 transients | 186 s | 193 s | 176 s |
| ripple, 250 MHz | one ngspice process of 10 transients | 211 s | 207 s | 193 s |
| top | 1 transient with the debounce in Icarus, the flow, and the routed debounce on transistors | 308 s | 376 s | 310 s |
| pd_current | 1 transient | 45 s | 49 s | 37 s |
| input_current | 1 transient at 105 C | 39 s | 38 s | 32 s |
| model | 2 ngspice processes (55 trip trials, 6 transients) and one Icarus run | 100 s | 104 s | 101 s |
| stage2_hysteresis | 20 samples, two DC sweeps each | 40 s in all | 49 s | 39 s |
| debounce_power | the flow and one transient of the routed debounce on transistors, tt only | 215 s | | |
| logic | one Icarus run of the model and the debounce, no corner | 1 s | | |
| reset | Icarus on the RTL and on the synthesised netlist, with the synthesis, no corner | 4 s | | |
| flow | the stock OpenROAD flow on 2 cores, timing at two corners and the reset test of the routed netlist, no corner | 54 s (wall) | | |

The top bench's transient took about 180 s of its time at ss_cold, the flow about 60 s and the transistor run of the debounce about 90 s. In the CI run of revision f3de47b, with the changes of section 2.30, one top run took 309 s at tt, 354 s at ss_cold and 296 s at ff_hot, and one ripple run 220 s to 258 s, on a machine about 15 % slower for every bench than in the run of revision cc918f2. That run took 1,221 s of wall time and 7,172 s of processor time (7,036 s user and 137 s system). The CI run of revision 4dfbcb5 gave the same figures in 1,148 s and 6,579 s, with top runs of 272 s, 311 s and 257 s and ripple runs of 196 s to 227 s. The CI run of revision 082fc52 gave the same worst figure in every row in 1,961 s of wall time and 11,850 s of processor time (11,705 s user and 146 s system), on a machine with 8 cores on which every bench ran about 1.75 times slower. One delay transient took 69 s to 86 s, one ripple run 321 s to 384 s, one top run 426 s, 511 s and 435 s, one model run 173 s to 176 s, one offset search 7 s to 13 s and the debounce_power run 358 s. The delay bench at tt alone, with five cores idle, took 227 s for its three transients, so the machine and not the load of CI made the difference. The debounce_power bench runs at tt alone in CI, because its one row is at tt, and at ss_cold and ff_hot it took 262 s and 250 s outside CI (section 7.4).

The eight select-change benches (`select_lo_below`, `select_lo_above`, `select_hi_below`, `select_hi_above` and the same with `_jumps` after `select_lo` or `select_hi`) have no row, so CI does not run them. Eight of them at one corner took 1,047 s to 1,372 s in all (datasheet, section 11).

The CI run of revision cc918f2, on a clean clone with an empty HOME and 8 cores and nothing else running, took 1,104 s of wall time and 6,568 s of processor time (6,450 s user and 118 s system, as `time` prints it around `.ci/run`), against 8,000 s. The offset bench at three corners takes 2,523 s of it, the ripple bench 1,166 s and the top bench 994 s. The earlier CI runs of revisions e7879ed and e4d3c02, before the transistor runs of the debounce and the new rows, took 5,589 s and 6,455 s of processor time.
