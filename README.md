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

Every figure below is from the schematic (no block is drawn yet). Unless another run is named, it comes from the run of `.ci/run` on a clean clone of commit 6f1a415 with an empty HOME, which runs `signoff run signoff/bowra.toml` whole. Jitter figures are estimates from device noise. In that run the loop bench's settling run stopped at slow and fast within 80 ps of its start, because d_osc extrapolated the ring's table to a negative frequency while vdd ramped from zero. The table now runs flat to 0 V and vdd (commit f00981e), and every loop figure below comes from `signoff sim signoff/bowra.toml loop` at that commit, at tt, slow and fast. signoff/pending gives the reason for every miss.

The loop bench measures every block at the corner, lets the controller's RTL calibrate the model at N = 10 (Verilated) and then runs the specification's two shorter runs side by side. The settling run has a behavioural ring (d_osc on the ring bench's held curve of the chosen band, with its control lag and its load on vctrl) and a behavioural fbdiv counter, with the bias, PFD, pump, filter, preset, fbdiv's clock buffer, retiming flip-flop and output stage on transistors, and the controller's RTL in ngspice through d_cosim from a vdd ramp and reset release. It gives settling, hold, the lock flag, lock_lost, the static offset and the step against the model. The ten-cycle run has every analog block on transistors, started in lock from a vctrl that the open-loop transistor ring finds at the target (fb within 0.1%), on time for three reference edges, then with the reference 40 ps ahead and 40 ps behind. It gives fb's count, the sign of the pump's correction, the spur, the power, clk_out's duty and the first and last pulses as out_en is raised and cleared through its output cell. The whole transistor loop is the main job (`make loop`), outside CI.

| Row of the specification | Limit | tt | slow | fast | Bench, kind | Status |
|---|---|---|---|---|---|---|
| 1. Lowest frequency, band 15 at 0.35 V | at most 0.6 GHz | 0.393 | 0.354 | 0.382 | ring, schematic | met |
| 1. Highest frequency, band 0 at 0.80 V | at least 1.0 GHz | 1.551 | 1.330 | 1.682 | ring, schematic | met |
| 1. Least overlap of adjacent bands | at least 3% | 40.4 | 32.4 | 63.8 | ring, schematic | met |
| 2. Static phase error, untrimmed, codes 0, 3, 7 over 0.30 to 0.85 V | at most 50 ps (stretch 25) | 3.8 | 11.2 | 5.3 | pfd_cp, schematic | met, stretch met |
| 2. The same, worst of 20 mismatch samples at tt | at most 50 ps (stretch 25) | 20.1 | | | pfd_cp, schematic | met, stretch met |
| 3. Reference spur at 100 MHz on clk_out | at most -32 dBc (stretch -35) | -49.4 | -47.2 | -46.0 | loop (ten-cycle run), schematic | met, stretch met |
| 4. Duty into 200 fF | 48 to 52% | 50.02 to 50.13 | 49.91 to 50.00 | 50.25 to 50.39 | outdiv, schematic | met |
| 4. The same, 20 mismatch samples at tt | 48 to 52% | 49.56 to 50.46 | | | outdiv, schematic | met |
| 5. Integrated jitter, 10 kHz to 50 MHz | at most 8 ps at tt | 11.5 | 11.6 | 12.0 | model, estimate | missed |
| 6. Bandwidth after trim, every N, band and start phase | 3 to 6 MHz | 4.46 to 4.97 | 4.04 to 4.52 | 4.71 to 4.92 | model | met |
| 6. Phase margin | at least 50 degrees | 58.5 | 59.2 | 58.5 | model | met |
| 7. Lock time from reset release, worst N | at most 5 us | 4.03 | 4.28 | 3.89 | model | met |
| 8. Power at 1.0 GHz in lock, analog core and the controller's output buffers | at most 12 mW at tt | 5.62 | 4.69 | 6.74 | loop (ten-cycle run), schematic | met |
| Loop settles within 20 ps from the close | at most 2000 ns | 430 | 720 | 350 | loop (settling run), schematic | met |
| Loop holds lock, last 300 ns p-p | at most 20 ps | 2.6 | 15.6 | 0.3 | loop (settling run), schematic | met |
| Static offset in lock, ref to fb | within 50 ps | -5.3 | -26.7 | +5.2 | loop (settling run), schematic | met |
| Model against the transistors on the step from the close | at most 20% | 35.9 | 11.7 | 16.0 | loop (settling run) and model | missed at tt |
| fb counts N ring cycles, correction of the right sign | 0 errors, both signs | 0, lag only | 0, both | 0, both | loop (ten-cycle run), schematic | missed at tt |
| Divider headroom | at least 1.1 | 1.98 | 1.67 | 2.04 | model (from the fbdiv and ring measurements) | met |
| Controller bench around the model, failures | 0 | 0 of 45 cases | | | logic, model | met |
| Controller outputs unknown after reset | 0 | 0 | | | logic, Icarus | met |
| Routing and slack of the controller's flow | | | | | flow | not built |

The controller chose band 3 and code 4 at tt, band 1 and code 5 at slow and band 4 and code 2 at fast on the model, and raised lock 936 ns after reset release at every corner in the settling run, with lock_lost never set. In the ten-cycle run clk_out's first pulse after out_en was 100.0 to 101.0% of a half period and its last pulse before out_en cleared 100.1 to 100.4%, and its duty stayed within 49.80 to 50.45%. The settling run's model step misses the 20% row at tt, where the whole transistor loop met it (6.4%, CI run of e0196f9). Its transients undershoot about 40% deeper than the model's, which fits a release step at the close about 1.4 mV smaller in the settling run, where the behavioural ring's load on vctrl stands in for the ring's V-to-I. At tt the ten-cycle run's lead phase started with fb 2.2 ps early rather than late, because the loop still rang by about 16 ps from the pump's enable when the reference moved by 40 ps, so its correction-sign check failed there though both corrections had the right sign (-8.0 and +32.4 ps). Both are listed.

The project's own rows hold the plan's rules and the findings of its reviews (`doc/design_review.rst`). Met at every corner: the bias, the preset taps and span, the load on vctrl, the pump's up and down match (0.15, 0.86 and 0.16% with the output held), the dead zone (0 ps), fbdiv's counting, speed and its restart 10 ring cycles after rst at eight release phases, the ring's drift over temperature (+23.9, -50.2 and +50.7 mV against 100 mV, ring_drift bench) and the loop's lock flag and lock_lost. The ring bench now measures the ring as the loop runs it: the static lines are set at the mid tap with bypass high and held after bypass falls, with the dividers' clock buffers and loads on the tap. It computes the model's ring table in the same run, and the two agree within 0.22% at the mid tap and 1.71% over W at tt, slow and fast (rows ring_table_mid and ring_table_w). At slow and -40 C, where no row judges them, they part by 1.07 and 3.36%. The ring rows are judged at each corner and at -40 and 125 C within it. Missed, and listed with their figures: the ring's 1/f2 phase noise (-83.8, -84.3 and -83.2 dBc/Hz at 1 MHz from 1 GHz against -93, model bench, estimate), its local Kvco at slow and -40 C (66.9% against 25%), the 10% rule between the trim taps (10.06 to 68.2%) and the PFD's reset width at slow (332 to 336 ps against 250). The ring's control lag, which the old bench read at 1.65 ns at slow and -40 C, is 1.33 ns on the held curve and met everywhere.

The PFD's reset still runs through its latches. Two candidates that reset q through one device behind an rppd and cap_cmim ramp meet the reset rows at every corner, but their gain near lock is 1.07 to 1.14 at tt and slow against 0.95 to 1.05, so they are not in the tree yet (doc/design_notes.rst). The loop's static offset is split term by term in doc/design_notes.rst ("Loop offset budget", offset bench, `make offset`).

## CI

`.ci/run` prints the wall time of each stage and of the whole run, and signoff's five longest runs. The run of commit 6f1a415 on a clean clone took 5149 s (86 minutes) on 8 cores and ended SIGNOFF FAIL, because the settling run stopped at slow and fast (mended since) and the pending list did not yet match the new rows: build 25 s, unit tests 36 s, sign-off 5088 s, of which the spec check took 4294 s and the faults 792 s (all three faults were caught). Its five longest runs were:

| Run | Wall time (s) |
|---|---|
| model bench, fast | 4149 |
| model bench, tt | 4139 |
| model bench, slow | 4129 |
| loop bench, fast (its settling run stopped, see above) | 2153 |
| loop bench, slow (the same) | 2068 |

That is over the 45 minutes allowed and the 30 aimed at (listed). The loop bench at a corner measures every block for the model as the model bench does (about 30 CPU-minutes at fast, a third of its cost), the ring bench runs at nine conditions (about 10 to 17 CPU-minutes each), pfd_cp runs 23 times, and the circuit fault on C1 runs the model bench at every corner after all of them. The whole transistor loop was last run at tt, slow and fast in the CI run of e0196f9 (settling 420, 640 and 430 ns, hold 3.6, 10.9 and 3.7 ps, static offset -18.6, -26.7 and +1.4 ps, step against the model 6.4, 6.9 and 4.9%, spur -54.8, -52.4 and -61.5 dBc, power 5.61, 4.67 and 6.74 mW). No circuit has changed since, apart from fbdiv's output stage moving into its own subcircuit, so it was not rerun.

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
