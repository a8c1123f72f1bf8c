# BOWRA

BOWRA is the sampling clock of an 8-bit, 500 MS/s converter on IHP SG13G2. It is an integer-N charge-pump PLL that multiplies a 100 MHz reference by N = 6 to 10 in a banded three-stage current-starved ring (0.6 to 1.0 GHz), and divides the ring by two for the converter clock (300 to 500 MHz, 50% duty, into 200 fF). A SystemVerilog controller will pick the ring band, measure the ring gain and trim the pump current before it closes the loop. Every analog block is hand-written SPICE on sg13_lv devices, rppd resistors and cap_cmim capacitors, one subcircuit a file in `circuits/`. It runs from 1.2 V ±5% over -40 to 125 C.

```
 ref 100 MHz ─► PFD ─up/dn─► PUMP ─► vctrl ─┬─ LPF (R, C1, C2)       bias ─► pump, op-amp, ring floor
                ▲   └─ pwin  ▲ code         ├─ PRESET (ladder, switches, on only while calibrating)
                │ fb         │              ▼
                │            │         RING (3 stages, band bank) ─► OUTDIV (/2, enable, buffer) ─► clk_out
                └── FBDIV (N = 6..10, restartable) ◄──┘                        ▲ fb (enable timing)
 CTRL (SystemVerilog, ref_clk): sequencer, band search, gain trim, lock detect, registers (not built yet)
```

## Results

RESULTS_TABLE

## Using it

Two commands do all the set-up on a fresh machine with the chip tools of this workplace (ngspice, signoff and the ihp-sg13g2 PDK under `PDK_ROOT`). Each installs the Debian packages it needs (cmake, g++, GoogleTest, matplotlib) and builds the measurement code from source.

| Command | What it does |
|---|---|
| `make loop` | The main job: the whole transistor loop at tt (`signoff sim signoff/bowra.toml loop --corner tt`, about 25 minutes) and its lock-transient plot in `doc/plots/lock_tt.png`. `CORNER=slow` or `fast` runs another corner. |
| `make test` | The test command: the measurement code's unit tests, the behavioural loop's measurement check, then `signoff run` whole on every configuration in `signoff/`, and the list of what is not met yet. CI runs it through `.ci/run`. |

Other targets: `make loop-behavioural` (the loop on behavioural blocks, bench only), `make plots` (tuning curves), `make jitter` (the first jitter estimate, run by hand and recorded in `doc/jitter_budget.rst`).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs the benches in `benches/` at the typical, slow and fast corners and in fixed-seed mismatch samples, and holds each figure to the specification's limits in `signoff/bowra.limits.toml` (a locked copy, included by `signoff/bowra.toml`, which adds the cells, benches and the project's own rows). Only a run whose last line reads SIGNOFF PASS is signed off. Until then, `signoff/pending` lists every row that is missed and every part not built yet, each with its reason, and a run ends SIGNOFF OPEN.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | the leaf cells (bias, pfd, pump, lpf, preset, ring, fbdiv, outdiv) and `bowra_top.spice`, which places them |
| `benches/` | ngspice decks for each block, the closed-loop bench (`loop.py` with `loop/`), the jitter estimate (`jitter/`) and the behavioural loop (`behavioural/`, never part of the IP) |
| `meas/` | the C++ measurement library and its command `bowra-measure` (period, duty, phase error, spur) |
| `tests/` | the measurement code's unit tests (GoogleTest, run by ctest), with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, jitter budget and plots |
| `scripts/` | set-up and plot scripts |
