# tetrel-window datasheet

tetrel-window is a clocked window comparator for IHP SG13G2. At every rising edge of a 50 MHz clock it compares the sense node VIN with two thresholds tapped from a resistor string on VREF, asserts HI when VIN lies above the HI threshold and LO when it lies below the LO threshold, and holds both outputs until the next edge. A synthesised debounce turns the decisions into a loss-of-signal flag, LOS. The IP serves as the loss-of-signal and overload detector for the average photocurrent of an optical receiver, whose sense node may sit anywhere from ground to the supply.

Each channel has a bulk-driven pair of thick-oxide PMOS devices with grounded gates, so the inputs drive the n-wells and any common mode from 0 V to VDD reaches the latch as a small difference just above ground. A static PMOS gain stage follows the pair. Its loads are NMOS diodes, each beside an NMOS gated by the other output on a shared source resistor, so its output common mode is a gate-source voltage that hardly follows the bias current. It drives a PMOS-input StrongARM latch and an SR latch. Both static stages are equalised after the latch has decided. The thresholds are taps of an rppd string, chosen by transmission gates. An NMOS mirror distributes the bias current.

## 1. Sources of the figures

The figures of this datasheet come from simulations of three kinds of netlist, and every table names its kind and its run.

| Kind | Netlist |
|---|---|
| extracted | the three drawn leaf blocks, the channel core (preamp, latch and SR stage), the threshold block and the bias, each as extracted by Magic with capacitance only, plus the input-well junctions of the core, joined by the estimated wiring of tw_top |
| schematic | the hand-written SPICE netlists of every block, with estimated wire loads |
| model | the real-number SystemVerilog model, fitted at each corner to fresh runs of the extracted core |

Unless a table says otherwise, the run is the CI run of revision f3de47b on a clean clone (`signoff run` on every configuration), with nominal devices. It gave the figures of the CI run of revision cc918f2 in every row but those of the top bench, whose transient then ran at a tighter tolerance. The debounce runs as RTL in Icarus inside the whole-circuit benches. Its current comes from its routed netlist on the kit's transistor cells, which the top bench and the debounce_power bench simulate apart (sections 7 and 12). The three corners are listed below.

| Corner | Devices | Supply | Temperature |
|---|---|---|---|
| tt | typical MOS and passives | 1.20 V | 27 C |
| ss_cold | slow MOS, wcs passives | 1.08 V | -40 C |
| ff_hot | fast MOS, bcs passives | 1.32 V | 105 C |

## 2. Pins

The pins of the IP are listed in the table below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| VIN | analog input | sense node, 0 V to VDD |
| VREF | analog input | top of the threshold string, 0.9 V to VDD - 50 mV |
| IBIAS | analog input | bias current, 4 uA to 6 uA (5 uA typical) into the NMOS mirror. In power-down the pin still sinks the bias current, at under 10 mV |
| CLK | digital input | 50 MHz, decisions at the rising edge. Stop it in power-down for the lowest current (section 10) |
| PD | digital input | power-down, active high, asynchronous. It must be high for at least two periods of CLK at start-up, after the supply has settled and with the selects driven |
| SEL_HI[2:0] | digital input | HI threshold code, asynchronous to CLK, held for at least two periods of CLK between changes. The first two decisions of both channels after a change are not valid (section 11) |
| SEL_LO[2:0] | digital input | LO threshold code, asynchronous to CLK, held for at least two periods of CLK between changes. The first two decisions of both channels after a change are not valid (section 11) |
| HI | digital output | VIN lay above the HI threshold at the last rising edge, with VIN settled 18 ns before it (section 4) |
| LO | digital output | VIN lay below the LO threshold at the last rising edge, with VIN settled 18 ns before it (section 4) |
| LOS | digital output | loss of signal, debounced (section 12). It follows the eighth decision of a run 50 ns after that decision's rising edge, plus the clock-to-output delay of the debounce |

## 3. Operating range

The IP is specified over the conditions below.

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.20 | 1.32 | V |
| Temperature | -40 | | 105 | C |
| VIN | 0 | | VDD | V |
| VIN source impedance | | 2 | | kOhm |
| VREF | 0.9 | 1.0 | VDD - 0.05 | V |
| IBIAS | 4 | 5 | 6 | uA |
| CLK frequency | | 50 | | MHz |

Every row holds with IBIAS anywhere from 4 uA to 6 uA where it was run there: the bias row over that range, and the delay at both ends (section 4). The offset, ripple and wake-up rows were run at 5 uA only.

VIN may be driven up to 0.3 V beyond either rail through the 2 kOhm source impedance, and decisions are right again from the first rising edge that comes 18 ns or more after VIN has returned to the range 0 V to VDD. A return at the falling edge of CLK to 5 mV inside a threshold was decided wrong at the first edge (extracted blocks, one-off runs outside CI that are not kept in the project). At -0.3 V and ff_hot 1.48 uA flows out of VIN in simulation. The n-well to substrate diodes of the four input wells are not in the extracted netlist, which carries only their capacitance, and by the kit's diode model they add about 0.42 uA at -0.3 V and ff_hot. These figures come from the design review's runs on the extracted core (design review, F6) and were not run again on the drawn blocks.

The thresholds follow from the codes as given below.

| Threshold | Value | Range at VREF = 1.0 V |
|---|---|---|
| HI | VREF x (9 + SEL_HI) / 16 | 562.5 mV to 1,000 mV |
| LO | VREF x (1 + SEL_LO) / 16 | 62.5 mV to 500 mV |

The HI threshold always lies above the LO threshold. The VREF floor of 0.9 V keeps the lowest LO threshold (56 mV) seven times the specification's offset sigma of 8 mV above ground, and the narrowest window (56 mV) about five sigmas of the difference between two channels from inversion. VREF stays 50 mV below VDD, so that an input at the supply still reads as HI.

The taps deviate from the ideal fractions by the resistance of the string's foot switch and by the leakage of the selectors. The table below gives the worst tap error of the extracted threshold block alone, over every pair of codes at VREF = 0.9 V and 1.0 V, with 55 fF on each threshold (tap_error row of the threshold block's configuration, CI run). A resistance and capacitance extraction gave 0.388 mV at tt, which is not part of the row.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Worst tap error, block alone | 1 mV | 0.213 mV | 0.270 mV | 0.332 mV |

With the cores attached and VIN on either side of a threshold, the tap averaged over a clock period lies 0.15 mV to 0.36 mV from its ideal value at every corner (select-change benches, extracted, section 11), so no DC current from the cores reaches the string. At the rising edge the kickback of the cores moves a tap by up to 1.6 mV at ss_cold, and by up to 4.3 mV when the other channel's input lies far from its own threshold, because both buses hang on one string. That move decays within the period and is part of every figure that decides against a tap, such as the offset, delay and ripple rows. The tap source impedance, string and switch together, is at most 22.5 kOhm (ss_cold, tap 9, check_thresholds bench on the schematic of the block).

The bias mirror hands each channel's tail a copy of IBIAS / 2. Its row (error of each output at most 2 % over outputs of 0.3 V to 0.9 V and IBIAS of 4 uA to 6 uA, 1.22 %, 0.86 % and 1.57 % at tt, ss_cold and ff_hot) holds on nominal devices. The table below gives the spread under the kit's mismatch models, from 300 fixed-seed samples of the extracted bias at each corner (`make bias-mismatch`, revision a175087). The mean and sigma are those of the signed error at IBIAS = 5 uA with both outputs at 0.6 V, positive where an output sinks more than IBIAS / 2. The median, the worst case and the count are those of each sample's largest error over the whole range of the row.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| IBN_HI, mean and sigma | +0.47 %, 2.37 % | +0.25 %, 2.89 % | +0.69 %, 1.91 % |
| IBN_LO, mean and sigma | +0.59 %, 2.32 % | +0.39 %, 2.84 % | +0.80 %, 1.85 % |
| IBN_HI - IBN_LO, sigma | 2.46 % | 3.01 % | 1.99 % |
| Largest error over the range, median of the samples | 3.45 % | 3.80 % | 3.37 % |
| Largest error over the range, worst sample | 9.65 % | 11.73 % | 7.92 % |
| Samples above 2 % | 263 of 300 | 272 of 300 | 286 of 300 |
| Processor time of the 300 samples | 280 s | 318 s | 317 s |

The two outputs share the input device, so their difference spreads little more than one output alone. A tail current 3 sigma off at ss_cold (8.7 % of IBIAS / 2) was represented by scaling IBIAS to 5.43 uA and 4.57 uA, which moves both tails and the whole bias together on nominal devices (delay bench, `signoff sim signoff/tetrel_window.toml delay --corner ss_cold --at ibias=...`, extracted, the circuit of revision bbf96c3). The delay at 5 mV was then 2.65 ns at the high end and 2.54 ns at the low end, against 2.59 ns at 5 uA and the 4 ns of section 4.

## 4. Decision delay

The delay is taken from CLK crossing VDD/2 to HI or LO crossing VDD/2. It follows t = T ln(Va / |dVin|) over the overdrives of interest, down to a floor at full overdrive. The specified figure is the worst of eight steps from full opposite overdrive to 5 mV, at both rail-near common modes and at a 0.5 V threshold behind 25 kOhm (delay bench, extracted).

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Delay at 5 mV after full overdrive | 4 ns | 1.42 ns | 2.59 ns | 1.11 ns |

The same bench runs with IBIAS at both ends of its range (delay_ibias_range row, a row of the project's own). The stage-2 output common mode is the gate-source voltage of its diode loads plus their source resistor's drop, so it moves by about 20 mV over the range, and the delay with it.

| IBIAS | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 4 uA | 4 ns | 1.41 ns | 2.49 ns | 1.11 ns |
| 5 uA | 4 ns | 1.42 ns | 2.59 ns | 1.11 ns |
| 6 uA | 4 ns | 1.43 ns | 2.74 ns | 1.10 ns |

VIN must settle 18 ns before the rising edge that decides on it, as in every bench, which moves VIN 2 ns after the edge before. After a step that lands later, for example at the falling edge of CLK, the next decision can keep its previous value. The delay bench with its eight steps moved to the falling edge of CLK gave a wrong or missing decision in every case at tt (extracted core, revision 02f6ba5, one run outside CI).

The model bench measures the delay of one extracted core with the input settled, both directions, at five common modes. The table below gives the mean of the two directions at mid supply (VDD/2), for the transistors and for the model fitted at the same corner (model bench, CI run).

| Overdrive | tt, extracted | tt, model | ss_cold, extracted | ss_cold, model | ff_hot, extracted | ff_hot, model |
|---|---|---|---|---|---|---|
| 0.5 mV | 1.50 ns | 1.50 ns | 2.70 ns | 2.75 ns | 1.17 ns | 1.17 ns |
| 2 mV | 1.37 ns | 1.36 ns | 2.47 ns | 2.43 ns | 1.06 ns | 1.06 ns |
| 5 mV | 1.28 ns | 1.27 ns | 2.31 ns | 2.22 ns | 0.99 ns | 0.99 ns |
| 20 mV | 1.14 ns | 1.14 ns | 1.96 ns | 1.90 ns | 0.88 ns | 0.89 ns |
| 50 mV | 1.05 ns | 1.05 ns | 1.64 ns | 1.69 ns | 0.82 ns | 0.81 ns |
| VDD | 0.99 ns | 0.98 ns | 1.49 ns | 1.49 ns | 0.74 ns | 0.74 ns |

At 5 mV the delay grows by 0.02 ns to 0.06 ns from a common mode of 0.05 V to one of VDD - 0.05 V. Rising decisions are slower than falling ones by up to 0.05 ns at tt and 0.1 ns at ss_cold.

![Decision delay against overdrive](model_delay.png)

## 5. Offset

The offset is the sigma of the trip point over 20 fixed-seed mismatch samples at each common mode of the input staircase, before any trim (offset bench, extracted, CI run). There is no trim. Each trip point is found by a bisection to 0.16 mV in one transient, one decision a trial, with the signal side moved behind 2 kOhm and the threshold side held behind 25 kOhm, so every judged decision follows another one by one period.

| Common mode (V) | 0.0025 | 0.1025 | 0.2025 | 0.3025 | 0.5025 | 0.8025 | 0.9975 | VDD - 0.0075 |
|---|---|---|---|---|---|---|---|---|
| tt (mV) | 2.14 | 2.26 | 2.35 | 2.43 | 2.63 | 2.92 | 3.08 | 3.23 |
| ss_cold (mV) | 1.90 | 2.01 | 2.08 | 2.18 | 2.36 | 2.61 | 2.79 | 2.85 |
| ff_hot (mV) | 3.91 | 3.98 | 4.11 | 4.25 | 4.51 | 4.90 | 5.17 | 5.51 |

Twenty samples give the sigma to about 16 % at one sigma. The table below gives the sigma of 200 fixed-seed samples at VDD - 7.5 mV, the common mode of the largest sigma, with seeds 1 to 200, so that the first 20 are those of CI (`make offset-large`, extracted, the circuit of revision bbf96c3). The processor time is that of the whole run of each corner. The 20 samples of CI at all eight common modes took 843 s, 874 s and 806 s at tt, ss_cold and ff_hot in the CI run of revision cc918f2 (design notes, section 12).

| Corner | 200 samples | The first 20 of them | Mean | Processor time |
|---|---|---|---|---|
| tt | 3.15 mV | 3.23 mV | -0.44 mV | 1,037 s |
| ss_cold | 2.80 mV | 2.85 mV | -0.31 mV | 1,047 s |
| ff_hot | 4.97 mV | 5.51 mV | -0.53 mV | 957 s |

The limit is 8 mV at every common mode. With nominal devices the trip point lies 0.02 mV to 0.25 mV below the threshold (model bench, extracted), and the model carries this as its offset. The offset rose at ff_hot from 3.36 mV with the rppd loads of stage 2 to 5.51 mV with the present loads (design notes, section 2.26).

![Offset sigma against common mode](offset_sigma.png)

## 6. Supply ripple rejection

The trip shift is the largest move of a channel's trip point under 50 mVpp of sine ripple on VDD, over eight ripple phases against the clock, with the thresholds block and the bias on the same supply (ripple bench, extracted, CI run). The trip without ripple is resolved to 0.25 mV and each trip with ripple to 0.5 mV, so the figures come in steps of 0.25 mV, and a shift beyond 1.5 mV would end the run with no figure.

| Ripple | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 10 MHz | 2 mV | 0.25 mV | 0.25 mV | 0.25 mV |
| 250 MHz | 2 mV | 0.25 mV | 0.25 mV | 0.25 mV |

The shift against phase at tt is drawn below for both channels at the lowest and the highest tap of each selector.

![Trip shift against ripple phase](ripple_phase.png)

## 7. Supply current and energy

The current of each block is averaged over the same window of the whole-circuit bench as the total (top bench, extracted, CI run, 50 MHz, VREF = 1.0 V). The total counts VDD, VREF and IBIAS.

| Block | Supply | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| HI core | VDD | 41.7 uA | 37.3 uA | 47.1 uA |
| LO core | VDD | 42.1 uA | 37.1 uA | 48.4 uA |
| String | VREF | 20.0 uA | 18.4 uA | 21.9 uA |
| Selectors | VDD | 0.000 uA | 0.000 uA | 0.025 uA |
| Bias mirror | IBIAS | 5.0 uA | 5.0 uA | 5.0 uA |
| Bias mirror | VDD | 0.000 uA | 0.000 uA | 0.000 uA |
| Total of the specification's row | | 108.8 uA | 97.8 uA | 122.5 uA |
| Debounce on transistors, steady dark stretch | VDD | 1.5 uA | 1.3 uA | 4.7 uA |
| Whole IP | | 110.3 uA | 99.1 uA | 127.1 uA |

The specification limits the row's total to 150 uA at tt, and the figures at ss_cold and ff_hot are given for information. The debounce runs in Icarus in the bench's transient, and the bench adds the current of its routed netlist on the kit's transistor cells in a steady stretch of 16 dark decisions at the same corner, which differs from a steady stretch inside the window by under 0.5 % (section 12). The power budget gives the whole IP about 100 uA, and the row of the project's own that holds it there at tt stays open at 110.3 uA (design notes, section 2.27). Each channel draws 10 uA in stage 1, 10 uA in stage 2 and 2.5 uA in its mirror reference, and about 19 uA in the switching of its latch, SR stage and clock buffer.

A decision of one channel costs 1.01 pJ from VDD at tt (41.9 uA x 1.2 V / 50 MHz, the mean of the two cores), 0.80 pJ at ss_cold (37.2 uA x 1.08 V) and 1.26 pJ at ff_hot (47.8 uA x 1.32 V). The string adds 0.40 pJ from VREF at tt for each rising edge, shared by both channels. Most of the energy is the static current of the two preamp stages, so it does not fall with the clock rate.

![Supply current by block](supply_current.png)

## 8. Input-referred noise

The noise figures are estimates. ngspice has no periodic noise analysis and its devices are silent in a transient, so the two static stages of one extracted core are taken from .noise at the operating point before an evaluation (latch in reset), integrated from 1 kHz to 10 GHz and divided by the gain. The latch is added from a replica of its input pair at the start of an evaluation, referred through the preamp gain (noise bench, `signoff sim signoff/tetrel_window.toml noise --corner tt,ss_cold,ff_hot` on the circuit of revision bbf96c3, extracted). The common modes are 0.0025 V (low), 0.5025 V (mid) and VDD - 0.0075 V (high). No row reads these figures, so the CI run does not make them.

| Corner | Common mode | Preamp gain | Static stages | Latch | Total |
|---|---|---|---|---|---|
| tt | low / mid / high | 12.1 / 10.2 / 8.56 | 151 / 173 / 202 uV | 50 / 60 / 71 uV | 159 / 183 / 214 uV rms |
| ss_cold | low / mid / high | 17.2 / 14.4 / 12.1 | 117 / 134 / 153 uV | 21 / 25 / 30 uV | 119 / 137 / 156 uV rms |
| ff_hot | low / mid / high | 5.92 / 5.35 / 4.41 | 234 / 262 / 313 uV | 161 / 178 / 216 uV | 284 / 317 / 381 uV rms |

The gains are DC gains with the latch in reset. The source resistors (2 kOhm and 25 kOhm) account for 62 uV to 85 uV of the static-stage figures. At the worst estimate (381 uV rms at ff_hot near VDD) a 5 mV step lies more than thirteen sigmas above the noise.

## 9. Input current

The input current is the current into VIN with VIN at 0 V, where both channels are in full overdrive, at 105 C (input_current bench, extracted, CI run). The limit of 1 uA is a stretch row of the specification.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Input current, VIN = 0 V, 105 C | 1 uA | 0.0051 uA | 0.011 uA | 0.0024 uA |

The MOS model has no parasitic PNP from the source through the n-well to the substrate, so that share of the current is not simulated.

## 10. Power-down and wake-up

PD high turns off the tails, the string and the bias, holds the latches in reset, clears HI and LO, resets the debounce and sets LOS, with or without a clock. The debounce has no other reset, so PD must be high for at least two periods of CLK at start-up. IBIAS is still sunk in power-down, through a switch that holds the pin under 10 mV, so the bias source stays inside its compliance and needs no recovery when PD falls. The source may also be turned off.

The current in power-down is given below for each pin, with VIN at 0 V through 2 kOhm and VREF at VDD - 50 mV (pd_current bench, extracted, CI run). The debounce runs in Icarus in that bench, and its row gives the routed netlist on transistors (debounce_power bench at tt in the CI run, at ss_cold and ff_hot in the runs of design notes, section 7.4). PD holds the debounce's clock gate still, so its clock does not switch in power-down.

| Pin | CLK | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| VDD, analog blocks | running | 1.346 uA | 1.233 uA | 1.812 uA |
| VDD, analog blocks | stopped | 0.003 uA | 0.0001 uA | 0.302 uA |
| VREF | either | 0.0002 uA | 0.00003 uA | 0.013 uA |
| VDD, debounce on transistors | running | 0.032 uA | 0.004 uA | 2.35 uA |
| IBIAS | either | 5.0 uA sunk | 5.0 uA sunk | 5.0 uA sunk |

The project holds VDD and VREF of the analog blocks together to 1 uA with the clock stopped, and that row is met. With the clock running both cores draw 0.62 uA (ss_cold) to 0.89 uA (ff_hot) each in their clock input gates, and the row at 1 uA stays open (design notes, section 2.17). At ff_hot the debounce leaks 2.3 uA through its standard cells whatever the clock does, which no row counts yet (debounce_leakage in the list of open items).

After PD falls, the debounce synchronises the release in two periods of CLK and holds its count cleared for eleven more falling edges, and HI and LO reach it two periods late, so the eleventh decision after the release, or the twelfth when PD falls while CLK is low, is the first that it counts. HI and LO are valid from the tenth decision. A LOS that PD has set is cleared by eight consecutive decisions that are not below LO, so an input in the window or above HI at the release clears it. The first counted decision below LO hands it to the input, whose LOS only in-window decisions clear.

The wake-up below is the first decision after the release from which HI and LO stay right and both tail mirror gates stay within 5 mV of their final value, for the worst of three inputs at the release: dark, 5 mV above the HI threshold and 5 mV below the LO threshold (top bench, extracted, CI run). The project holds it to 7 decisions.

| Corner | Dark | 5 mV above HI | 5 mV below LO | Wake-up | Margin to the first counted decision |
|---|---|---|---|---|---|
| tt | 5 | 5 | 5 | 5 | 6 |
| ss_cold | 5 | 5 | 5 | 5 | 6 |
| ff_hot | 5 | 5 | 5 | 5 | 6 |

## 11. Select changes

A change of SEL_HI or SEL_LO moves its bus across up to half of VREF, and the charge comes out of the one string that feeds both selectors, so both thresholds move for a few decisions. The selects are asynchronous to CLK, so every change is simulated at four phases of the clock: 0.3 ns before a rising edge, at the falling edge, 2 ns after a rising edge, and 0.3 ns after a rising edge, while that decision is still being made. Decision 1 is the first whose rising edge comes after the change, and decision 0 is the one in progress when a change comes within 5 ns after its edge.

Eight select-change benches cover both selects with VIN 5 mV below or 5 mV above a threshold. The four walk benches take one select through every code one step at a time and through both full jumps, with the four phases in turn, and the four jumps benches make both full jumps (000 to 111 and back) at every phase. Each runs first with VIN 5 mV from the threshold of the other channel, whose select stays, and then 5 mV from the new threshold of the moved one. The table below gives their figures (`signoff sim signoff/tetrel_window.toml BENCH --corner CORNER -j 4` for all eight benches, extracted, nominal devices, the circuit of revision bbf96c3). The counts are sums over the eight benches, and every other figure is the worst of them.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Wrong decisions of the other channel, decisions 1 and 2 | 18 | 23 | 15 |
| Wrong decisions of the moved channel, decisions 1 and 2 | 43 | 43 | 42 |
| Wrong decisions in progress at a change (decision 0) | 0 | 0 | 0 |
| Other channel right from decision | 3 | 3 | 3 |
| Moved channel right from decision | 3 | 3 | 3 |
| Both taps within 1 mV of their final value from decision | 3 | 4 | 3 |
| Largest move of the other channel's tap at the first decisions | 47.6 mV | 62.9 mV | 39.1 mV |
| Processor time of the eight benches | 1,075 s | 1,372 s | 1,047 s |

The phase decides whether the second decision can still be wrong. The table below gives, for each phase, the decision from which each channel was right at every corner, and the time of that decision after the change.

| Phase of the change | Other channel right from | Moved channel right from | That decision after the change |
|---|---|---|---|
| 0.3 ns before a rising edge | 3 | 3 | 40.3 ns |
| at the falling edge | 3 (2 at ff_hot) | 3 (2 at ff_hot) | 50 ns |
| 2 ns after a rising edge | 2 | 3 at ss_cold, 2 elsewhere | 58 ns at ss_cold, 38 ns elsewhere |
| 0.3 ns after a rising edge | 2 | 2 | 39.7 ns |

A full jump pulls the other channel's tap by up to 112 mV within 4 ns at ss_cold, and the tap returns with a time constant of about 9.5 ns, set by the string's 12 kOhm at the tap and the capacitance of both buses and both core inputs. The second decision comes 20.3 ns after a change just before a rising edge and 30 ns after one at the falling edge, when the tap can still be 5 mV off (design notes, section 2.24). No decision in progress at a change was wrong. After any change of either select, the first two decisions of both channels are therefore not valid, and HI and LO are valid again from the third decision after the change.

The debounce ignores the decision in progress when a change reaches it and the three after it, neither counting nor clearing them, so a run that a change interrupts continues after it. The selects pass a two-stage synchroniser in the debounce and HI and LO pass two stages too, so the window covers the first three decisions after a change wherever it falls against the clock, one more than the two that are invalid. The logic bench checks this with changes 0.5 ns before the falling edge, at which the debounce samples the selects, and with the two invalid decisions forced to the answer that would break the run (section 12). The whole-circuit bench moves SEL_LO 0.3 ns before a rising edge and SEL_HI 2 ns after one at VREF = 1.0 V, and the reverse at 0.9 V, and judges every decision from the third after each change. A change must be held for at least two periods of CLK, because a shorter pulse can move the taps without being seen.

## 12. Debounce

The debounce samples HI and LO at the falling edge of CLK, two periods late, together with the synchronised selects. Its behaviour is given below.

| Decision | LOS low | LOS high, set by the input | LOS high, set by PD |
|---|---|---|---|
| below LO (LO and not HI) | count, LOS set at the eighth in a row | count cleared | count cleared, LOS handed to the input |
| inside the window (neither) | count cleared | count, LOS cleared at the eighth in a row | count, LOS cleared at the eighth in a row |
| above HI, or HI with LO | count cleared | count cleared | count, LOS cleared at the eighth in a row |
| in the window of a select change | count kept | count kept | count kept |

The self-checking bench (logic bench, model and the clock-gated RTL in Icarus, CI run) judged 18,320 decisions of each channel and 19,196 LOS values over photocurrent fades into the dark and back, a HI decision inside a count, HI with LO, select changes inside every count at both clock edges and 0.5 ns before the falling edge with the two invalid decisions after them forced wrong, PD pulses with the input above HI, in the window and dark before and after, and releases of PD while CLK is high with VIN at 0 V, with no failure. The reset test found no unknown output after the shortest PD pulse of two periods at start-up, on the RTL and on the synthesised netlist.

Every flop of the debounce takes its clock from the kit's latch-based clock gate (sg13g2_lgcp_1), which passes only the edges at which some flop would change. A steady stretch, in the dark or inside the window, therefore clocks no flop, and PD holds the gate's clock input still. The behaviour at the pins is that of the table above.

The debounce was placed and routed by the kit's stock OpenROAD flow (flow bench, CI run), with the results below. Slack is taken with a 5 % derate, each corner with only its own Liberty, and HI and LO settling 4 ns after the rising edge. The selects are synchronised, so they are false paths.

| Figure | Slow (1.08 V, 125 C) | Fast (1.32 V, -40 C) |
|---|---|---|
| Worst setup slack | 3.46 ns | 4.28 ns |
| Worst hold slack | 0.38 ns | 0.10 ns |
| Routing and antenna violations | 0 | |
| Design area after routing, without fill | 2,694 um2 (69 % of the core, 30 flops, 145 cells) | |

The supply current of the routed netlist on the kit's transistor cells, with each net's wiring capacitance from the flow's parasitics, is given below for each stretch of a record of decisions at 50 MHz (debounce_power bench at tt in the CI run, and at ss_cold and ff_hot in `signoff sim signoff/tetrel_window.toml debounce_power --corner C` on the same RTL, design notes, section 7.4). The project holds the steady stretches to 5 uA at tt, and that row is met.

| Stretch | tt | ss_cold | ff_hot |
|---|---|---|---|
| PD high, CLK running | 0.032 uA | 0.004 uA | 2.35 uA |
| Steady dark | 1.55 uA | 1.33 uA | 4.65 uA |
| Steady inside the window | 1.55 uA | 1.33 uA | 4.63 uA |
| Fade into LOS and out, 24 decisions | 50.6 uA | 43.8 uA | 62.9 uA |

A fade clocks the flops at most edges, because the count moves. At ff_hot 2.3 uA of every figure is the leakage of the standard cells at 105 C.

## 13. Real-number model

The model `tw_window_model` contains two channels, the threshold taps and the debounce RTL, with the pins of the IP. A channel decides at every rising edge of CLK on dVin = INP - INN - offset(cm), where the offset is linear in the common mode between three fitted points. Its output follows after t = max(floor, T ln(Va / |dVin|)). A decision that would take half a period or longer is lost and the output keeps its level, as in the SR stage, so dVin = 0 holds the previous output. The parameters fitted at each corner are listed below (model bench, extracted, CI run). The parameter defaults of the model are the tt fit.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| T | 0.0973 ns | 0.2305 ns | 0.0768 ns |
| Va | 2,447 V | 74.8 V | 2,010 V |
| Floor | 0.985 ns | 1.490 ns | 0.745 ns |
| Offset at 0.05 V | -0.254 mV | -0.137 mV | -0.137 mV |
| Offset at VDD/2 | -0.176 mV | -0.098 mV | -0.059 mV |
| Offset at VDD - 0.05 V | -0.176 mV | -0.098 mV | -0.020 mV |

Va lies far above any input because the law also carries the fixed delay of the clock buffer and the SR stage. The model's agreement with fresh runs of the extracted core, on points that the fit did not use, is given below.

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Trip point error | 1 mV | 0.004 mV | 0.020 mV | 0.046 mV |
| Delay error | 20 % | 3.63 % | 7.11 % | 3.11 % |

## 14. Layout

Each analog block is a leaf cell drawn from the kit's device cells by a script, and each passes the kit's DRC and matches its schematic in LVS in its own configuration (`signoff run signoff/tw_core.toml`, `signoff/tw_thresholds.toml` and `signoff/tw_bias.toml`, CI run). The project's own measurement of LU.b and of the wide-metal spacing gives zero on all three. The figures are listed below.

| Block | Area | Wiring capacitance | Content |
|---|---|---|---|
| Channel core (tw_core), one a channel | 5,984 um2 | 623.8 fF, with the input-well junctions of 27.35 fF a well | four input units in a common-centroid row, each in its own n-well inside guard rings, and the stage-2 loads mirror-imaged in a row beside the stage-1 loads |
| Threshold block (tw_thresholds) | 6,448 um2 (99.0 um x 65.1 um) | 575.1 fF (TH_HI 16.4 fF, TH_LO 15.3 fF) | 16 rppd segments and a dummy at each end in one row and one orientation, one selector slice a tap under the string, the thick-oxide foot switch in a row of its own |
| Bias (tw_bias) | 567.1 um2 (58.1 um x 9.8 um) | 50.2 fF | self-cascode units in one row: dummy, input, HI, LO, input, dummy |

The two channels, the string and the bias are not yet assembled into one macro, and the debounce is routed on its own. The layouts are shown below.

![Layout of the channel core](tw_core_layout.png)

![Layout of the threshold block](tw_thresholds_layout.png)

![Layout of the bias](tw_bias_layout.png)
