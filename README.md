# tetrel-window

tetrel-window is a clocked window comparator for IHP SG13G2 (1.08 V to 1.32 V, -40 C to 105 C). It watches the average photocurrent of an optical receiver and reports whether the sense node VIN lies above a HI threshold, below a LO threshold, or between them, at every rising edge of a 50 MHz clock. A synthesised debounce turns the LO decisions into a loss-of-signal flag (LOS).

Each channel's input is a bulk-driven pair of thick-oxide PMOS devices with grounded gates and the inputs on the wells, so the comparator works at any common mode from ground to the supply. A static gate-driven PMOS stage follows the pair and drives a PMOS-input StrongARM latch and an SR latch. Both static stages are equalised once the latch has decided, until CLK falls, and NMOS diode clamps bound the stage-1 drains in full overdrive. The thresholds are taps of an rppd string on the reference VREF, chosen by transmission-gate selectors.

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
| IBIAS | input | 5 uA bias current into the NMOS mirror. In power-down the pin still sinks it, at under 10 mV |
| CLK | input | 50 MHz clock, decisions at the rising edge |
| PD | input | power-down, high active. It turns off the tails, the string and the bias, holds the latches in reset, clears HI and LO, resets the debounce and sets LOS. It must be high for at least two periods of CLK at start-up, and CLK should be stopped while it is high |
| SEL_HI[2:0] | input | HI threshold VREF x (9 + code) / 16, asynchronous, held for at least two periods of CLK between changes |
| SEL_LO[2:0] | input | LO threshold VREF x (1 + code) / 16, asynchronous, held for at least two periods of CLK between changes |
| HI | output | high while VIN lay above the HI threshold at the last rising edge of CLK |
| LO | output | high while VIN lay below the LO threshold at the last rising edge of CLK |
| LOS | output | set after eight consecutive decisions below LO, cleared after eight decisions inside the window. A decision above HI restarts the count, and HI with LO counts as above HI. A LOS that PD set is also cleared by eight decisions above HI, until a decision below LO hands it to the input |

VREF stays 50 mV below the supply, so that the top HI threshold lies below VDD and an input at the supply is still seen as an overload. After PD falls, the debounce synchronises the release in two periods of CLK and holds its count cleared while the bias settles, so that the eleventh decision after the release is the first that it counts. After a change of either select, the first two decisions of both channels are not valid, wherever the change falls against the clock, and the debounce ignores the decision in progress and the three after it, neither counting nor clearing them.

## 2. Results

Every row figure below comes from the CI run of revision e7879ed on a clean clone (`.ci/run`, which runs `signoff run` on all four configurations), and every configuration ended in SIGNOFF PASS. It gave the same figure in every row as the CI run of revision b38b1a7. In every bench of the whole IP the three leaf blocks are their extractions (Magic's capacitance of the drawn core with the junctions of its input wells added, section 7, and of the drawn threshold block and bias, section 8), joined by the estimated wiring of tw_top, and the debounce runs as RTL in Icarus. Offset is the sigma of 20 fixed-seed mismatch samples at each of the eight staircase common modes, and every other figure uses nominal devices. The model rows compare the real-number model, fitted at each corner, with fresh runs of the extracted core. The datasheet (`doc/datasheet.md`) gives the curves behind these rows.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Whole circuit, wrong decisions | 0 | 0 | 0 | 0 | top | met |
| Staircase, wrong decisions at 50 MHz | 0 | 0 | 0 | 0 | staircase | met |
| Decision delay at 5 mV after full overdrive | 4 ns | 1.66 ns | 3.13 ns | 1.19 ns | delay | met |
| Offset sigma, worst common mode | 8 mV | 2.04 mV | 1.79 mV | 3.36 mV | offset | met |
| Ripple shift, 50 mVpp at 10 MHz | 2 mV | 0.25 mV | 0.25 mV | 0.25 mV | ripple | met |
| Ripple shift, 50 mVpp at 250 MHz | 2 mV | 0.25 mV | 0.25 mV | 0.25 mV | ripple | met |
| Supply current, both channels, string and bias | 150 uA | 138.6 uA | (127.9 uA) | (151.4 uA) | top | met |
| Input current at 0 V, 105 C (stretch) | 1 uA | 0.0076 uA | 0.017 uA | 0.0032 uA | input_current | met |
| Staircase at a 1.0 V supply (stretch) | 0 | 0 | 0 | 0 | staircase | met |
| Model trip point against the transistors | 1 mV | 0.018 mV | 0.020 mV | 0.030 mV | model | met |
| Model delay against the transistors | 20 % | 4.19 % | 9.24 % | 2.88 % | model | met |
| Debounce bench failures | 0 | 0 | | | logic | met |
| Unknown outputs after reset | 0 | 0 | | | reset | met |
| Routing and antenna violations of the debounce | 0 | 0 | | | flow | met |
| Worst setup slack, slow and fast, 5 % derate | 0 ns | 3.80 ns | | | flow | met |
| Worst hold slack, slow and fast, 5 % derate | 0 ns | 0.10 ns | | | flow | met |
| Core alone, wrong decisions of 8 | 0 | 0 | 0 | 0 | core (tw_core) | met |
| Worst tap error of the threshold block alone | 1 mV | 0.213 mV | 0.270 mV | 0.332 mV | taps (tw_thresholds) | met |
| Bias outputs against IBIAS / 2, 0.3 V to 0.9 V, IBIAS 4 uA to 6 uA | 2 % | 1.22 % | 0.86 % | 1.57 % | bias (tw_bias) | met |
| Wake-up after PD, worst of three inputs (own) | 7 | 6 | 6 | 6 | top | met |
| Power-down current, VDD and VREF, CLK stopped (own) | 1 uA | 0.003 uA | 0.0001 uA | 0.32 uA | pd_current | met |
| Power-down current, VDD and VREF, CLK running (own, stretch) | 1 uA | 1.30 uA | 1.19 uA | 1.79 uA | pd_current | missed |

The supply current is specified at tt alone, so the other corners are given in parentheses for information. The delay is the worst of eight steps from full overdrive to 5 mV, at both rail-near common modes and at a threshold of 0.5 V behind 25 kOhm, in both directions. The ripple search resolves 0.5 mV with ripple against a reference resolved to 0.25 mV, so every channel's worst shift lies below 0.5 mV. The debounce rows are judged once, with no corner of the analog blocks, and the flow times its own slow and fast corners. Rows marked own are the project's, not the specification's. The open items are listed with their reasons in `signoff/pending`, which CI prints.

The offset sigma at each common mode, from the same run, is given below.

| Common mode (V) | 0.0025 | 0.1025 | 0.2025 | 0.3025 | 0.5025 | 0.8025 | 0.9975 | VDD - 0.0075 |
|---|---|---|---|---|---|---|---|---|
| tt (mV) | 1.30 | 1.38 | 1.46 | 1.50 | 1.64 | 1.81 | 1.93 | 2.04 |
| ss_cold (mV) | 1.20 | 1.24 | 1.30 | 1.36 | 1.47 | 1.64 | 1.75 | 1.79 |
| ff_hot (mV) | 2.39 | 2.41 | 2.48 | 2.58 | 2.71 | 2.98 | 3.15 | 3.36 |

The top bench also prints the wake-up after PD falls, for three inputs at the release: dark, 5 mV above the HI threshold and 5 mV below the LO threshold. The first decision after the release is number 1, and the debounce counts from number 11. The wake-up is the later of the first decision from which HI and LO stay right and the first from which both tail mirror gates stay within 5 mV of their final value, and the table gives the worst of the three inputs.

| Corner | HI and LO right from | Tail mirror gates settled from | Wake-up | Margin |
|---|---|---|---|---|
| tt | 4 | 6 | 6 | 5 |
| ss_cold | 5 | 6 | 6 | 5 |
| ff_hot | 3 | 6 | 6 | 5 |

The staircase bench also prints the excursion of the stage-1 drains and of the threshold-side well at the evaluate edge: 18.2 mV and 1.57 mV at tt, 5.0 mV and 0.56 mV at ss_cold, and 62.7 mV and 5.48 mV at ff_hot. The benches were run once at the crossings of the ranges (slow and hot, fast and cold, each process at the other supply, and passives against transistors) on the schematic before the core was drawn, and every row held there (design notes, section 4). The threshold block's own benches were run at the crossings on its schematic (design notes, section 4), and the whole IP has not been run at the crossings with all three leaves extracted.

## 3. Set-up

The project needs these tools, which this machine provides:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. It runs every bench at the locked corners and holds each figure to its limit. Only a run that ends in SIGNOFF PASS is signed off. |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog | the debounce inside the whole-circuit bench, the real-number model in the model bench, and the debounce's logic bench and reset test |
| KLayout 0.30 | the layouts of the core, the threshold block and the bias, and their pictures, from the kit's PCells |
| Yosys with read_slang | synthesis of the debounce inside the flow |
| OpenROAD with its flow scripts (ORFS) in `FLOW_HOME` | place and route and timing of the debounce |
| IHP SG13G2 under `PDK_ROOT` | device models |
| Python 3 | measurement code of the benches and its tests (pytest, installed into `build/venv`), and the datasheet's figures (matplotlib, installed into `build/plotvenv` by `make plots` only) |

Two commands cover normal use:

| Command | What it does |
|---|---|
| `make tt` | runs the whole circuit (both channels, thresholds, bias and the debounce) at the typical corner and prints its wrong decisions and supply current |
| `make check` | the tests: unit tests of the measurement code, the project's own layout rules on the three drawn blocks, `signoff run` on every configuration in `signoff/`, and the list of open items |

`make bench BENCH=delay CORNER=ss_cold` runs one bench at one corner while designing, and the same command runs the select-change benches and the design benches of single blocks, which no row reads (for example `BENCH=select_lo_below` or `BENCH=check_thresholds`). `make logic`, `make reset` and `make flow` run the debounce's bench, reset test and flow alone (design notes, section 7). `make plots RUN=FOLDER` draws the datasheet's figures from the sign-off run in FOLDER (for example `build/signoff/tetrel_window`). `make crossings` runs the block benches once at the crossings of the ranges, outside CI (design notes, section 4). `make bias-mismatch` runs the bias bench with 300 mismatch samples at each corner (datasheet, section 3), and `make fault-repeats` runs the fault check of every configuration with two or more faults ten times in a row (design notes, section 8), both outside CI. `.ci/run` installs what is missing, checks that every tool is present, runs `make check`, and prints its wall and processor time.

## 4. Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block |
| `layout/` | the KLayout scripts that draw the core, the threshold block and the bias, and the one that draws their pictures |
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

## 5. Bench run times

The table below gives the time of one run of each bench in the CI run of revision e7879ed, taken from the first to the last file that the run wrote in its folder. Every bench run is one ngspice or Icarus process of one thread, so this is its processor time give or take the start of the process, on a machine of 8 cores that ran eight simulations at once. Such a load puts 10 % to 40 % on the time of a run alone.

| Bench | Runs at one corner | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| staircase | 2 transients (nominal supply and 1.0 V) | 40 s and 33 s | 36 s and 32 s | 41 s and 34 s |
| delay | 1 transient | 46 s | 46 s | 44 s |
| offset | 160 searches, each one transient in one ngspice process | 5.3 s a search, 843 s | 5.9 s, 941 s | 5.4 s, 860 s |
| ripple, 10 MHz | one ngspice process of 10 transients | 185 s | 205 s | 170 s |
| ripple, 250 MHz | one ngspice process of 10 transients | 217 s | 212 s | 206 s |
| top | 1 transient with the debounce in Icarus | 133 s | 148 s | 123 s |
| pd_current | 1 transient | 40 s | 50 s | 43 s |
| input_current | 1 transient at 105 C | 41 s | 42 s | 41 s |
| model | 2 ngspice processes (55 trip trials, 6 transients) and one Icarus run | 105 s | 105 s | 114 s |
| logic | one Icarus run of the model and the debounce, no corner | 1 s | | |
| reset | Icarus on the RTL and on the synthesised netlist, with the synthesis, no corner | 5 s | | |
| flow | the stock OpenROAD flow on 2 cores, timing at two corners and the reset test of the routed netlist, no corner | 52 s (wall) | | |
| tw_core sign-off | DRC, LVS, extraction, core row at three corners and two faults | 35 s (sum of the checks' wall times, all corners) | | |
| tw_thresholds sign-off | DRC, LVS, extraction, tap row at three corners and one fault | 40 s (sum of the checks' wall times, all corners) | | |
| tw_bias sign-off | DRC, LVS, extraction and bias row at three corners | 6 s (sum of the checks' wall times, all corners) | | |

The eight select-change benches (`select_lo_below`, `select_lo_above`, `select_hi_below`, `select_hi_above` and the same with `_jumps` after `select_lo` or `select_hi`) have no row, so CI does not run them. At one corner the four walk benches take 163 s to 219 s each and the four jumps benches 134 s to 155 s, as the mean of four run together (datasheet, section 11). One ripple run took 170 s to 217 s, and the runs above the 200 s aimed at for one run stand in `signoff/pending`.

The CI run of revision e7879ed, on a clean clone with an empty HOME and 8 cores and nothing else running, took 826 s of wall time and 5,589 s of processor time (5,514 s user and 75 s system, as `time` prints it around `.ci/run`), against 8,000 s. The offset bench at three corners takes 2,644 s of it and the ripple bench 1,195 s. The CI run of revision b38b1a7 gave the same figure in every row of every configuration in 813 s of wall time and 5,552 s of processor time.

The last CI run, of revision e4d3c02 (which differs from e7879ed in the measurement code's structure and in documents, with the same stimuli), gave the same figure in every row of every configuration and ended in SIGNOFF PASS on all four. On the same clean clone set-up it took 966 s of wall time and 6,455 s of processor time (6,368 s user and 87 s system), every bench 10 % to 30 % slower than in the run of e7879ed, with no other simulation of this project running. The offset bench took 2,921 s of it, and one ripple run 225 s to 270 s, within the 300 s of one run.

## 6. Layout rules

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

## 7. Core layout

The channel core `tw_core` is drawn by `layout/tw_core.py` from the kit's PCells, and `make gds` writes `build/gds/tw_core.gds` from it. The four thick-oxide input units sit in a row (XM1A, XM2A, XM2B, XM1B), each in its own n-well tied by an n+ ring, inside a p+ ladder, and the rppd loads lie beside them. Below them lie row A (tails, stage 2 and the latch input pair, with the clamps and equalisers of the preamp at its end), row N (NMOS) and row C (PMOS), with Metal2 channels between the rows. Stage 2 is common-centroid with end dummies, the latch input pair is common-centroid in two-finger units, and each cross-coupled pair has a dummy at both ends.

The routing is built around the differential pairs. The stage-1 drains and the stage-2 outputs run in the channel above row A and in the upper half of the channel below it, where no clocked net runs, and each pair lies on two neighbouring tracks of equal length between two shields of one supply. The latch and its reset devices form mirror-image blocks in rows N and C, centred under the latch input pair, with the set-reset input inverters at their ends, and FP, FN, SET and RESET run as mirrored pairs between shields in the same way. SET and RESET keep one empty track from each other and from their shields, because the capacitance of the latch outputs sets most of the decision time. INP and INN lie in the top channel with a VSS shield between them, so that the full swing of the signal through 2 kOhm does not couple into the threshold behind 25 kOhm. The nets of the set-reset logic and the clock buffer are placed on the open tracks of each channel by the script.

`signoff/tw_core.toml` checks the cell alone (DRC, LVS and a capacitance-only extraction) and runs the core bench on the extracted netlist. The bench makes eight decisions at 5 mV, at four common modes, with the signal behind 2 kOhm, the threshold behind 25 kOhm and an ideal 2.5 uA drawn from IBN.

### 7.1 Input-well junctions

The MOS model holds no junction between the n-well of a bulk-driven device and the substrate, and the kit's Magic rules extract no capacitance there. The netlist that `signoff/tw_core.toml` simulates is therefore Magic's netlist with one capacitor from INP or INN to VSS for each input well. `make wells`, which `make build` runs, writes it to `build/extracted/tw_core_wells.spice`. The layout script records the net, area and perimeter of each input well in `build/gds/tw_core_wells.txt`, and `python/twlayout/wells.py` sizes each capacitor at the zero-bias junction of the kit's n-well to substrate model (doutcaparea_mod of ddnwpsub at xd = 0, in the kit's diode model library), 0.0701 fF/um2 of area and 0.471 fF/um of perimeter. Each well is 105.0 um2 with a perimeter of 42.44 um, which gives 27.35 fF a well and 54.7 fF on each input. Note that the kit's model also has a corner term (doutcapcorner_mod, about 5.6 fF a well at zero bias), which these capacitors leave out.

### 7.2 Figures

The figures of `signoff run signoff/tw_core.toml` and of the two extracted netlists of this revision are listed below.

| Figure | Value |
|---|---|
| Area (`tw_core.area_um2`) | 4,444 um2 |
| Wiring capacitance of the simulated netlist (`tw_core.wiring_fF`) | 597.6 fF |
| Wiring capacitance of Magic's netlist alone | 488.2 fF |
| Input-well junction | 27.35 fF a well, 4 wells |
| Wiring capacitance on INP and on INN, Magic | 30.6 fF and 30.7 fF (26.1 fF and 26.3 fF to VSS) |
| Core bench, wrong decisions of 8, simulated netlist | 0 at tt, ss_cold and ff_hot |

The pairs balance as follows in Magic's netlist of this revision, where the capacitance between two nets is the sum of the capacitors between them.

| Pair | Totals | Between the two | Largest difference to one third net |
|---|---|---|---|
| INP, INN | 30.6 fF, 30.7 fF | 0.08 fF | 2.07 fF (D1) |
| D1, D2 | 47.5 fF, 47.8 fF | 16.0 fF | 2.07 fF (INP) |
| AMPP, AMPN | 23.5 fF, 23.4 fF | 10.0 fF | 0.37 fF (D2) |
| FP, FN | 12.0 fF, 12.1 fF | 3.3 fF | 0.38 fF (SET) |
| SET, RESET | 12.7 fF, 12.8 fF | 3.0 fF | 0.39 fF (FP) |

By reading the drawing, not by extracting single devices, every difference above 0.25 fF lies inside the devices and is mirrored on the other side of the pair. The strips of D1 cross the INP wells as those of D2 cross the INN wells, and each output strip of stage 2 and of the cross-coupled pairs lies beside its own gate. The stage-1 drains couple at most 0.04 fF to any switching net (EQ). The stage-2 outputs couple 0.34 fF to FN or FP and 0.27 fF to the latch tail, which by the same reading lies inside the latch input devices that they drive.

The first drawing missed two decisions of the core bench at ff_hot, and its causes and the redrawing are in the design notes, section 2.9.

Two planted faults come with the core, as patches that the sign-off command applies to a copy of the project. `tests/cases/quad_well_on_wrong_input.patch` joins the well of XM1B to INN in the layout script, and LVS finds the mismatch. `tests/cases/stage2_gates_crossed.patch` takes the stage-2 gates from the wrong stage-1 drains in the schematic and in the layout script alike, so LVS still matches, and the core row finds eight wrong decisions of eight. The picture `doc/tw_core_layout.png` is generated by `make png` (`layout/picture.py`) and committed.

## 8. Threshold block and bias layout

The threshold block `tw_thresholds` is drawn by `layout/tw_thresholds.py` and the bias `tw_bias` by `layout/tw_bias.py`, both from the kit's PCells, and `make build` writes and extracts both (`make thresholds-gds`, `make bias-gds` and their `-pex` targets). The string is one row of 18 rppd segments in one orientation, 16 in the string and a dummy at each end with both heads on VSS. Every tap leaves downwards into one selector slice a tap at the string's pitch, the decoders of each slice sit in n-wells on VDD and its switches and VREF-level gates in n-wells on VREF, and the thick-oxide foot switch has a row of its own under the LO selector. TH_HI and TH_LO run on the top track of their channel beside the taps, away from VREF. The bias is one row of self-cascode units (dummy, input, HI, LO, input, dummy) between two substrate ties.

`signoff/tw_thresholds.toml` and `signoff/tw_bias.toml` check each block alone (DRC, LVS and a capacitance-only extraction) and hold one row each: the worst tap error of the extracted threshold block over every pair of codes at VREF = 0.9 V and 1.0 V, at most 1 mV, and the error of each bias output against IBIAS / 2 over 0.3 V to 0.9 V of output and IBIAS of 4 uA to 6 uA, at most 2 %. In `signoff/tetrel_window.toml` both blocks carry their layouts, so every bench of the IP simulates all three leaves extracted. The planted fault `tests/cases/string_dummy_in_string.patch` lets the loop that joins the bottom heads of the string run one segment too far, so the right dummy is wired into the string next to VREF, and LVS finds the short. The pictures `doc/tw_thresholds_layout.png` and `doc/tw_bias_layout.png` are generated by `make png`.

