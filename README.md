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

Every figure below is from the schematic (no block is drawn yet). Unless another run is named, it comes from the CI run of `make test` at commit e0196f9, which runs `signoff run signoff/bowra.toml` whole. Jitter figures are estimates from device noise. The loop bench measures every block at the corner, lets the controller's RTL calibrate the model at N = 10 (Verilated), and then runs the whole transistor loop with the same RTL inside ngspice through d_cosim, from a vdd ramp and reset release, with the band and code that the model chose forced through the register bus. The controller closes the loop from the mid tap, raises lock and sets out_en. signoff/pending gives the reason for every miss.

| Row of the specification | Limit | tt | slow | fast | Bench, kind | Status |
|---|---|---|---|---|---|---|
| 1. Lowest frequency, band 15 at 0.35 V | at most 0.6 GHz | 0.407 | 0.362 | 0.400 | ring, schematic | met |
| 1. Highest frequency, band 0 at 0.80 V | at least 1.0 GHz | 1.602 | 1.354 | 1.756 | ring, schematic | met |
| 1. Least overlap of adjacent bands | at least 3% | 33.7 | 28.5 | 52.9 | ring, schematic | met |
| 2. Static phase error, untrimmed, codes 0, 3, 7 over 0.30 to 0.85 V | at most 50 ps (stretch 25) | 3.8 | 11.2 | 5.3 | pfd_cp, schematic | met, stretch met |
| 2. The same, worst of 20 mismatch samples at tt | at most 50 ps (stretch 25) | 20.1 | | | pfd_cp, schematic | met, stretch met |
| 3. Reference spur at 100 MHz on clk_out | at most -32 dBc (stretch -35) | -54.8 | -52.4 | -61.5 | loop, schematic | met, stretch met |
| 4. Duty into 200 fF | 48 to 52% | 50.02 to 50.13 | 49.91 to 50.00 | 50.25 to 50.39 | outdiv, schematic | met |
| 4. The same, 20 mismatch samples at tt | 48 to 52% | 49.56 to 50.46 | | | outdiv, schematic | met |
| 5. Integrated jitter, 10 kHz to 50 MHz | at most 8 ps at tt | 12.4 | 12.1 | 12.1 | model, estimate | missed (ring 12.3 ps of it) |
| 6. Bandwidth after trim, every N, band and start phase | 3 to 6 MHz | 3.83 to 4.28 | 3.79 to 4.50 | 4.67 to 4.89 | model | met |
| 6. Phase margin | at least 50 degrees | 60.1 | 59.3 | 58.6 | model | met |
| 7. Lock time from reset release, worst N | at most 5 us | 4.03 | 4.28 | 3.89 | model | met |
| 8. Power at 1.0 GHz in lock, analog core and the controller's output buffers | at most 12 mW at tt | 5.61 | 4.67 | 6.74 | loop, schematic | met |
| Loop settles within 20 ps from the close | at most 2000 ns | 420 | 640 | 430 | loop, schematic | met |
| Loop holds lock, last 300 ns p-p | at most 20 ps | 3.6 | 10.9 | 3.7 | loop, schematic | met |
| Model against the transistors on the step from the close | at most 20% | 6.4 | 6.9 | 4.9 | loop, model and schematic | met |
| Divider headroom | at least 1.1 | 1.98 | 1.67 | 2.04 | model (from the fbdiv and ring measurements) | met |
| Controller bench around the model, failures | 0 | 0 of 45 cases | | | logic, model | met |
| Controller outputs unknown after reset | 0 | 0 | | | logic, Icarus | met |
| Routing and slack of the controller's flow | | | | | flow | not built |

At slow the controller chose band 1 and code 5 on the model, the loop closed 296 ns after reset release with fb 85 ps late, settled at vctrl = 0.520 V with a static offset of -26.7 ps, and the controller raised lock 936 ns after reset release. lock_lost never rose, and clk_out's first pulse after out_en was 100.2% of a half period. At tt it chose band 3 and code 3, the loop closed with fb 305 ps early and settled at 0.561 V with a static offset of -18.6 ps; at fast band 4 and code 2, fb 490 ps late, 0.599 V and +1.4 ps. Lock rose 936 ns after reset release at every corner, lock_lost never rose, and the first pulse was 100.4 and 100.5% of a half period. The lock transient at slow, with the model's step beside it, is in `doc/plots/lock_slow.png`, the tt one in `doc/plots/lock_tt.png`, the tuning curves of the 16-band ring in `doc/plots/tuning_tt.png` and the phase noise by source from the model in `doc/plots/phase_noise_tt.png` (code 3, the one chosen at tt), all from this run. With the ring before the drift repair the CI run at 4de69e9 settled in 470 and 640 ns and held 2.3 and 8.6 ps at tt and slow, and the model's step missed by 16.4 and 10.9%.

The project's own rows hold the plan's rules and the findings of its reviews (`doc/design_review.rst`). Met at every corner: the bias, the preset taps and span, the load on vctrl, the pump's up and down match (0.15, 0.86 and 0.16% with the output held), the dead zone (0 ps), fbdiv's counting, speed and its restart 10 ring cycles after rst at eight release phases, the ring's drift over temperature (+23.9, -50.2 and +50.7 mV against 100 mV, ring_drift bench), and the loop's lock flag, lock_lost and first pulse. The ring rows are judged at each corner and at -40 and 125 C within it. Met there: the ring's Kvco/f (0.73 to 1.33 per volt), band 0 and band 15 at the mid tap, the neighbour reach, the start-up with bypass high (0.004 to 0.20% at 200 ns), the step when bypass falls (-0.035 to -0.066%) and the flicker corner (0.73, 0.85 and 0.82 MHz at tt, slow and fast, model bench, estimate). Missed, and listed with their figures: the ring's 1/f2 phase noise (-83.8, -84.3 and -83.2 dBc/Hz at 1 MHz from 1 GHz against -93, model bench, estimate), its local Kvco at slow and -40 C (68% against 25%, met at the other conditions), the 10% rule between the trim taps (9.6 to 57.9%, met only at fast and 125 C), its control lag at slow and -40 C (1.65 ns against 1.5), the PFD's reset width at slow (332 to 336 ps against 250) and the loop bench's CPU time. The trim-tap rule was met by the first ring and is lost by the quiet-bias redesign, which bought the flicker corner, band 0's reach at slow and 2.5 dB of the 1/f2 level. The drift lost in that redesign came back with a static reference biased from the bias cell through an rsil part, and the bypass step with half-size dummies on the bypass gates; the reference costs 0.7 dB of 1/f2 noise at tt (-83.8 against -84.5 dBc/Hz), so jitter rose from 11.3 to 12.4 ps at tt.

The model's step exposed the PFD's gain. Its lagging output was reset before its own q and output buffer had settled, so up and dn differed by about 1.44 times the skew near lock, and the loop ran about 1.4 times wider than designed. A buffer between q and the output stage brings the gain near lock to 1.05 at tt, slow and fast (model bench, pfd_gain), at the cost of about 20 ps of reset width. The model bench now measures both output widths at eleven skews, the model clears each output after its own width, and the linear loop counts the PFD's gain.

`.ci/run` prints the wall time of each stage and of the whole run. The CI run of commit e0196f9 took 6284 s (105 minutes) on 8 cores and ended SIGNOFF OPEN: build 28 s, unit tests 25 s, sign-off 6231 s, of which the spec check took 5605 s and the two faults 626 s. In that run the three model benches, whose simulations yield to the loops, had done about a third of their work 20 minutes into their 45-minute time-out; for the next 16 minutes the running ring and fbdiv decks were lowered to niceness 10 and then 15 and the model benches' simulations raised to 5, and they finished with 9 minutes to spare. No figure depends on it. The configuration committed after that run gives the model bench 90 minutes, which no whole run has exercised yet. The run before it, at d89f4f2, did not finish within CI's 7200 s (doc/design_notes.rst). The plan's 60 minutes is not met. The longest path is the transistor loop at fast: it waits 13 minutes behind the ring and pfd_cp runs, which the locked rows put first, measures every block for its model (13 minutes under the run's load), and then runs about 65 minutes of one core, before the circuit fault runs the model bench at every corner. Each loop spends 91% of its time evaluating about 830 PSP devices at every ring edge, and a looser reltol changed the loop's result (doc/design_notes.rst), so the whole run is kept, as CI's 120 minutes allow. The pump's fault stays out of CI for time (listed).

## Using it

Two commands do all the set-up on a fresh machine with the chip tools of this workplace (ngspice, Verilator, Icarus Verilog, signoff and the ihp-sg13g2 PDK under `PDK_ROOT`). Each installs the Debian packages it needs (cmake, g++, GoogleTest, matplotlib) and builds the measurement code, the loop model, the Verilated controller and the logic bench from source.

| Command | What it does |
|---|---|
| `make loop` | The main job: the whole transistor loop from reset release at one corner with the controller's RTL in ngspice (bench `loop_whole`, `signoff sim signoff/bowra.toml loop_whole --corner tt`, about 80 minutes of one core at fast) and its lock-transient plot in `doc/plots/lock_tt.png`. `CORNER=slow` or `fast` runs another corner, and `make loops` runs the three side by side. |
| `make test` | The test command: the build, the unit tests (measurement code, loop model, the benches' own measurement code), then `signoff run` whole on every configuration in `signoff/`, its five longest runs, and the list of what is not met yet. It prints the wall time of each stage. CI runs it through `.ci/run`. |

Other targets: `make model` (the model bench at one corner), `make offset` (the loop's static offset term by term at tt and slow), `make logic` (the controller's bench and reset test), `make jitter` (jitter by source from the model at tt and slow with the code forced to 0 and 7, recorded in `doc/jitter_budget.rst`), `make plots` (tuning curves), `make loop-behavioural` (the loop on behavioural blocks, bench only).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs the benches in `benches/` and `logic/` at the typical, slow and fast corners and in fixed-seed mismatch samples, and holds each figure to the specification's limits in `signoff/bowra.limits.toml` (a locked copy, included by `signoff/bowra.toml`, which adds the cells, benches, faults and the project's own rows). Only a run whose last line reads SIGNOFF PASS is signed off. Until then, `signoff/pending` lists every row that is missed and every part not built yet, each with its reason, and a run ends SIGNOFF OPEN. The locked limits of the drawn PFD and pump (`signoff/pfd_pump.limits.toml`) are copied already and get their configuration once the block is drawn.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | the leaf cells (bias, pfd, pump, lpf, preset, ring, fbdiv, outdiv) and `bowra_top.spice`, which places them |
| `rtl/` | the controller, `bowra_ctrl.sv` |
| `model/` | the event-driven loop model around the Verilated controller and its command `bowra-model` |
| `logic/` | the controller's self-checking bench around the model and its Icarus reset test |
| `benches/` | ngspice decks for each block, the ring bench (`ring.py` with `ring_curve.py`), the model bench (`model.py` with `model/`), the loop bench (`loop.py` with `loop/`: the settling run, the ten-cycle run, the whole loop and the controller's d_cosim wrappers), the offset budget (`offset.py` with `offset/`), the ring noise estimate (`jitter/`) and the behavioural loop (`behavioural/`, never part of the IP) |
| `meas/` | the C++ measurement library and its command `bowra-measure` (period, duty, phase error, spur, first and last pulse, step error) |
| `tests/` | unit tests (GoogleTest, run by ctest), with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, jitter budget and plots |
| `scripts/` | set-up, stage timing, the longest runs of a sign-off, plot scripts, and the Python benches' unit tests |
