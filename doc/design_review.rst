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
     - measured CPU time of each bench in the README (exists)
   * - D5
     - A latch that carries the whole offset budget needs about 27 uA a channel, which breaks the supply budget.
     - medium
     - Stage 2 carries the gain, so the latch needs only about 2 mV at its input.
     - supply_current row on the top bench (exists); a per-block current print (not built)
   * - D6
     - A small triode clamp has 0.72 % resistance spread, which refers several millivolts through I/gmb.
     - medium
     - rppd loads of 38 um2 (about 0.3 % pair spread from the kit's mismatch model).
     - offset bench, whose mismatch models vary all three terms (exists)
   * - D7
     - VREF = 0.2 V puts the lowest LO tap inside the offset spread, and an inverted window gives HI = LO = 1.
     - high
     - VREF range 0.9 V to VDD, and HI with LO counted as a HI decision by the debounce.
     - top bench at VREF = 1.0 V and 0.9 V (exists); logic bench case with HI = LO = 1 (not built)
   * - D8
     - After the release of PD, in-window decisions from a channel whose tail is still off could clear LOS with the input dark.
     - medium
     - The debounce holds LOS and clears its count for ten decisions after the synchronised release.
     - top bench releases PD while CLK is high with VIN at 0 V and checks that LOS never falls (exists); logic bench (not built)
   * - D9
     - Delay law fitted from 5 mV points only cannot separate T from Va, and gives negative or infinite delays.
     - medium
     - Fit from 0.5, 5 and 50 mV at three common modes, clamp the delay between a floor and half a period.
     - model_trip and model_delay rows (model not built)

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
     - VREF is limited to 0.9 V to VDD - 50 mV in the pin table of the README. The datasheet, which is not written yet, takes the same range.
     - top bench with SEL_HI = 7, VREF = VDD - 0.05 V and VIN = VDD (exists)
