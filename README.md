# BOWRA

BOWRA is the sampling clock of an 8-bit, 500 MS/s converter on IHP SG13G2. It is an integer-N charge-pump PLL that multiplies a 100 MHz reference by N = 6 to 10 in a banded three-stage current-starved ring (0.6 to 1.0 GHz), and divides the ring by two for the converter clock (300 to 500 MHz, 50% duty, into 200 fF). A SystemVerilog controller picks the ring band, measures the ring gain and trims the pump current before it closes the loop, so the bandwidth holds in every band and corner. Every analog block is hand-written SPICE on sg13_lv devices, rppd resistors and cap_cmim capacitors, one subcircuit a file in `circuits/`. It runs from 1.2 V ±5% over -40 to 125 C.

```
 ref 100 MHz ─► PFD ─up/dn─► PUMP ─► vctrl ─┬─ LPF (R, C1, C2)       bias ─► pump, op-amp
                ▲   └─ pwin  ▲ code         ├─ PRESET (ladder, switches, on only while calibrating)
                │ fb         │              ▼
                │            │         RING (3 stages, 4-bit band bank, split bias) ─► OUTDIV (/2, enable, buffer) ─► clk_out
                └── FBDIV (N = 6..10, restartable, rst retimed) ◄──┘                        ▲ fb (enable timing)
 CTRL (rtl/bowra_ctrl.sv, ref_clk): sequencer, band search, gain trim, lock detect, registers
```

## Results

Every figure below is from the schematic (no block is drawn yet). Unless another run is named, it comes from the CI run of `make test` at commit 4de69e9, which runs `signoff run signoff/bowra.toml` whole. In that run the model and loop benches at fast stalled in the ring's lag deck, whose operating point ngspice found only by its transient operating point (doc/design_notes.rst). The lag decks now ramp the supply from zero (commit 66fec91), the fast model figures come from `signoff sim signoff/bowra.toml model --corner fast` on that commit, and the whole loop has not run at fast with the buffered PFD yet. The ring figures are those of the CI run at a5af5fa, with the same ring. Jitter figures are estimates from device noise. The loop bench measures every block at the corner, lets the controller's RTL calibrate the model at N = 10 (Verilated), and then runs the whole transistor loop with the same RTL inside ngspice through d_cosim, from a vdd ramp and reset release, with the band and code that the model chose forced through the register bus. The controller closes the loop from the mid tap, raises lock and sets out_en. signoff/pending gives the reason for every miss.

| Row of the specification | Limit | tt | slow | fast | Bench, kind | Status |
|---|---|---|---|---|---|---|
| 1. Lowest frequency, band 15 at 0.35 V | at most 0.6 GHz | 0.452 | 0.393 | 0.415 | ring, schematic | met |
| 1. Highest frequency, band 0 at 0.80 V | at least 1.0 GHz | 1.693 | 1.413 | 1.792 | ring, schematic | met |
| 1. Least overlap of adjacent bands | at least 3% | 28.2 | 24.6 | 49.5 | ring, schematic | met |
| 2. Static phase error, untrimmed, codes 0, 3, 7 over 0.30 to 0.85 V | at most 50 ps (stretch 25) | 3.8 | 11.2 | 5.3 | pfd_cp, schematic | met, stretch met |
| 2. The same, worst of 20 mismatch samples at tt | at most 50 ps (stretch 25) | 20.1 | | | pfd_cp, schematic | met, stretch met |
| 3. Reference spur at 100 MHz on clk_out | at most -32 dBc (stretch -35) | -56.5 | -53.2 | not run | loop, schematic | met at tt and slow, stretch met |
| 4. Duty into 200 fF | 48 to 52% | 50.07 to 50.13 | 49.89 to 50.02 | 50.12 to 50.42 | outdiv, schematic | met |
| 4. The same, 20 mismatch samples at tt | 48 to 52% | 49.37 to 50.84 | | | outdiv, schematic | met |
| 5. Integrated jitter, 10 kHz to 50 MHz | at most 8 ps at tt | 11.3 | 11.6 | 12.0 | model, estimate | missed (ring 11.1 ps of it) |
| 6. Bandwidth after trim, every N, band and start phase | 3 to 6 MHz | 3.93 to 4.48 | 3.91 to 4.41 | 4.43 to 4.91 | model | met |
| 6. Phase margin | at least 50 degrees | 59.6 | 59.5 | 58.5 | model | met |
| 7. Lock time from reset release, worst N | at most 5 us | 4.04 | 4.19 | 3.88 | model | met |
| 8. Power at 1.0 GHz in lock, analog core and the controller's output buffers | at most 12 mW at tt | 5.89 | 4.99 | not run | loop, schematic | met |
| Loop settles within 20 ps from the close | at most 2000 ns | 470 | 640 | not run | loop, schematic | met at tt and slow |
| Loop holds lock, last 300 ns p-p | at most 20 ps | 2.3 | 8.6 | not run | loop, schematic | met at tt and slow |
| Model against the transistors on the step from the close | at most 20% | 16.4 | 10.9 | not run | loop, model and schematic | met at tt and slow |
| Divider headroom | at least 1.1 | 1.89 | 1.61 | 2.01 | model (from the fbdiv and ring measurements) | met |
| Controller bench around the model, failures | 0 | 0 of 45 cases | | | logic, model | met |
| Controller outputs unknown after reset | 0 | 0 | | | logic, Icarus | met |
| Routing and slack of the controller's flow | | | | | flow | not built |

At slow the controller chose band 2 and code 6 on the model, the loop closed 296 ns after reset release with fb 175 ps early, settled at vctrl = 0.549 V with a static offset of -14.5 ps, and the controller raised lock 936 ns after reset release. lock_lost never rose, and clk_out's first pulse after out_en was 100.1% of a half period. At tt it chose band 4 and code 4, the loop closed with fb 226 ps early and settled at 0.564 V with a static offset of -9.5 ps, lock rose 936 ns after reset release, lock_lost never rose, and the first pulse was 100.4% of a half period. The lock transient at slow, with the model's step beside it, is in `doc/plots/lock_slow.png`, the tt one in `doc/plots/lock_tt.png`, the tuning curves of the 16-band ring in `doc/plots/tuning_tt.png` and the phase noise by source from the model in `doc/plots/phase_noise_tt.png`. With the old PFD the CI run at a5af5fa settled in 340, 590 and 310 ns and held 1.8, 4.3 and 1.7 ps at tt, slow and fast, and the model's step missed by 20.0, 28.3 and 33.3%.

The project's own rows hold the plan's rules and the findings of its reviews (`doc/design_review.rst`). Met at every corner: the bias, the preset taps and span, the load on vctrl, the pump's up and down match (0.15, 0.86 and 0.16% with the output held), the dead zone (0 ps), fbdiv's counting, speed and its restart 10 ring cycles after rst at eight release phases, and the loop's lock flag, lock_lost and first pulse (at fast only with the first PFD, in the CI run at a5af5fa). The ring rows are judged at each corner and at -40 and 125 C within it. Met there: the ring's Kvco/f (0.67 to 1.42 per volt), band 0 and band 15 at the mid tap, the neighbour reach, the start-up with bypass high and the flicker corner (0.74, 0.69 and 0.87 MHz at tt, slow and fast, model bench, estimate). Missed, and listed with their figures: the ring's 1/f2 phase noise (-84.5, -84.2 and -83.3 dBc/Hz at 1 MHz from 1 GHz against -93, model bench, estimate), its local Kvco at slow and -40 C (68% against 25%, met at the other conditions), the 10% rule between the trim taps (8.7 to 57.9%), its control lag at slow and -40 C (1.66 ns), its bypass step at fast and 125 C (-0.113%), its drift over temperature (+34, -128 and +130 mV against 100), the PFD's reset width at slow (332 to 336 ps against 250) and the loop bench's CPU time. The trim-tap rule and the drift were met by the first ring and are lost by the quiet-bias redesign, which bought the flicker corner, band 0's reach at slow and 2.5 dB of the 1/f2 level. A static reference biased from the bias cell with an rsil part brings the drift to +24, -50 and +51 mV and, with half-size dummies on the bypass gates, the bypass step inside 0.1% at every condition (ring_drift and ring benches, schematic), for 0.7 dB more 1/f2 noise at tt. It has not run in the closed loop yet, so it is not in the tree.

The model's step exposed the PFD's gain. Its lagging output was reset before its own q and output buffer had settled, so up and dn differed by about 1.44 times the skew near lock, and the loop ran about 1.4 times wider than designed. A buffer between q and the output stage brings the gain near lock to 1.05 at tt, slow and fast (model bench, pfd_gain), at the cost of about 20 ps of reset width. The model bench now measures both output widths at eleven skews, the model clears each output after its own width, and the linear loop counts the PFD's gain.

`.ci/run` prints the wall time of each stage and of the whole run. The last whole run that finished (commit a5af5fa) took 5691 s (95 minutes) on 8 cores, and the one at 4de69e9 was stopped after its tt and slow loops, because its fast loop had stalled. The plan's 60 minutes is not met. The benches of one run add up to about 34,000 s of CPU, so 8 cores need at least 72 minutes even when perfectly packed, and the three transistor loops are 44% of it. Each loop spends 91% of its time evaluating about 830 PSP devices at every ring edge (doc/design_notes.rst), so the whole run is kept, as CI's 120 minutes allow. The pump's fault stays out of CI for time (listed).

## Using it

Two commands do all the set-up on a fresh machine with the chip tools of this workplace (ngspice, Verilator, Icarus Verilog, signoff and the ihp-sg13g2 PDK under `PDK_ROOT`). Each installs the Debian packages it needs (cmake, g++, GoogleTest, matplotlib) and builds the measurement code, the loop model, the Verilated controller and the logic bench from source.

| Command | What it does |
|---|---|
| `make loop` | The main job: the whole transistor loop at tt with the controller's RTL in ngspice (`signoff sim signoff/bowra.toml loop --corner tt`, about an hour on a loaded machine) and its lock-transient plot in `doc/plots/lock_tt.png`. `CORNER=slow` or `fast` runs another corner. |
| `make test` | The test command: the build, the unit tests (measurement code, loop model, model bench parsing, jitter analysis), then `signoff run` whole on every configuration in `signoff/`, and the list of what is not met yet. It prints the wall time of each stage. CI runs it through `.ci/run`. |

Other targets: `make model` (the model bench at one corner), `make logic` (the controller's bench and reset test), `make jitter` (jitter by source from the model at tt and slow with the code forced to 0 and 7, recorded in `doc/jitter_budget.rst`), `make plots` (tuning curves), `make loop-behavioural` (the loop on behavioural blocks, bench only).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs the benches in `benches/` and `logic/` at the typical, slow and fast corners and in fixed-seed mismatch samples, and holds each figure to the specification's limits in `signoff/bowra.limits.toml` (a locked copy, included by `signoff/bowra.toml`, which adds the cells, benches, faults and the project's own rows). Only a run whose last line reads SIGNOFF PASS is signed off. Until then, `signoff/pending` lists every row that is missed and every part not built yet, each with its reason, and a run ends SIGNOFF OPEN. The locked limits of the drawn PFD and pump (`signoff/pfd_pump.limits.toml`) are copied already and get their configuration once the block is drawn.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | the leaf cells (bias, pfd, pump, lpf, preset, ring, fbdiv, outdiv) and `bowra_top.spice`, which places them |
| `rtl/` | the controller, `bowra_ctrl.sv` |
| `model/` | the event-driven loop model around the Verilated controller and its command `bowra-model` |
| `logic/` | the controller's self-checking bench around the model and its Icarus reset test |
| `benches/` | ngspice decks for each block, the model bench (`model.py` with `model/`), the loop bench (`loop.py` with `loop/`, the controller's d_cosim wrapper included), the ring noise estimate (`jitter/`) and the behavioural loop (`behavioural/`, never part of the IP) |
| `meas/` | the C++ measurement library and its command `bowra-measure` (period, duty, phase error, spur, first pulse, step error) |
| `tests/` | unit tests (GoogleTest, run by ctest), with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, jitter budget and plots |
| `scripts/` | set-up, stage timing and plot scripts |
