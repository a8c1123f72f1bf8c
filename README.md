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

Every figure below is from the schematic. The PFD and pump are drawn, but on their extracted netlist the reset at slow is still over its limit, so no bench of `signoff/bowra.toml` simulates the layout yet (see below). Rows 2, 3 and 6 to 8, the loop rows and the PFD's gain come from the run of `.ci/run` on a clean clone of commit 9b634e8 with an empty HOME, with the PFD's gates sized for the drawn wiring (788b670); the ring, divider and duty rows come from the same run and read as at 744b366, whose ring, divider, bias and preset circuits are the same. Jitter figures are estimates from device noise. The whole transistor loop comes from `make loop` at each corner at 3f92a35, on the merged cell before its gates were resized. signoff/pending gives the reason for every miss.

| Row of the specification | Limit | tt | slow | fast | Bench, kind | Status |
|---|---|---|---|---|---|---|
| 1. Lowest frequency, band 15 at 0.35 V | at most 0.6 GHz | 0.393 | 0.354 | 0.382 | ring, schematic | met |
| 1. Highest frequency, band 0 at 0.80 V | at least 1.0 GHz | 1.551 | 1.330 | 1.682 | ring, schematic | met |
| 1. Least overlap of adjacent bands | at least 3% | 40.4 | 32.4 | 63.8 | ring, schematic | met |
| 2. Static phase error, untrimmed, codes 0, 3, 7 over 0.30 to 0.85 V | at most 50 ps (stretch 25) | 4.5 | 17.4 | 11.7 | pfd_cp, schematic | met, stretch met |
| 2. The same, worst of 20 mismatch samples at tt | at most 50 ps (stretch 25) | 22.8 | | | pfd_cp, schematic | met, stretch met |
| 3. Reference spur at 100 MHz on clk_out | at most -32 dBc (stretch -35) | -43.4 | -43.0 | -41.9 | loop (ten-cycle run), schematic | met, stretch met |
| 4. Duty into 200 fF | 48 to 52% | 50.02 to 50.13 | 49.91 to 50.00 | 50.25 to 50.39 | outdiv, schematic | met |
| 4. The same, 20 mismatch samples at tt | 48 to 52% | 49.56 to 50.46 | | | outdiv, schematic | met |
| 5. Integrated jitter, 10 kHz to 50 MHz | at most 8 ps at tt | 11.8 | 11.8 | 12.3 | model, estimate | missed |
| 6. Bandwidth after trim, every N, band and start phase | 3 to 6 MHz | 4.23 to 4.72 | 3.86 to 4.33 | 4.46 to 4.66 | model | met |
| 6. Phase margin | at least 50 degrees | 59.2 | 59.8 | 59.0 | model | met |
| 7. Lock time from reset release, worst N | at most 5 us | 4.03 | 4.28 | 3.89 | model | met |
| 8. Power at 1.0 GHz in lock, analog core and the controller's output buffers | at most 12 mW at tt | 5.64 | 4.72 | 6.76 | loop (ten-cycle run), schematic | met |
| Loop settles within 20 ps from the close | at most 2000 ns | 370 | 710 | 400 | loop (settling run), schematic | met |
| Loop holds lock, last 300 ns p-p | at most 20 ps | 1.7 | 13.9 | 0.6 | loop (settling run), schematic | met |
| Static offset in lock, ref to fb | within 50 ps | -2.8 | -23.2 | +5.9 | loop (settling run), schematic | met |
| Model against the transistors on the step from the close | at most 20% | 10.3 | 6.8 | 2.4 | loop (settling run) and model | met |
| fb counts N ring cycles, correction of the right sign | 0 errors, both signs | 0, both | 0, both | 0, both | loop (ten-cycle run), schematic | met |
| Offset over the residual it left, ten-cycle run | at least 5 | 48.4 | 10.4 | 7.0 | loop (ten-cycle run), schematic | met |
| PFD gain near lock | 0.95 to 1.05 | 0.995 | 1.002 | 0.996 | model (from the PFD's measured widths) | met |
| Divider headroom | at least 1.1 | 1.98 | 1.67 | 2.04 | model (from the fbdiv and ring measurements) | met |
| Controller bench around the model, failures | 0 | 0 of 45 cases | | | logic, model | met |
| Controller outputs unknown after reset | 0 | 0 | | | logic, Icarus | met |
| Routing and slack of the controller's flow | | | | | flow | not built |

The whole transistor loop, with every block on transistors and the controller's RTL from reset release (`make loop` at each corner at 3f92a35, reltol 3e-4, schematic). These runs have the merged PFD and pump cell, but not the larger PFD gates of 788b670, which were sized for the drawn wiring afterwards:

| Figure | tt | slow | fast |
|---|---|---|---|
| Band and code chosen on the model | 3, 4 | 1, 5 | 4, 2 |
| Settling within 20 ps from the close (ns) | 340 | 660 | 410 |
| Hold, last 300 ns p-p (ps) | 1.3 | 9.8 | 4.5 |
| Static offset in lock (ps) | -14.1 | -26.1 | +1.5 |
| Model against the transistors on the step (%) | 6.2 | 6.7 | 3.4 |
| Spur on clk_out (dBc) | -53.7 | -52.0 | -57.6 |
| Power (mW) | 5.60 | 4.65 | 6.72 |
| CPU of the run (s) | 3730 | 3202 | 4641 |

Against the runs of the separate PFD and pump cells (deck of 88d833a, circuits of 744b366) every figure moved by less than 2 ps, 10 ns or 0.1 percentage points, except the hold at fast (2.7 to 4.5 ps). The CPU is higher because the runs shared the machine.

The lock transients of those runs are in `doc/plots/lock_tt.png`, `lock_slow.png` and `lock_fast.png`. The controller raised lock 936 ns after reset release at every corner in both the settling run and the whole loop, with lock_lost never set. In the ten-cycle run clk_out's first pulse after out_en was 100.1 to 101.0% of a half period and its last pulse before out_en cleared 100.1 to 100.7%, and its duty stayed within 49.81 to 50.41% (run of .ci/run at 9b634e8). The settling run's model step met the 20% row at every corner once the settling run carried the ring's static lines and their bypass switches on the bypass pin; without them bypass fell sooner than on the chip, the preset's release left vz 1.1 mV higher at tt than the model bench's release deck, and the step read 30.3% at tt (design notes). The settling run's static offset (run of .ci/run at 9b634e8) lies 2.9 ps from the whole loop's (3f92a35, before the PFD's gates were resized) at slow and 11.3 ps from it at tt. With ngspice's default reltol the whole loop's offset at tt moved from -1.6 to -19 ps when out_en let clk_out switch; decks of bowra_top started in lock show that move to be numerical (about -8 ps at the default, under 1 ps at reltol 3e-4), so the whole loop's deck now sets reltol 3e-4 for 1.3 times the CPU (design notes). What is left at tt is the ring's static-line creep: vctrl still falls 1.59 mV/us over the last 300 ns, the loop follows it with about -11.8 ps of offset, and less that term the whole loop reads -2.6 ps, 1.3 ps from the settling run, whose behavioural ring has no creep (listed with the ring's creep).

The loop bench measures what its runs need of every block at the corner, lets the controller's RTL calibrate the model at N = 10 (Verilated) and then runs the specification's two shorter runs side by side. The settling run has a behavioural ring (d_osc on the ring bench's held curve of the chosen band, with its control lag) and a behavioural fbdiv counter. The ring's input devices stay on transistors on vctrl, with its static lines and their bypass switches on the bypass pin, and so do the bias, PFD, pump, filter, preset and fbdiv's clock buffer, retiming flip-flop and output stage, with the controller's RTL in ngspice through d_cosim from a vdd ramp and reset release. It gives settling, hold, the lock flag, lock_lost, the static offset and the step against the model. The ten-cycle run has every analog block on transistors, started in lock from a vctrl that the open-loop transistor ring finds at the target (fb within 0.1%). It keeps the reference on time for three edges and then places it 200 ps ahead of and 200 ps behind fb's next edge as predicted from the edges before. It gives fb's count, the sign of the pump's correction, the spur, the power, clk_out's duty and the first and last pulses as out_en is raised and cleared through its output cell. The whole transistor loop is the main job (`make loop`), outside CI.

The project's own rows hold the plan's rules and the findings of its reviews (`doc/design_review.rst`). Met at every corner: the bias, the preset taps and span, the load on vctrl, the pump's up and down match (0.15, 0.86 and 0.17% with the output held), the PFD's reset width (199.2 to 201.5, 239.1 to 242.8 and 156.3 to 160.7 ps at tt, slow and fast against 150 to 250, run of .ci/run at 9b634e8) and its dead zone (1, 1 and 0 ps against at most 1, so tt and slow sit at the limit since the gates were resized), fbdiv's counting, speed and its restart 10 ring cycles after rst at eight release phases, the ring's drift over temperature (+23.9, -50.2 and +50.7 mV against 100 mV, ring_drift bench), the loop's lock flag and lock_lost, and the ring bench against the model's table (0.10 to 0.22% at the mid tap and 0.72 to 1.71% over W). The ring rows are judged at each corner and at -40 and 125 C within it. Missed, and listed with their figures: the ring's 1/f2 phase noise (-83.8, -84.3 and -83.2 dBc/Hz at 1 MHz from 1 GHz against -93, model bench, estimate), its local Kvco at slow and -40 C (66.9% against 25%) and the 10% rule between the trim taps (10.06 to 68.2%).

The PFD's flip-flops now reset q through one device, with the delay from an rhigh and cap_cmim ramp, and pfd_cp drives the PFD as the loop does (fb from a copy of fbdiv's output stage behind its clock buffer and the ring's output buffer, with its loads). At the temperature crossings the reset is 307 ps at slow and -40 C and 131 ps at fast and 125 C, outside 150 to 250 ps, which no row judges yet (listed under the crossings). The loop's static offset is split term by term in doc/design_notes.rst ("Loop offset budget", offset bench, `make offset`, taken on the PFD before its reset redesign).

### The drawn PFD and pump

The PFD and pump are drawn together as one cell, pfd_pump, by `layout/pfd_pump.tcl` from the kit's Magic device generators (`make layout`). The PFD sits under the pump's steering switches in short rows, its dn half the mirror of its up half, with the pump's mirrors, op-amp and caps above. The cell is 259.6 by 303.1 um (77,711 um2 as signoff measures it) with 269 devices. It passes the kit's KLayout DRC and netgen's LVS, and on the extracted netlist (capacitance only) it meets its static phase error row in `signoff/pfd_pump.toml`. pfd_cp on the schematic and on the extracted cell:

| Figure | Limit | Schematic tt / slow / fast | Extracted tt / slow / fast |
|---|---|---|---|
| Static phase error (ps) | at most 50 | 4.5 / 17.4 / 11.7 | 19.9 / 17.6 / 23.9 |
| Reset width (ps) | 150 to 250 | 199.2-201.5 / 239.1-242.8 / 156.3-160.7 | 214.1-215.6 / 252.7-258.0 / 165.4-169.1 |
| Dead zone (ps) | at most 1 | 1 / 1 / 0 | 1 / 0 / 0 |
| Pump match, output held (%) | at most 2 | 0.15 / 0.86 / 0.17 | 0.69 / 0.75 / 0.61 |
| Gain near lock (model bench's PFD width deck) | 0.95 to 1.05 | slow 1.002 | 1.021 / 1.041 / 1.012 |

Every figure is from pfd_cp's whole deck at 788b670 (`signoff sim`, with `--samples 0` on the schematic), and the gain from the model bench's PFD width deck on the same netlists. On the extracted cell the reset at slow is over its 250 ps, so `signoff/bowra.toml` has no layout key for pfd_pump yet, and every bench of that configuration, the loop runs included, simulates the schematic. The wiring is still over the budget that the PFD's margins allow: 10.7 to 12.5 fF on up, upb, dn and dnb against 7, 23.2 fF on the reset net against 2 and 6.4 fF on the ramp against 1 (design notes, "The drawn PFD and pump"). Magic's own DRC reports 4 MIM.e boxes on the 2 um ramp cap, which the kit's KLayout deck does not. All of this is listed in `signoff/pending`.

![pfd_pump layout](doc/plots/layout_pfd_pump.png)

## CI

`.ci/run` prints the wall time of each stage and of the whole run, and each configuration's five longest runs. `make test` runs `signoff/bowra.toml` and `signoff/pfd_pump.toml` side by side. Every bench simulates all that it prints in its own run folder, and no bench reads another's runs, so the loop and ring benches measure their own blocks and a fault run simulates its whole bench again. The cuts that keep this within reach of the budget are listed in the design notes ("Benches without a shared cache"): the ring at seven conditions instead of nine, the loop bench measuring only what its runs need, the C1 fault judged on a phase-margin row at tt, faster pump decks, the drawn cell's configuration running pfd_cp's static-phase-error deck alone, KLU in the model, preset and drift decks, a shorter speed search in fbdiv's deck and a Newton first step in the ten-cycle run's vctrl search.

The run of commit 9b634e8 on a clean clone with an empty HOME, on 8 cores with nothing else running, was green in 3894 s (64.9 minutes). It built in 24 s and ran the unit tests in 26 s. `signoff/bowra.toml` ended SIGNOFF OPEN with 95 of 105 spec items and 3 of 3 faults, its spec check taking 2927 s and its faults 909 s, and `signoff/pfd_pump.toml` ended SIGNOFF PASS beside it (spec 804 s, faults 479 s). The five longest runs were the loop bench at fast and tt (2001 and 1876 s) and the model bench at tt, fast and slow (2000, 1997 and 1990 s), each sharing the cores with the rest. That is over the 45 minutes that the plan allows and over the 60-minute ceiling (listed as ci_wall_time). The faults take 15 minutes because the pump fault's pfd_cp runs two corners at a time at about 7 minutes each. The figures in the tables above were read from this run's bench folders.

## Using it

Two commands do all the set-up on a fresh machine with the chip tools of this workplace (ngspice, Verilator, Icarus Verilog, Magic, netgen, KLayout, signoff and the ihp-sg13g2 PDK under `PDK_ROOT`). Each installs the Debian packages it needs (cmake, g++, GoogleTest, matplotlib) and builds the measurement code, the loop model, the Verilated controller and the logic bench from source.

| Command | What it does |
|---|---|
| `make loop` | The main job: the whole transistor loop from reset release at one corner with the controller's RTL in ngspice (bench `loop_whole`, `signoff sim signoff/bowra.toml loop_whole --corner tt`, 33 to 48 minutes of one core) and its lock-transient plot in `doc/plots/lock_tt.png`. `CORNER=slow` or `fast` runs another corner, and `make loops` runs the three side by side. |
| `make test` | The test command: the build, the unit tests (measurement code, loop model, the benches' own measurement code), then `signoff run` whole on every configuration in `signoff/`, its five longest runs, and the list of what is not met yet. It prints the wall time of each stage. CI runs it through `.ci/run`. |

Other targets: `make layout` (the drawn PFD and pump from its Magic script into `build/layout/pfd_pump.gds`, which `make test` builds before sign-off), `make layout-plot` (its picture), `make model` (the model bench at one corner), `make offset` (the loop's static offset term by term at tt and slow), `make logic` (the controller's bench and reset test), `make jitter` (jitter by source from the model at tt and slow with the code forced to 0 and 7, recorded in `doc/jitter_budget.rst`), `make plots` (tuning curves), `make loop-behavioural` (the loop on behavioural blocks, bench only).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs the benches in `benches/` and `logic/` at the typical, slow and fast corners and in fixed-seed mismatch samples, and holds each figure to the specification's limits in `signoff/bowra.limits.toml` (a locked copy, included by `signoff/bowra.toml`, which adds the cells, benches, faults and the project's own rows). Only a run whose last line reads SIGNOFF PASS is signed off. Until then, `signoff/pending` lists every row that is missed and every part not built yet, each with its reason, and a run ends SIGNOFF OPEN. The drawn PFD and pump have a configuration of their own, `signoff/pfd_pump.toml` (kind analog, including the locked `signoff/pfd_pump.limits.toml`), which checks the layout with the kit's KLayout deck and netgen's LVS and runs pfd_cp on the netlist extracted from it. `make test` runs both configurations side by side.

## Layout

| Folder | Contents |
|---|---|
| `circuits/` | the leaf cells (bias, pfd_pump, lpf, preset, ring, fbdiv, outdiv) and `bowra_top.spice`, which places them |
| `layout/` | the Magic script that draws pfd_pump from the kit's device generators, its build script and its plot |
| `rtl/` | the controller, `bowra_ctrl.sv` |
| `model/` | the event-driven loop model around the Verilated controller and its command `bowra-model` |
| `logic/` | the controller's self-checking bench around the model and its Icarus reset test |
| `benches/` | ngspice decks for each block, the ring bench (`ring.py` with `ring_curve.py`), the model bench (`model.py` with `model/`), the loop bench (`loop.py` with `loop/`: the settling run, the ten-cycle run, the whole loop and the controller's d_cosim wrappers), the offset budget (`offset.py` with `offset/`), the ring noise estimate (`jitter/`) and the behavioural loop (`behavioural/`, never part of the IP) |
| `meas/` | the C++ measurement library and its command `bowra-measure` (period, duty, phase error, spur, first and last pulse, step error) |
| `tests/` | unit tests (GoogleTest, run by ctest), with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `doc/` | design review, design notes, jitter budget and plots |
| `scripts/` | set-up, stage timing, the longest runs of a sign-off, plot scripts, and the Python benches' unit tests |
