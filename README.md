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

## 1. Results

RESULTS_TABLE

## 2. Set-up

The project needs these tools, which this machine provides:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. It runs every bench at the locked corners and holds each figure to its limit. Only a run that ends in SIGNOFF PASS is signed off. |
| ngspice 45 with XSPICE and d_cosim | every bench |
| Icarus Verilog | the debounce inside the whole-circuit bench |
| Yosys with read_slang | synthesis checks of the debounce |
| IHP SG13G2 under `PDK_ROOT` | device models |
| Python 3 | measurement code of the benches and its tests (pytest, installed into `build/venv`) |

Two commands cover normal use:

| Command | What it does |
|---|---|
| `make tt` | runs the whole circuit (both channels, thresholds, bias and the debounce) at the typical corner and prints its wrong decisions and supply current |
| `make check` | the tests: unit tests of the measurement code, `signoff run` on every configuration in `signoff/`, and the list of open items |

`make bench BENCH=delay CORNER=ss_cold` runs one bench at one corner while designing. `.ci/run` installs what is missing, checks that every tool is present, and runs `make check`.

## 3. Layout of the project

| Folder | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block |
| `rtl/` | the debounce in SystemVerilog |
| `benches/` | ngspice testbenches and their generated stimulus files |
| `python/twbench/` | measurement code of the benches (decision counts, delays, trip-point searches) |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items (`signoff/pending`) |
| `tests/unit/` | tests of the measurement code |
| `doc/` | design notes and the design review |

## 4. Bench run times

BENCH_TIMES
