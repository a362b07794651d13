tetrel-window design review
===========================

1. Findings on the plan
-----------------------

The plan was reviewed before design by reviewers who had only the specification and the plan. They worked each case by hand from the kit's model cards, so nothing in this table was simulated at review time. The table below gives each finding with its fix and the test or run that covers it, and says whether that test exists in the project yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - gm/gmb taken as 4. The kit gives about 6 near ground and 11 to 12 near the supply, so 16 um2 devices and a preamp gain of 0.15 to 0.4 refer 8.4 to 12.8 mV of offset at the supply-side common mode.
     - high
     - Larger input devices, a static gate-driven second stage ahead of the latch, and gm/gmb confirmed from a .op before sizing. The .op gave 4 and 7 (design notes, section 1), so the sizes follow the kit's figures.
     - offset bench at all eight common modes (exists); body_effect bench at three corners (exists)
   * - D2
     - Latch kickback lifts the stage-1 drains above the common source at ff_hot and couples about 13 mV into a well behind 25 kOhm.
     - high
     - The static stage 2 drives the latch, so the kick lands on a low-impedance node.
     - delay bench with the threshold behind 25 kOhm at both rail-near common modes (exists); staircase bench prints drain and well excursion at the evaluate edge (exists)
   * - D3
     - 50 mVpp ripple at 250 MHz swings the tail current 25 % through the mirror gate and shifts the trip by about 4 mV.
     - medium
     - A MOS capacitor from the tail mirror gate to VDD. The plan's 3.5 pF made the bias too slow after power-down (design notes, section 2.3), so the capacitor is now 9 um2 and the tails' own gate capacitance to VDD does most of the bypassing, about 0.7 pF a channel in all.
     - ripple bench at 10 MHz and 250 MHz with the real thresholds block (exists)
   * - D4
     - The ripple search alone would take 2,500 to 7,300 CPU seconds, and faults and layout checks were not counted.
     - high
     - One transient serves eight phases of a bisection step, and the bench runs two cores with bias and thresholds only.
     - measured CPU time of each bench in the design notes, section 12 (exists)
   * - D5
     - A latch that carries the whole offset budget needs about 27 uA a channel, which breaks the supply budget.
     - medium
     - Stage 2 carries the gain, so the latch needs only about 2 mV at its input.
     - supply_current row on the top bench, which also prints the current of each block (exists)
   * - D6
     - A small triode clamp has 0.72 % resistance spread, which refers several millivolts through I/gmb.
     - medium
     - rppd loads of 38 um2 (about 0.3 % pair spread from the kit's mismatch model).
     - offset bench, whose mismatch models vary all three terms (exists)
   * - D7
     - VREF = 0.2 V puts the lowest LO tap inside the offset spread, and an inverted window gives HI = LO = 1.
     - high
     - VREF range 0.9 V to VDD, and HI with LO counted as a HI decision by the debounce.
     - top bench at VREF = 1.0 V and 0.9 V (exists); logic bench cases with HI = LO = 1 (exist)
   * - D8
     - After the release of PD, in-window decisions from a channel whose tail is still off could clear LOS with the input dark.
     - medium
     - The debounce holds LOS and clears its count for ten decisions after the synchronised release.
     - top bench releases PD while CLK is high with VIN at 0 V and checks that LOS never falls (exists); logic bench forces in-window decisions inside the release window (exists)
   * - D9
     - Delay law fitted from 5 mV points only cannot separate T from Va, and gives negative or infinite delays.
     - medium
     - Fit from 0.5, 5 and 50 mV at three common modes, clamp the delay between a floor and half a period.
     - model_trip and model_delay rows on the model bench (exists)

2. Cases from the second review
-------------------------------

These cases were found by reading the plan and the specification. Each was then run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Preamp recovery from full opposite overdrive was not in the delay budget, and benches that hold a 5 mV input static cannot see it.
     - high
     - The delay bench steps from full opposite overdrive to 5 mV one period before each judged edge. It failed at first (design notes, 2.1 and 2.2), and stage 2 and the input devices were resized until it passed.
     - delay bench (exists); top bench steps from beyond HI to below LO within one period (exists)
   * - R2
     - At 250 MHz every clock edge meets the same ripple phase, so eight decisions measure one phase eight times.
     - medium
     - The ripple is shifted by one eighth of its period in each slot of the transient, with two settling periods before the judged edge, and the bench refuses to run unless the eight phases at the edges differ.
     - ripple bench and its unit test (exist)
   * - R3
     - The ripple row could pass at an easy common mode and miss near VDD, where gm/gmb is highest.
     - medium
     - The ripple figure is the worst over the HI channel near the supply, the LO channel near ground and both channels at the middle of the string.
     - ripple bench (exists)
   * - R4
     - With VREF = VDD and SEL_HI = 7 the HI threshold equals the supply, so an overload at VIN = VDD is not reliably detected.
     - medium
     - VREF is limited to 0.9 V to VDD - 50 mV in the pin table of the README and in the operating range of the datasheet.
     - top bench with SEL_HI = 7, VREF = VDD - 0.05 V and VIN = VDD (exists)

3. Review of the first build
----------------------------

The first build was measured against the specification on the schematic, and the routes of the revised plan were read by one fresh reviewer who had only the specification and the revised plan. That reviewer checked each case with short operating-point and transient runs of single devices and small probe circuits on the kit's cards. Cases P1 to P4 come from the measurements, and E1 to E5 from the reviewer. Each was then run on the bench named in the last column, on the schematic of the second build.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The gain from the wells to the latch inputs was 1.68 near ground and 1.03 near VDD at tt, and 1.06 and 0.64 at ff_hot, with a stage-1 gain of 0.21 to 0.45. The latch's offset reached the input almost undivided, and the offset bench gave 19.4 mV at ff_hot against 8 mV. With loads to VSS the stage-1 gain is (gm/I)(I R)/(gm/gmb), and I R is capped by the common source, so a thin-oxide pair cannot pass about 0.3 near VDD at any current.
     - high
     - A thick-oxide input pair (gm/gmb 1.6 to 2.7), stage-1 loads of 16 kOhm, and both stages equalised while the latch holds its decision (design notes, 2.5). The gain to the latch became 7.2 and 5.0 at tt and 3.7 and 2.6 at ff_hot.
     - check_preamp at tt, ss_cold and ff_hot; offset_sigma at tt, ss_cold and ff_hot (design notes, section 3)
   * - P2
     - The preamp had no drain clamps, although the plan has them. With VIN at 0 V both channels are in full overdrive, and the drain of the VIN side sets the forward bias of its drain-well junction.
     - medium
     - NMOS diode clamps on both stage-1 drains. The drain of a side that carries the whole tail sits at 0.24 V at ff_hot.
     - check_preamp prints that drain (drain_full_v) at every corner; input_current at 105 C (4.4 nA at ff_hot)
   * - P3
     - The ripple search at 250 MHz ran 15 transients of about 110 s each in sequence and hit the sign-off command's 30-minute limit at all three corners on a busy host. CI took 15,200 CPU s and failed, and passed in 941 s only on an idle 8-core host, so a 2-core machine had no margin.
     - high
     - Each search runs inside one ngspice process with a counted number of trials (ten a search) or transients (twelve a run), and the top bench's step limit and tolerance were relaxed (design notes, 2.8 and section 5). One ripple run at ff_hot and 250 MHz still needs about 297 CPU s, at the limit of 300 s, and stands open.
     - CPU time of each bench in the design notes, section 12, and of the whole run in the README; the CI run on a clean clone took 6,709 CPU s and 935 s on 8 cores
   * - P4
     - After PD fell, LO was wrong for the first nine decisions at tt (VIN at 0 V) and the debounce counts from the eleventh, so the wake-up margin was one decision, and two at ff_hot.
     - medium
     - The bias mirror's gate area was cut from 768 um2 to about 100 um2 (design notes, 2.7). The top bench prints the wake-up from the outputs and from the tail mirror gates.
     - top bench at every corner, and the crossings (design notes, sections 3 and 4)
   * - E1
     - Drains at 0.2 V to 0.3 V put a thick-oxide pair near triode at ff_hot with the wells at 0 V (common source 0.33 V), where the gain falls from 1.49 at 0.20 V to 0.45 at 0.30 V, and the rppd spread moves a 0.30 V target to 0.27 V to 0.34 V.
     - high
     - Drains at about 0.16 V (16 kOhm at 10 uA). The stage-1 source-drain voltage at ff_hot with the wells at 0 V is 0.15 V.
     - check_preamp prints stage1_vsd_ground and the stage-1 gain at every corner
   * - E2
     - Larger stage-1 loads slow the recovery from full overdrive. 20 ns after VIN stepped from 1.2 V to 5 mV below a 0.5 V threshold behind 25 kOhm, the stage-1 difference still had the wrong sign.
     - high
     - Both stages are equalised in the hold window, and the thick-oxide units were shortened to 0.5 um (design notes, 2.6).
     - delay bench with steps from 0 V and from VDD to 5 mV either side of 0.5 V behind 25 kOhm, at every corner (1.07 ns to 2.17 ns)
   * - E3
     - At VIN = 0 V the VIN device carries the whole tail, and unclamped loads put its drain near 0.46 V, where the drain-well junction draws 0.18 uA to 0.64 uA a well at ff_hot. The PSP card has no parasitic PNP to the substrate, so that share of the current is never simulated.
     - medium
     - Drain clamps and 16 kOhm loads hold that drain at or below 0.35 V at ff_hot (0.24 V). The parasitic PNP current is not modelled, and the datasheet will say so.
     - input_current at 105 C; check_preamp drain_full_v
   * - E4
     - An equaliser driven by CLK alone overlaps the latch's integration, and "either latch output high" fires too early, because both outputs rise together before one falls.
     - high
     - EQ is high only while CLK is high and exactly one latch output is high (an XNOR of the buffered outputs and a NOR with the inverted clock in tw_sr), and falls with CLK.
     - delay bench at 5 mV; offset bench; check_latch
   * - E5
     - The thick-oxide card accepts fingers of 0.3 um to 10 um only.
     - low
     - Each 50 um unit has five fingers of 10 um.
     - netlist reading; DRC and LVS of the drawn core

4. Review of the signed-off design at limits and mode changes
--------------------------------------------------------------

After the specification was signed off on the extracted core, one fresh reviewer worked cases at limits, errors and mode changes through the landed design with short transients of the top and delay benches. Each finding was then fixed and covered as the table gives. The runs named in the last column exist in the project unless the column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A change of SEL_LO from 000 to 111 pulled TH_HI 44 mV low at the next rising edge and 10 mV low at the one after (ss_cold), so HI read 1 twice with VIN 5 mV below TH_HI and SEL_HI unchanged. The benches skipped three decisions on both channels and hid it.
     - high
     - Flat selectors of small long-channel switches, one decoded tap cell a tap, with decoders that break before they make (bus 30 fF to 70 fF besides the core's input, against 260 fF to 380 fF). TH_HI now moves 17.8 mV at the first edge and 0.8 mV at the second. The core's threshold input of about 180 fF behind the string sets that floor, so the first decision of the other channel and the first two of the moved one were declared invalid (the first two of both channels since H2, section 6), and the debounce takes the selects and ignores the decision in progress and three more after any change (design notes, section 2.14).
     - four select-change benches (walks of each select and full jumps, VIN 5 mV either side, three corners, outside CI); top bench, which judges both channels after every select change except the declared decisions; logic bench cases of select changes inside every count
   * - F2
     - The delay at ss_cold is 4.32 ns with IBIAS at 6 uA.
     - high
     - Not fixed here. The stage-2 output common mode is to be made independent of IBIAS in the power work.
     - not covered yet; the delay at IBIAS 4 uA and 6 uA has no row
   * - F3
     - After a PD pulse LOS stayed set through any overload, because only in-window decisions cleared it.
     - high
     - A LOS that PD set is cleared by eight consecutive decisions that are not below LO. The first counted decision below LO hands it to the input, whose LOS only in-window decisions clear (design review, G3).
     - logic bench: PD with the input above HI, in the window and dark, each before and after, and a dark stretch after PD followed by overload
   * - F4
     - In power-down at ff_hot the IP drew 1.84 uA from VDD and 0.30 uA from VREF and sank all of IBIAS.
     - medium
     - Thick-oxide foot switch of the string and selector decoders with thick-oxide pull-downs (in power-down at ff_hot the IP draws 13 nA from VREF and the block 35 nA from VDD, pd_current bench, extracted, against 297 nA and 205 nA). IBIAS is still sunk at under 10 mV, which the datasheet states. The cores' clock input gates keep switching in power-down (0.65 uA to 0.87 uA a core) and stay open.
     - pd_current bench at three corners, clock running and stopped, with rows of the project's own at 1 uA (clock stopped, and clock running as a stretch row)
   * - F5
     - Without a PD pulse at power-up the debounce stays unknown in Icarus.
     - low
     - PD must be high for at least two periods of CLK at start-up, as the pin table says.
     - reset test with exactly that pulse, on the RTL, the synthesised and the routed netlist
   * - F6
     - VIN at -0.3 V through 2 kOhm draws 1.48 uA at ff_hot, and the n-well diodes of the input wells (about 0.42 uA) are not simulated.
     - low
     - The datasheet gives the absolute input range and the unmodelled diode.
     - datasheet, section 3; the figures are those of the review and were not run again
   * - F7
     - After PD at ss_cold HI with VIN 5 mV above its threshold was right only from decision 5.
     - low
     - The wake-up is taken as the worst of three releases: dark, 5 mV above HI and 5 mV below LO.
     - top bench, with a row of the project's own at 7 decisions
   * - F8
     - TH_HI moved 2.2 mV with VIN at ss_cold.
     - low
     - Averaged over a period each tap lies 0.25 mV to 0.36 mV from its ideal value with the cores attached and VIN on either side, so no DC current reaches the string. The move is the kickback of the cores, up to 2.0 mV at the edge at ss_cold, which decays with the bus time constant and is part of every row that decides against a tap.
     - check_thresholds bench with one core's input on each threshold; select-change benches print the tap error near and far from VIN

5. Review of the revision for select changes and power-down
-----------------------------------------------------------

The revision for F1 to F8 (flat selectors, thick-oxide foot switch, the debounce with the selects and the new LOS rule after PD, the bias units and the layouts of both blocks) was read by one fresh reviewer who had only the specification, the plan and the revision. The reviewer checked cases with short ngspice runs of the string, the switches, the foot switch and the bias units on the kit's cards, and by hand for the debounce's timing. The decoders, the cores and the debounce were not simulated at review time.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The power-down current of the plan leaves out the debounce, whose clock tree keeps switching while PD holds its flops in reset, so the real figure with the clock running is tens of microamperes.
     - medium
     - Not fixed here. The clock of the debounce and of the cores is to be gated with PD in the power work. The datasheet says to stop CLK in power-down.
     - not covered: the debounce runs in Icarus in every bench (open item power_down_running)
   * - G2
     - Clock gating alone cannot bring the debounce to its 10 uA share, because the twelve select synchroniser flops and the decision flops must see every edge.
     - medium
     - Not fixed here. Compare the select pins with a held code and synchronise one change bit a selector.
     - not covered (open item debounce_current)
   * - G3
     - A LOS that PD set was cleared by eight overload decisions even after eight dark decisions, where the specification keeps it set.
     - medium
     - The first counted decision below LO hands a LOS that PD set to the input's rule.
     - logic bench, case of a dark stretch after PD followed by overload; unit test of the top bench's debounce model
   * - G4
     - The wake-up after PD is not measured at IBIAS of 4 uA, where the mirror charges more slowly.
     - medium
     - Not fixed here. The bias range is taken up with F2.
     - not covered (open item wake_up_bias_range); at 5 uA the worst wake-up is 7 decisions against the first counted decision 11
   * - G5
     - A select pulse that no falling edge samples moves the taps by up to 387 mV without starting the debounce's ignore window.
     - low
     - The pin table requires the selects to be held for at least two periods of CLK between changes.
     - datasheet, section 2; not simulated
   * - G6
     - The bias row holds on nominal devices, while mismatch puts each output about 2.7 % from IBIAS / 2 at one sigma at ss_cold.
     - low
     - The datasheet states the row on nominal devices and the spread under mismatch (section 6, H3).
     - ``make bias-mismatch``, 300 samples at three corners; the item stays open (bias_mismatch)
   * - G7
     - In power-down IBIAS of 6 uA sits at 5.1 mV (ss_cold) to 6.2 mV (ss at 105 C), against "under 5 mV", and at 4 uA the mirror wakes in up to 58 ns, against 44 ns to 51 ns.
     - low
     - The datasheet gives under 10 mV and 35 ns to 58 ns.
     - bias bench prints the pin voltage and the wake-up at three corners

The reviewer also found sound: the tap source impedance at ss_cold (23.1 kOhm at worst, at tap 9 with VREF = 1.03 V, against 25 kOhm), the selector leakage at ff_hot (0.38 mV at most over all 64 code pairs at VREF = 1.32 V), the foot switch (16.3 Ohm on at ss_cold, 7.7 nA off at ff_hot), the ignore window against asynchronous select changes (the first judged decision comes at least 70 ns after a change, when the taps lie within 0.32 mV), the hold after PD, break-before-make of the decoders by their logic, and the bias accuracy on nominal devices (within 1.9 % over 0.3 V to 0.9 V and IBIAS of 4 uA to 6 uA).

6. Review of the drawn thresholds and bias
------------------------------------------

After the thresholds and the bias were drawn (revision 3d623c0), the landed design was run once more by one fresh reviewer: the whole of CI on a clean clone with an empty HOME, select changes at phases of the clock that no bench used, and the bias bench with mismatch. Each finding was then fixed or measured as the table gives, and the runs named in the last column exist in the project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - CI on a clean clone failed at the faults of tw_core with FileNotFoundError in the kit's PCell library, because two layout builds started at once and each deleted the preprocessed PCell modules of the other from the shared temporary folder. The layout script of the core, started twice at once fifteen times over, failed in 2 of 30 runs.
     - high
     - Every KLayout run that the Makefile starts has a temporary folder of its own (design notes, section 2.23).
     - ``make fault-repeats``: the fault check of tw_core ten times in a row with no failure, and that of the models configuration, whose faults start one layout build, six times with no failure before the run was stopped, because each run reruns the whole specification as its baseline (design notes, section 8)
   * - H2
     - Every select change of the benches fell 2 ns after a rising edge. A change 0.3 ns before a rising edge made the second decision of the other channel wrong at all three corners, and one at the falling edge did so at ss_cold, where the datasheet declared only the first invalid.
     - medium
     - The datasheet declares the first two decisions of both channels invalid after any change, which the debounce's window of three decisions covers wherever the change falls (datasheet, section 11; design notes, section 2.24).
     - eight select-change benches with changes at four phases (0.3 ns before a rising edge, at the falling edge, 2 ns and 0.3 ns after a rising edge), full jumps and walks of both selects, VIN on both sides, three corners, outside CI; top bench with a select change 0.3 ns before a rising edge, which judges every decision from the third after a change; logic bench with changes 0.5 ns before the sampling edge and the invalid decisions forced wrong
   * - H3
     - The bias row holds on nominal devices only. 300 mismatch samples at ss_cold put an output 3.8 % from IBIAS / 2 at the median and up to 11.7 %, above 2 % in 272 samples.
     - low
     - Not fixed. The datasheet gives the spread of each output and of their difference at three corners, and the delay at a tail 3 sigma high and low at ss_cold (3.52 ns and 2.86 ns against 4 ns). The item stays open (bias_mismatch).
     - ``make bias-mismatch`` with 300 samples at three corners; delay bench at ss_cold with IBIAS scaled by 3 sigma either way (datasheet, section 3)

7. Review of the stage-2 loads
------------------------------

The loads of stage 2 changed from rppd resistors to NMOS devices (design notes, section 2.26), so the new plan of the preamplifier went to a fresh reviewer with the specification alone, before the core was redrawn. That plan had no source resistors, a cross device of 14/16 of the diode and a latch pair of half the width. A second fresh reviewer then read the plan as built: source resistors of 12.6 kOhm, a cross device of 12/16 and the latch pair at its full width. Both reviewers ran small decks of their own on the kit's models, with their own stand-ins for stage 1 and the latch, so their figures are indicative. Each case was then run on the project's extracted core where the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - After full overdrive reversed to 5 mV, the first decision is wrong at every corner, because the latch's reset kicks both stage-2 outputs below ground, where the loads are off.
     - high
     - None needed on the project's netlist. Stepping from full overdrive to 5 mV at 20 ns down to 6 ns before an edge on the extracted core gave the right decision for every step 10 ns or more before the edge at tt, ss_cold and ff_hot (8 ns or more before the change of loads). The delay row steps 18 ns before the judged edge.
     - delay bench and delay_ibias_range row (exist); the step-lead sweep was a design run on revision c2bdf54, outside CI
   * - K2, L2
     - Stage 2 settles to only 60 % to 90 % of its DC output within the 10 ns between the release of EQ and the next edge, so the gain at the edge lies below the DC gain.
     - medium
     - Taken as a design figure. On the schematic of the first loads a static 5 mV gave 11.1 mV at the edge at ff_hot (19.1 mV at tt) against 12.7 mV (23.8 mV) with the rppd loads. The offset row measures the trip point at the edge, so it carries the lower gain.
     - offset_sigma row at eight common modes and three corners (exists)
   * - K3
     - At ff_hot the loads sit at 0.11 V, below their saturation voltage, and the stage-2 gain falls by a third.
     - medium
     - The source resistors lift the output common mode at ff_hot to 0.19 V (stage2_hysteresis bench, extracted).
     - stage2_hysteresis bench prints the output common mode and the DC gain at every corner (exists)
   * - K4, L1
     - The offset was given at one common mode of the preamp alone. The threshold mismatch of the loads reaches the input through a stage-1 gain near one at ff_hot, and 20 samples leave the 8 mV row uncertain.
     - medium
     - The first loads gave 8.16 mV at ff_hot near the supply on the extracted core, over the limit. The source resistors and the cross device at 12/16 brought it to 5.51 mV (design notes, section 2.26). 200 samples at that common mode give 4.97 mV at ff_hot, 3.15 mV at tt and 2.80 mV at ss_cold.
     - offset_sigma row (exists); ``make offset-large`` with 200 samples, outside CI (datasheet, section 5)
   * - K5, L6
     - Thirty or twenty samples cannot show the margin of the positive-feedback loop below a loop gain of one. By hand the margin is 7.4 sigma for the first loads and more than 10 sigma as built.
     - low
     - A row of the project's own holds the hysteresis at every sample of three corners, and a planted fault with the cross devices wider than the diodes shows that the row sees a latching stage.
     - stage2_hysteresis row and the fault stage2_cross_wider_than_diode (exist)
   * - K6, L5
     - During the wake-up after PD both channels decide on their own offsets, which could count as eight dark decisions and set LOS.
     - medium
     - None needed. The debounce clears its count for the first ten decisions after the release, and the top bench gives the wake-up as 5 decisions at tt and ss_cold.
     - wake_up row on the top bench (exists); wake-up at IBIAS 4 uA and 6 uA stays open (wake_up_bias_range)
   * - L3
     - The latch's reset drives the stage-2 outputs to -0.19 V at ff_hot and -0.35 V at 1.32 V in the reviewer's stand-in, and the common mode is still 45 mV low at the next edge.
     - medium
     - Not changed. The offset and delay rows run the real latch on the extracted core and carry the effect.
     - offset_sigma, delay and delay_ibias_range rows (exist)
   * - L4
     - The plan gave no ripple figure for the new stage.
     - medium
     - The ripple rows run the extracted core with the new stage at 10 MHz and 250 MHz at three corners.
     - ripple_shift row (exists)
   * - L7
     - The IBIAS range is covered at ss_cold alone.
     - low
     - The delay row runs again at 4 uA and 6 uA at every corner.
     - delay_ibias_range row (exists); offset and ripple at 4 uA and 6 uA are not run
   * - L8
     - The 1.0 V stretch row of the staircase may fail at ss_cold with the latch input near 0.43 V.
     - low
     - Run as before.
     - low_supply row at three corners (exists)
   * - M1
     - A step to 5 mV at the falling edge of CLK kept the previous decision at every corner.
     - low
     - None. VIN must settle 18 ns before its edge (datasheet, section 4).
     - one-off extracted runs, outside CI
