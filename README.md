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

Every figure below is from the schematic (no block is drawn yet), from the CI run of `make test`, which runs `signoff run signoff/bowra.toml` whole, unless another run is named. The loop bench runs the whole transistor loop at N = 10 from the preset band, code and mid-tap vctrl with a 1 ns phase error, after vdd ramps from zero. signoff/pending gives the reason for every miss.

| Row of the specification | Limit | tt | slow | fast | Bench | Status |
|---|---|---|---|---|---|---|
| 1. Lowest frequency, slowest band at 0.35 V | at most 0.6 GHz | 0.442 | 0.352 | 0.542 | ring | met |
| 1. Highest frequency, fastest band at 0.80 V | at least 1.0 GHz | 1.325 | 1.107 | 1.573 | ring | met |
| 1. Least overlap of adjacent bands | at least 3% | 58.7 | 57.2 | 63.0 | ring | met |
| 2. Static phase error, untrimmed | at most 50 ps (stretch 25) | 7.6 | 6.2 | 7.0 | pfd_cp | met, stretch met |
| 2. The same, worst of 20 mismatch samples at tt | at most 50 ps (stretch 25) | 19.4 | | | pfd_cp | met, stretch met |
| 3. Reference spur at 100 MHz on clk_out | at most -32 dBc (stretch -35) | -54.2 | -60.8 | -54.5 | loop | met, stretch met |
| 4. Duty into 200 fF, 300 to 500 MHz | 48 to 52% | 50.04 to 50.10 | 50.00 to 50.04 | 50.09 to 50.33 | outdiv | met |
| 4. The same, 20 mismatch samples at tt | 48 to 52% | 49.68 to 50.65 | | | outdiv | met |
| 5. Integrated jitter, 10 kHz to 50 MHz | at most 8 ps at tt | estimate 18.6 at 3 MHz bandwidth | estimate 18.7 | | jitter (make jitter) | open, model not built |
| 6. Bandwidth and phase margin after trim | 3 to 6 MHz, 50 degrees | | | | model | open, model not built |
| 7. Lock time from reset release | at most 5 us | | | | model | open, model not built |
| 8. Power at 1.0 GHz in lock, without the controller | at most 12 mW at tt | 2.58 | 2.34 | 3.41 | loop | met |
| Loop settles from the preset and a 1 ns error | at most 2000 ns | 593 | not settled in 1000 ns | 153 | loop | met at tt and fast |
| Loop holds lock, last 300 ns p-p | at most 20 ps | 13.8 | 178.6 | 8.1 | loop | met at tt and fast |
| Model against the transistor loop | at most 20% | | | | loop | open, model not built |
| Divider headroom | at least 1.1 | 1.96 | 1.73 | at least 1.60 | fbdiv, ring | open as a model row, own rows met |
| Controller bench, reset test, flow | | | | | logic, flow | open, not built |

At tt the loop chose band 0 and code 3 (25.6 uA), locked at vctrl = 0.536 V with a static offset of -10.3 ps (fb leads ref), and the run cost 1874 s of CPU. The lock transient is in `doc/plots/lock_tt.png` and the tuning curves in `doc/plots/tuning_tt.png`. At slow, 1.0 GHz needs band 0 at 0.695 V, so the loop starts 15% slow from the mid tap. Its error was still 38 ps and falling at the end of the run.

The project's own rows hold the plan's rules and the findings of its review (`doc/design_review.rst`). They are met at every corner, except two PFD and pump rules: up and down match within 4.3 to 4.8% against 2%, and the reset width is 313 ps at slow against 250 ps. The jitter estimate (`doc/jitter_budget.rst`, `make jitter`) finds the ring about 10 dB noisier than its budget, so row 5 cannot be met with this ring.

## Using it

Two commands do all the set-up on a fresh machine with the chip tools of this workplace (ngspice, signoff and the ihp-sg13g2 PDK under `PDK_ROOT`). Each installs the Debian packages it needs (cmake, g++, GoogleTest, matplotlib) and builds the measurement code from source.

| Command | What it does |
|---|---|
| `make loop` | The main job: the whole transistor loop at tt (`signoff sim signoff/bowra.toml loop --corner tt`, about 30 minutes) and its lock-transient plot in `doc/plots/lock_tt.png`. `CORNER=slow` or `fast` runs another corner. |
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
