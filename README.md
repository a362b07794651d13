# tetrel-window

tetrel-window is a clocked window comparator for IHP SG13G2 (1.08 V to 1.32 V, -40 C to 105 C). It watches the average photocurrent of an optical receiver and reports whether the sense node VIN lies above a HI threshold, below a LO threshold, or between them, at every rising edge of a 50 MHz clock. A synthesised debounce turns the LO decisions into a loss-of-signal flag (LOS).

Each channel's input is a bulk-driven PMOS pair with grounded gates and the inputs on the wells, so the comparator works at any common mode from ground to the supply. A static gate-driven PMOS stage follows the pair and drives a PMOS-input StrongARM latch and an SR latch. The thresholds are taps of an rppd string on the reference VREF, chosen by transmission-gate selectors.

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
| IBIAS | input | 5 uA bias current into the NMOS mirror |
| CLK | input | 50 MHz clock, decisions at the rising edge |
| PD | input | power-down, high active. It turns off the tails, the string and the bias, holds the latches in reset, clears HI and LO and sets LOS |
| SEL_HI[2:0] | input | HI threshold VREF x (9 + code) / 16 |
| SEL_LO[2:0] | input | LO threshold VREF x (1 + code) / 16 |
| HI | output | high while VIN lay above the HI threshold at the last rising edge of CLK |
| LO | output | high while VIN lay below the LO threshold at the last rising edge of CLK |
| LOS | output | set after eight consecutive decisions below LO, cleared after eight decisions inside the window. A decision above HI restarts the count, and HI with LO counts as above HI |

VREF stays 50 mV below the supply, so that the top HI threshold lies below VDD and an input at the supply is still seen as an overload. After PD falls, the debounce synchronises the release in two periods of CLK and then ignores nine more decisions while the bias settles. LOS stays set until it has counted eight decisions inside the window after that.

## 2. Results

Every figure below was made on the schematic with `signoff sim signoff/tetrel_window.toml BENCH --corner CORNER` (the `make bench` target) on this revision of the sources. Offset is the sigma of 20 fixed-seed mismatch samples at each of the eight staircase common modes, and all other figures use nominal devices. The offset and ripple figures come from the present searches, which run each search in one ngspice process (design notes, section 3), with the offset window of ±60 mV. No figure comes from an extracted layout or from the model yet, so rows that the specification states on the extracted core are met only on the schematic.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Whole circuit, wrong decisions | 0 | 0 | 0 | 0 | top | met at every corner |
| Staircase, wrong decisions at 50 MHz | 0 | 0 | 0 | 0 | staircase | met |
| Decision delay at 5 mV, both rail-near common modes | 4 ns | 1.15 ns | 1.90 ns | 0.89 ns | delay | met |
| Offset sigma, worst common mode | 8 mV | 6.61 mV | 3.71 mV | 19.5 mV | offset | met at tt and ss_cold; missed at ff_hot |
| Ripple shift, 50 mVpp at 10 MHz | 2 mV | 0.625 mV | 0.625 mV | 0.625 mV | ripple | met |
| Ripple shift, 50 mVpp at 250 MHz | 2 mV | 0.625 mV | 0.375 mV | 0.875 mV | ripple | met |
| Supply current, both channels, string and bias | 150 uA | 131.0 uA | (123.1 uA) | (140.8 uA) | top | met |
| Input current at 0 V, 105 C (stretch) | 1 uA | 0.024 uA | 0.040 uA | 0.014 uA | input_current | met |
| Staircase at a 1.0 V supply (stretch) | 0 | 0 | 0 | 0 | staircase | met |
| Model trip point and delay against the transistors | 1 mV, 20 % | | | | | model not written |
| Debounce bench, reset test and flow | | | | | | not built |

The offset row names tt, ss_cold and ff_hot, and the offset at ff_hot misses the specification's 8 mV, with its cause in the design notes, section 2.5. `signoff/pending` lists that miss as an open item of the project's own, not as a row that the sign-off command reads. The supply current is specified at tt alone, so the other corners are given in parentheses for information. The open rows and the parts not built yet are listed with their reasons in `signoff/pending`, which CI prints. The staircase bench also prints the excursion of the stage-1 drains and of the threshold-side well at the evaluate edge: 35.0 mV and 1.51 mV at tt, 14.2 mV and 0.74 mV at ss_cold, and 92.2 mV and 4.13 mV at ff_hot.

## 3. Set-up

The project needs these tools, which this machine provides:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. It runs every bench at the locked corners and holds each figure to its limit. Only a run that ends in SIGNOFF PASS is signed off. |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog | the debounce inside the whole-circuit bench |
| KLayout 0.30 | the core layout and its picture, from the kit's PCells |
| Yosys with read_slang | synthesis checks of the debounce |
| IHP SG13G2 under `PDK_ROOT` | device models |
| Python 3 | measurement code of the benches and its tests (pytest, installed into `build/venv`) |

Two commands cover normal use:

| Command | What it does |
|---|---|
| `make tt` | runs the whole circuit (both channels, thresholds, bias and the debounce) at the typical corner and prints its wrong decisions and supply current |
| `make check` | the tests: unit tests of the measurement code, the project's own layout rules on the core, `signoff run` on every configuration in `signoff/`, and the list of open items |

`make bench BENCH=delay CORNER=ss_cold` runs one bench at one corner while designing. `make crossings` runs the block benches once at the crossings of the ranges, outside CI (design notes, section 4). `.ci/run` installs what is missing, checks that every tool is present, runs `make check`, and prints its wall and processor time.

## 4. Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block |
| `layout/` | the KLayout script that draws the core, and the one that draws its picture |
| `rtl/` | the debounce in SystemVerilog |
| `benches/` | ngspice testbenches and their generated stimulus files |
| `python/twbench/` | measurement code of the benches (decision counts, delays, trip-point searches) |
| `python/twlayout/` | the project's own measurement of layout rules on the GDS, and the input-well junctions added to the extracted core |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items (`signoff/pending`) |
| `tests/unit/` | tests of the measurement code |
| `tests/cases/` | the planted faults of the core, as patches |
| `crossings/` | the configuration of the once-only runs at the crossings of the ranges |
| `doc/` | design notes and the design review |

## 5. Bench run times

The table below gives the processor time (user and system) of each bench at each corner for the runs behind the results above, with one core a ngspice run. The offset and ripple rows were measured with `time signoff sim signoff/tetrel_window.toml BENCH --corner CORNER -j 1`, after each of their searches moved into one ngspice process, and the other rows are as printed by `make bench`. The machine was shared with other work, and the same ripple run at ss_cold and 250 MHz took 230 s and 257 s at two different times.

| Bench | Runs at one corner | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| staircase | 2 transients (nominal supply and 1.0 V) | 25 s | 26 s | 24 s |
| delay | 1 transient | 6.5 s | 6.8 s | 8.5 s |
| offset | 160 searches, each one ngspice process of 12 transients | 818 s | 812 s | 820 s |
| ripple, 10 MHz | one ngspice process of 16 transients | 252 s | 203 s | 225 s |
| ripple, 250 MHz | one ngspice process of 16 transients | 251 s | 230 s | 251 s |
| top | 1 transient with the debounce in Icarus | 192 s | 185 s | 179 s |
| input_current | 1 transient at 105 C | 17 s | 19 s | 18 s |
| check_latch, check_thresholds, check_preamp, check_bias, body_effect | block checks | 46 s | 45 s | 38 s |

A whole `signoff run` runs the offset bench at all three corners, because its row names them, and none of the block checks, since no row reads them. That comes to about 4,570 s, or 76 minutes of processor time, of which the offset and ripple benches take 85 %. `.ci/run` prints its wall time when it ends. It was last timed before the searches ran in one process, when the offset bench ran at tt alone: on a clean clone with 8 cores it took 943 s, about 16 minutes, of which the sign-off run took 937 s.

## 6. Layout rules

Beside the kit's DRC, which the sign-off command runs, two of the kit's rules are measured on the core's layout by a script of the project's own. `make rules` runs it on `build/gds/tw_core.gds` (top cell `tw_core`), and it can be run on any GDS as `PYTHONPATH=python build/venv/bin/python -m twlayout.rules GDS [--top CELL]`. `make check` runs it, and the drawn core gives zero on every count.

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

The figures of `signoff run signoff/tw_core.toml` and of the two extracted netlists are listed below.

| Figure | Value |
|---|---|
| Area (`tw_core.area_um2`) | 4,073 um2 (74.3 um by 54.9 um) |
| Wiring capacitance of the simulated netlist (`tw_core.wiring_fF`) | 593.5 fF |
| Wiring capacitance of Magic's netlist alone | 484.1 fF |
| Input-well junction | 27.35 fF a well, 4 wells |
| Wiring capacitance on INP and on INN, Magic | 29.0 fF and 29.2 fF (24.6 fF and 24.8 fF to VSS) |
| Core bench, wrong decisions of 8, with the well junctions | 0 at tt, ss_cold and ff_hot |
| Core bench, wrong decisions of 8, Magic's netlist alone | 0 at tt, ss_cold and ff_hot |
| Core bench, wrong decisions of 8, schematic | 0 at every corner |

The pairs balance as follows in Magic's netlist, where the capacitance between two nets is the sum of the capacitors between them.

| Pair | Totals | Between the two | Largest difference to one third net |
|---|---|---|---|
| INP, INN | 29.0 fF, 29.2 fF | 0.08 fF | 2.07 fF (D1) |
| D1, D2 | 48.7 fF, 49.0 fF | 16.6 fF | 2.07 fF (INP) |
| AMPP, AMPN | 22.2 fF, 22.2 fF | 9.4 fF | 0.36 fF (D2) |
| FP, FN | 12.0 fF, 12.1 fF | 3.3 fF | 0.38 fF (SET) |
| SET, RESET | 12.7 fF, 12.8 fF | 3.0 fF | 0.39 fF (FP) |

Every difference above 0.25 fF lies inside the devices and is mirrored on the other side of the pair. The strips of D1 cross the INP wells as those of D2 cross the INN wells, and each output strip of stage 2 and of the cross-coupled pairs lies beside its own gate. The stage-1 drains couple at most 0.04 fF to any switching net (EQ). The stage-2 outputs couple 0.34 fF to FN or FP and 0.27 fF to the latch tail, all of it inside the latch input devices that they drive.

The first drawing missed two decisions of the core bench at ff_hot, because each decision after a +5 mV one needed more than 5 mV the other way. In a one-off copy of the core bench, not kept in the project, with the second input at each common mode placed closer to the threshold, that decision now turns at +0.5 mV to +1.0 mV at ff_hot on both netlists. The offset bench with nominal devices, run once on the simulated netlist at ff_hot, gives 0.64 mV to 0.76 mV at 0.1 V, 0.6 V and VDD - 7.5 mV, so the earlier decision no longer moves the next one. A one-off run of the delay bench on the simulated netlist, from a configuration outside the project, gave 1.67 ns at tt, 3.14 ns at ss_cold and 1.19 ns at ff_hot. With INP and INN on neighbouring tracks (7.8 fF between them) the same run gave no decision at the supply-side edge at any corner, which is why they are shielded from each other.

`tests/cases/quad_well_on_wrong_input.patch` is the planted layout fault. It joins the well of XM1B to INN, and LVS must find the mismatch. The picture `doc/tw_core_layout.png` is generated by `make png` (`layout/tw_core_png.py`) and committed.
