# tetrel-window

tetrel-window is a clocked window comparator for IHP SG13G2 (1.08 V to 1.32 V, -40 C to 105 C). It watches the average photocurrent of an optical receiver and reports whether the sense node VIN lies above a HI threshold, below a LO threshold, or between them, at every rising edge of a 50 MHz clock. A synthesised debounce turns the LO decisions into a loss-of-signal flag (LOS).

Each channel's input is a bulk-driven pair of thick-oxide PMOS devices with grounded gates and the inputs on the wells, so the comparator works at any common mode from ground to the supply. A static gate-driven PMOS stage follows the pair on NMOS diode loads, each beside an NMOS gated by the other output on a shared source resistor, so that its output common mode hardly follows the bias current. It drives a PMOS-input StrongARM latch and an SR latch. Both static stages are equalised once the latch has decided, until CLK falls, and NMOS diode clamps bound the stage-1 drains in full overdrive. The thresholds are taps of an rppd string on the reference VREF, chosen by transmission-gate selectors.

```
VIN ──2k──┬─────────────────────────── INP ┐
          │                                 tw_core (HI) ── HI ─┐
          │       ┌── TH_HI ─────────── INN ┘                    │
VREF ── tw_thresholds                                            tw_debounce ── LOS
          │       └── TH_LO ─────────── INP ┐                    │
          └─────────────────────────── INN ┘ tw_core (LO) ── LO ─┘
IBIAS ── tw_bias ── IBN_HI, IBN_LO       tw_core = tw_preamp + tw_latch + tw_sr
```

## 1. Pins

The pins of the IP are listed in the table below. The two channels, the thresholds and the bias form the analog part (`tw_top`), and `tw_debounce` is the logic behind it.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| VIN | input | sense node, 0 V to VDD, driven through 2 kOhm |
| VREF | input | top of the threshold string, 0.9 V to VDD - 50 mV |
| IBIAS | input | 4 uA to 6 uA (5 uA typical) bias current into the NMOS mirror. In power-down the pin still sinks it, at under 10 mV |
| CLK | input | 50 MHz clock, decisions at the rising edge |
| PD | input | power-down, high active. It turns off the tails, the string and the bias, holds the latches in reset, clears HI and LO, resets the debounce and sets LOS. It must be high for at least two periods of CLK at start-up, and CLK should be stopped while it is high |
| SEL_HI[2:0] | input | HI threshold VREF x (9 + code) / 16, asynchronous, held for at least two periods of CLK between changes |
| SEL_LO[2:0] | input | LO threshold VREF x (1 + code) / 16, asynchronous, held for at least two periods of CLK between changes |
| HI | output | high while VIN lay above the HI threshold at the last rising edge of CLK, with VIN settled 18 ns before it (datasheet, section 4) |
| LO | output | high while VIN lay below the LO threshold at the last rising edge of CLK, with VIN settled 18 ns before it (datasheet, section 4) |
| LOS | output | set after eight consecutive decisions below LO, cleared after eight decisions inside the window. A decision above HI restarts the count, and HI with LO counts as above HI. A LOS that PD set is also cleared by eight decisions above HI, until a decision below LO hands it to the input |

VREF stays 50 mV below the supply, so that the top HI threshold lies below VDD and an input at the supply is still seen as an overload. After PD falls, the debounce synchronises the release in two periods of CLK and holds its count cleared while the bias settles, so that the eleventh decision after the release, or the twelfth when PD falls while CLK is low, is the first that it counts. After a change of either select, the first two decisions of both channels are not valid, wherever the change falls against the clock, and the debounce ignores the decision in progress and the three after it, neither counting nor clearing them.

## 2. Results

Every row figure below comes from the CI run of revision f3de47b on a clean clone (`.ci/run`, which runs `signoff run` on all four configurations), and every configuration ended in SIGNOFF PASS. The run took 1,221 s of wall time and 7,172 s of processor time on 8 cores, against 8,000 s, and the CI run of revision 4dfbcb5, which changed documents and the list of open items, gave the same figure in every row in 1,148 s and 6,579 s. The CI run of revision 082fc52, which changed documents and the model's parameter defaults, gave the same worst figure in every row, every configuration again ended in SIGNOFF PASS, and it took 1,961 s and 11,850 s on a machine that ran every bench about 1.75 times slower, over the 8,000 s aimed at (ci_cpu in `signoff/pending`). The CI runs of revisions cc918f2 and 7f311a1 took 6,568 s and 6,556 s, with the top bench's transient at a tighter tolerance, and gave the same figure in every row but the supply current. In the run of revision f3de47b one run of the top bench took more than the 300 s aimed at for one run, and one ripple run up to 258 s. In that of revision 082fc52 one ripple run took up to 384 s, one top run up to 511 s and the debounce_power run 358 s (design notes, section 12; `signoff/pending`). In every bench of the whole IP the three leaf blocks are their extractions (Magic's capacitance of the drawn core with the junctions of its input wells added, and of the drawn threshold block and bias, design notes, sections 9 and 10), joined by the estimated wiring of tw_top, and the debounce runs as RTL in Icarus. The debounce's current comes from its routed netlist on the kit's transistor cells. Offset is the sigma of 20 fixed-seed mismatch samples at each of the eight staircase common modes, the hysteresis row takes 20 samples at each corner, and every other figure uses nominal devices. The model rows compare the real-number model, fitted at each corner, with fresh runs of the extracted core. The datasheet (`doc/datasheet.md`) gives the curves behind these rows.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Whole circuit, wrong decisions | 0 | 0 | 0 | 0 | top | met |
| Staircase, wrong decisions at 50 MHz | 0 | 0 | 0 | 0 | staircase | met |
| Decision delay at 5 mV after full overdrive | 4 ns | 1.42 ns | 2.59 ns | 1.11 ns | delay | met |
| Offset sigma, worst common mode | 8 mV | 3.23 mV | 2.85 mV | 5.51 mV | offset | met |
| Ripple shift, 50 mVpp at 10 MHz | 2 mV | 0.25 mV | 0.25 mV | 0.25 mV | ripple | met |
| Ripple shift, 50 mVpp at 250 MHz | 2 mV | 0.25 mV | 0.25 mV | 0.25 mV | ripple | met |
| Supply current, both channels, string and bias | 150 uA | 108.8 uA | (97.8 uA) | (122.5 uA) | top | met |
| Input current at 0 V, 105 C (stretch) | 1 uA | 0.0051 uA | 0.011 uA | 0.0024 uA | input_current | met |
| Staircase at a 1.0 V supply (stretch) | 0 | 0 | 0 | 0 | staircase | met |
| Model trip point against the transistors | 1 mV | 0.004 mV | 0.020 mV | 0.046 mV | model | met |
| Model delay against the transistors | 20 % | 3.63 % | 7.11 % | 3.11 % | model | met |
| Debounce bench failures | 0 | 0 | | | logic | met |
| Unknown outputs after reset | 0 | 0 | | | reset | met |
| Routing and antenna violations of the debounce | 0 | 0 | | | flow | met |
| Worst setup slack, slow and fast, 5 % derate | 0 ns | 3.46 ns | | | flow | met |
| Worst hold slack, slow and fast, 5 % derate | 0 ns | 0.10 ns | | | flow | met |
| Core alone, wrong decisions of 8 | 0 | 0 | 0 | 0 | core (tw_core) | met |
| Worst tap error of the threshold block alone | 1 mV | 0.213 mV | 0.270 mV | 0.332 mV | taps (tw_thresholds) | met |
| Bias outputs against IBIAS / 2, 0.3 V to 0.9 V, IBIAS 4 uA to 6 uA | 2 % | 1.22 % | 0.86 % | 1.57 % | bias (tw_bias) | met |
| Wake-up after PD, worst of three inputs (own) | 7 | 5 | 5 | 5 | top | met |
| Stage-2 hysteresis, every mismatch sample (own) | 0.05 mV | 0.0001 mV | 0.0003 mV | 0.00001 mV | stage2_hysteresis | met |
| Decision delay at IBIAS 4 uA and 6 uA (own) | 4 ns | 1.43 ns | 2.74 ns | 1.11 ns | delay | met |
| Power-down current, VDD and VREF, CLK stopped (own) | 1 uA | 0.003 uA | 0.0001 uA | 0.32 uA | pd_current | met |
| Debounce on transistors, steady stretch (own) | 5 uA | 1.55 uA | | | debounce_power | met |
| Whole IP with the debounce on transistors (own, stretch) | 100 uA | 110.3 uA | (99.1 uA) | (127.1 uA) | top | missed |
| Power-down current, VDD and VREF, CLK running (own, stretch) | 1 uA | 1.35 uA | 1.23 uA | 1.83 uA | pd_current | missed |

The supply-current rows are specified at tt alone, so the other corners are given in parentheses for information. The delay is the worst of eight steps from full overdrive to 5 mV, at both rail-near common modes and at a threshold of 0.5 V behind 25 kOhm, in both directions. The ripple search resolves 0.5 mV with ripple against a reference resolved to 0.25 mV, so every channel's worst shift lies below 0.5 mV. The debounce rows are judged once, with no corner of the analog blocks, and the flow times its own slow and fast corners. Rows marked own are the project's, not the specification's. The open items are listed with their reasons in `signoff/pending`, which CI prints.

The offset sigma at each common mode, from the same run, is given below. With 200 samples at VDD - 7.5 mV (`make offset-large`, outside CI) it reads 3.15 mV, 2.80 mV and 4.97 mV at tt, ss_cold and ff_hot (datasheet, section 5).

| Common mode (V) | 0.0025 | 0.1025 | 0.2025 | 0.3025 | 0.5025 | 0.8025 | 0.9975 | VDD - 0.0075 |
|---|---|---|---|---|---|---|---|---|
| tt (mV) | 2.14 | 2.26 | 2.35 | 2.43 | 2.63 | 2.92 | 3.08 | 3.23 |
| ss_cold (mV) | 1.90 | 2.01 | 2.08 | 2.18 | 2.36 | 2.61 | 2.79 | 2.85 |
| ff_hot (mV) | 3.91 | 3.98 | 4.11 | 4.25 | 4.51 | 4.90 | 5.17 | 5.51 |

The top bench also prints the wake-up after PD falls, for three inputs at the release: dark, 5 mV above the HI threshold and 5 mV below the LO threshold. The first decision after the release is number 1, and the debounce counts from number 11, because the bench releases PD while CLK is high. The wake-up is the later of the first decision from which HI and LO stay right and the first from which both tail mirror gates stay within 5 mV of their final value, and the table gives the worst of the three inputs.

| Corner | HI and LO right from | Tail mirror gates settled from | Wake-up | Margin |
|---|---|---|---|---|
| tt | 4 | 5 | 5 | 6 |
| ss_cold | 5 | 5 | 5 | 6 |
| ff_hot | 3 | 5 | 5 | 6 |

The staircase bench also prints the excursion of the stage-1 drains and of the threshold-side well at the evaluate edge: 11.0 mV and 1.08 mV at tt, 4.2 mV and 0.44 mV at ss_cold, and 21.7 mV and 2.04 mV at ff_hot. The benches were run once at the crossings of the ranges (slow and hot, fast and cold, each process at the other supply, and passives against transistors) on the schematic of an earlier core before it was drawn, and every row held there (design notes, section 4). The threshold block's own benches were run at the crossings on its schematic (design notes, section 4), and the whole IP has not been run at the crossings with the present core or with all three leaves extracted.

## 3. Set-up

The project needs these tools, which this machine provides:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. It runs every bench at the locked corners and holds each figure to its limit. Only a run that ends in SIGNOFF PASS is signed off. |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog | the debounce inside the whole-circuit bench, the real-number model in the model bench, and the debounce's logic bench and reset test |
| KLayout 0.30 | the layouts of the core, the threshold block and the bias, and their pictures, from the kit's PCells |
| Yosys with read_slang | synthesis of the debounce inside the flow |
| OpenROAD with its flow scripts (ORFS) in `FLOW_HOME` | place and route and timing of the debounce, and the routed netlist that the debounce_power and top benches simulate on the kit's transistor cells |
| IHP SG13G2 under `PDK_ROOT` | device models |
| Python 3 | measurement code of the benches and its tests (pytest, installed into `build/venv`), and the datasheet's figures (matplotlib, installed into `build/plotvenv` by `make plots` only) |

Two commands cover normal use:

| Command | What it does |
|---|---|
| `make tt` | runs the whole circuit (both channels, thresholds, bias and the debounce) at the typical corner and prints its wrong decisions, its supply current and that of the whole IP with the debounce on transistors |
| `make check` | the tests: unit tests of the measurement code, the project's own layout rules on the three drawn blocks, `signoff run` on every configuration in `signoff/`, and the list of open items |

`make bench BENCH=delay CORNER=ss_cold` runs one bench at one corner while designing, and the same command runs the select-change benches and the design benches of single blocks, which no row reads (for example `BENCH=select_lo_below` or `BENCH=check_thresholds`). `make logic`, `make reset` and `make flow` run the debounce's bench, reset test and flow alone (design notes, section 7). `make plots RUN=FOLDER` draws the datasheet's figures from the sign-off run in FOLDER (for example `build/signoff/tetrel_window`). `make crossings` runs the block benches once at the crossings of the ranges, outside CI (design notes, section 4). `make bias-mismatch` runs the bias bench with 300 mismatch samples at each corner (datasheet, section 3), and `make fault-repeats` runs the fault check of every configuration with two or more faults ten times in a row (design notes, section 8), both outside CI. `make offset-large`, also outside CI, runs the offset bench with 200 fixed-seed mismatch samples at VDD - 7.5 mV, the common mode of the largest sigma, at each corner, and writes the sigma, mean, sample count and processor time of each corner to `build/offset_large/summary.txt`. `.ci/run` installs what is missing, checks that every tool is present, runs `make check`, and prints its wall and processor time (design notes, section 12).

## 4. Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block |
| `layout/` | the KLayout scripts that draw the core, the threshold block and the bias, the one that draws their pictures, and their shared drawing primitives (`drawing.py`) |
| `rtl/` | the debounce in SystemVerilog |
| `model/` | the real-number SystemVerilog model of a channel and of the whole IP |
| `benches/` | ngspice testbenches and their generated stimulus files, and the Icarus benches of the debounce in `benches/logic/` |
| `flow/` | the OpenROAD flow configuration, constraints and script of the debounce |
| `python/twbench/` | measurement code of the benches (decision counts, delays, trip-point searches) |
| `python/twdoc/` | the scripts that draw the datasheet's figures from a named run (`make plots`) |
| `python/twlayout/` | the project's own measurement of layout rules on the GDS, and the input-well junctions added to the extracted core |
| `signoff/` | the sign-off configuration of the whole IP, one configuration for each drawn block, the locked limits and the list of open items (`signoff/pending`) |
| `tests/unit/` | tests of the measurement code |
| `tests/cases/` | the planted faults, as patches |
| `crossings/` | the configuration of the once-only runs at the crossings of the ranges |
| `doc/` | the datasheet with its figures, the design notes and the design review |
