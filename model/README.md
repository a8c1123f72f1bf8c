# BOWRA loop model

The model is an event-driven simulator of the BOWRA loop built around the controller's own RTL, which Verilator compiles into the library. Its events are the reference edges (rising and falling), the fb edges at fbdiv's output, fb as the PFD sees it, and the fall of each PFD output. Between events the filter is advanced in closed form with the pump current held, and the ring's phase is integrated from its table at the lagged control voltage. The controller is clocked on every reference and fb edge, and its outputs drive the plant at once.

## Plant

| Block | How it is modelled |
|---|---|
| Filter | C2 on vctrl, R to vz, C1 from vz. For a constant current the total charge grows linearly and vctrl - vz relaxes with R C1 C2 / (C1 + C2), so each interval is exact. vctrl is clamped to the rails. |
| Preset | While sel is not 0, vctrl sits at the tap (preset.low_v, mid_v or high_v). With bypass high, vz follows. Otherwise C1 charges through R. With sel at 0 and bypass high, R is shorted. When sel and bypass both fall at the close, vctrl and vz move together by preset.release_step_v, the charge that the preset's switches leave on the filter as they open. The model bench drives sel, bypass and pump_en through kit buffers as the controller does, because a slower edge leaves a different share on vz, and reads vctrl once R has shared the charge. |
| Ring | Frequency from ring.bandB.f_hz at the band and the lagged control, which follows vctrl with the first-order time constant ring.lag_s. A band switch or a scale hook acts at once. |
| fbdiv | Counts ring cycles. Its first fb edge is the Nth ring edge after div_rst falls, because the cell presets its counter to make up for the flip-flops that retime rst and fb. fb is held low while div_rst is high, and an fb edge still inside the divider delay when div_rst rises is dropped, as the cell's reset clears its output at once, and fb is high for N/2 cycles. n is loaded at every terminal count. fb leaves div.delay_s after the ring edge. |
| PFD and pump | Tristate. Each output clears after its own width for the skew of fb behind ref (pfd.up_width_s and pfd.dn_width_s on the grid pfd.skew_s, below). Currents come from the tables at the present vctrl and code, plus the trim's extra up current (below), and pump.leak_a always flows. pfd_en low clears the PFD, and pump_en low leaves only the leak. |
| pwin | High when the last PFD cycle's error lay within half of pfd.pwin_window_s, and low once pfd_en falls. |
| outdiv | Loads out_en at an fb terminal count and then rises on every second ring edge from there. |

The PFD's two widths differ by the skew only if each output's pulse lasts until its own flip-flop has settled. In the first PFD the lagging output was reset before its q and output buffer had settled, so the widths differed by about 1.44 times the skew near lock and by the skew plus 26 to 49 ps beyond 250 ps. The PFD now buffers q before its output stage, and the excess is within 7% of the skew from 20 to 500 ps either way (schematic). The model bench measures both widths at eleven skews from -500 to 500 ps with the PFD driving the pump and the filter, and the model clears each output at the later input edge plus its width less that output's lead. Beyond the grid the lagging width holds and the leading one grows with the skew. Without the widths the model's step after the close differed from the transistors' of the first PFD by 28% rms at slow and 33% at fast (loop bench).

The linear loop takes the PFD's gain near lock as the slope of up - dn across the two grid skews nearest zero (pfd_gain, 1.05 at every corner with the present PFD), and multiplies the pump current by it.

The pump's op-amp holds its dump node at out by trimming the up source, and it does so slowly (a zero near 2 MHz). While up is on, the dump node loses the up current, and while dn is on it gains the dn current, so a long pulse pulls it away from out and the trim then changes the up current of the next pulses. At tt a 2.6 ns up pulse takes the dump node 35 mV low, and the next two up pulses carry 43% and 57% more charge than the table's current gives (the pump alone driven with the transistor loop's own pulses after its close, schematic). The model carries this as a small loop per code:

```
C d' = extra (1 - up) - I_up up + I_dn dn - C vctrl'
lag extra' = -(P d + I integral of d) - extra
```

where d is the dump node against out, C is pump.codeK.dump_f, P is pump.codeK.trim_a_per_v, I is pump.codeK.trim_a_per_v_s and lag is pump.codeK.trim_lag_s. The model bench fits them to one 2 ns up pulse with out held (within 3% rms of the dump node's answer). The trim starts from rest whenever the pump is enabled, and it is updated every ring step of at most 50 ps.

We checked the event model against the classic impulse model of a charge-pump loop (charge Icp e on C2 at each edge, the filter and lag solved between). After a 200 ps step at typical, without the trim, the release step and the PFD widths, the two phase error sequences agree within 0.5% rms.

## Linear loop and noise

Bandwidth and phase margin come from the open-loop gain at the lock point that the model settled to:

G(s) = g Icp Kvco Z(s) exp(-s (div.delay_s + Tref/2)) / (N s (1 + s ring.lag_s))

with Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))), Kvco the slope of the band's table over 10 mV, Icp the mean of up and dn, and g the PFD's gain near lock. The bandwidth is the open-loop unity-gain frequency.

Jitter is an estimate from device noise, integrated from 10 kHz to 50 MHz as sigma = sqrt(integral of S_phi) / (2 pi f) at the ring:

| Source | Input | Transfer to the ring's phase |
|---|---|---|
| Ring | L(f) = L_white (1 MHz / f)^2 (1 + f_corner / f), scaled by (f / noise.ring_f0_hz)^2 | 1 / (1 + G) |
| Filter R | noise.r_v2hz | 2 pi Kvco / s times C1 / (C1 + C2 + s R C1 C2), lag included, over 1 + G |
| Pump | noise.pump_white_a2hz times the overlap duty (reset width times fref), its flicker part times the duty squared | 2 pi N / (g Icp) times G / (1 + G) |
| Reference | -140 dBc/Hz floor at 100 MHz, required of the source | N G / (1 + G) |

The dividers and the reference buffer are not estimated (the plan's budget carries 1.0 ps for them).

## Commands

Every command reads the parameter file first and stops with a message naming the file, the line and the key when the file is missing, garbled, incomplete or holds an unknown key.

| Command | Prints |
|---|---|
| `bowra-model analyse PARAMS [--phases K] [--list FILE]` | Figures below. `--list` writes one line a run. |
| `bowra-model calibrate PARAMS --n N` | band, code, gain, cal_fail, trim_sat, closed |
| `bowra-model step PARAMS --n N --band B --code C --fb-period T --offset X --edges K [--trace FILE [--trace-step S]]` | `edge = index time_s error_s` for K PFD cycles from the close, then close_s, band, code, seed_offset_s. `--trace` writes vctrl, vz, the ring frequency and the pump current from the close every S (0.1 ns). |
| `bowra-model jitter PARAMS --force-code C [--n N]` | band, code, locked, bandwidth_mhz, phase_margin_deg and jitter by source |

`analyse` releases reset, writes N (6 to 10) and runs the controller's whole sequence at 16 ring start phases a ratio. Bands next to a chosen one whose mid-tap count over 32 cycles lies within 1.5 counts of 32 are also run, with the band forced and the trim run in it, because a search count one off could choose them. Each run goes on until lock has held for 1.5 us.

| Figure | Meaning |
|---|---|
| bandwidth_min_mhz, bandwidth_max_mhz | Crossover over every run |
| phase_margin_min_deg | Least margin over every run |
| lock_time_us | Worst over N from reset release, to the later of the last lock rise and the edge from which the phase error stays within 10 ps of its final value. A run that never locks counts as the 12 us timeout, so the row fails while the other figures are still printed. |
| jitter_ps | Estimate at the start-phase-0 choice, worst over N (jitter_n10_ps at N = 10, jitter_worst_n) |
| jitter_ring_ps, jitter_r_ps, jitter_pump_ps, jitter_ref_ps | Its sources |
| divider_headroom | div.f_max_hz over band 0 at vctrl = vdd |
| ring_pn_1mhz_dbc, ring_flicker_corner_mhz | Passed through from the parameters |
| lock_failures, cal_fail_runs, trim_sat_runs, runs, neighbour_runs | Run counts |
| sim_span_us, cpu_s | Simulated time and CPU time of all runs |

In the `step` command the ring is seeded at the close so that its open-loop fb period at the preset vctrl is T, and band and code are forced through the registers. The release step and the first pump pulse move the ring before fb's first edge, so the seed's own offset is searched by secant until the first PFD cycle carries X within 0.01 ps (seed_offset_s prints the seed used, 2.56 ns for X = 2.65 ns at tt).

## Parameter file

Text with one `name = value` a line, `#` comments, SI units and space-separated lists. The keys are those of the loop model parameter file in the project's shared interfaces (corner, vdd_v, temp_c, fref_hz, ring.*, pump.*, pfd.*, div.*, lpf.*, preset.*, noise.*). Lists share their grid's length, grids ascend, and currents and frequencies are positive. The pump trim keys (pump.codeK.dump_f, trim_a_per_v, trim_a_per_v_s and trim_lag_s for every code), preset.release_step_v and the PFD widths (pfd.skew_s, with skews of both signs, and pfd.up_width_s and pfd.dn_width_s, each width reaching past the later input edge) form one group. Every `bowra-model` command needs the group, while the library reads a file without it (the logic bench's hand-written corner files) as a loop with no trim and no release step, but never a file with part of it. tests/cases/model/params_tt.txt is written by hand from the first cut's figures and serves the tests and the logic bench until the model bench writes measured files.

## Library

loop.h is the interface for other benches (the logic bench links `bowra_model`). A `Loop` starts at time 0 with rst_n low. Bus writes and reads take effect at the next ref_clk rising edge. Test hooks add a static offset or seeded gaussian jitter to fb at the PFD and pwin, scale the ring (a ring step) or one band's table, set the ring's start phase and seed the close. Another adds or swallows fb pulses at the controller's pin alone, so its counts can be made one or two off while the plant stays locked. Added pulses are 0.5 ns wide and 1 ns apart and are only placed where fb is low, because fb is high for N/2 ring cycles and a wider train would merge with it.

## Building

model/CMakeLists.txt verilates rtl/bowra_ctrl.sv through Verilator's CMake package (found under /usr/local/share/verilator) and builds `bowra_model` and `bowra-model` with -O2. The RTL path can be changed with `-DBOWRA_CTRL_RTL=...`.
