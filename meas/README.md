# bowra-measure

bowra-measure reads a waveform that ngspice wrote with `wrdata` and prints figures as `name = number` lines, which is the form a signoff bench reports. The arithmetic lives in a small library (bowra_meas, `measure.h` and `waveform.h`) so that other C++ code and the unit tests call the same functions as the command.

## Input

We accept one layout only, a header line of vector names followed by one column for time and one for each vector. The deck must set both variables before writing:

```
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(ref) v(fb) v(clk_out) i(vvdd)
```

Without them ngspice repeats time for every vector or leaves out the names, and the command stops with a message that says which variable is missing. Column names are matched without regard to case. All times on the command line are in seconds.

## Figures

Every subcommand takes `--from` and `--to` to bound the window, and the default is the whole record. Edges are threshold crossings found by linear interpolation between samples. A sample that sits exactly on the threshold counts as high, so rising and falling edges always alternate.

| Subcommand | Required options | Prints |
|---|---|---|
| period | `--signal --threshold` | period_mean_ns, period_min_ns, period_max_ns, frequency_ghz |
| duty | `--signal --threshold` | duty_mean_pct, duty_min_pct, duty_max_pct |
| phase | `--ref --fb --threshold --tolerance --hold` | settle_ns, hold_pp_ps, final_ps |
| spur | `--signal --threshold` | spur_dbc, and with `--jitter` also period_jitter_rms_ps and period_jitter_pp_ps |
| average | `--signal` | average |
| edges | `--signal --threshold` | first_rise_s, last_rise_s, rise_count |
| first-pulse | `--signal --threshold` | first_pulse_pct |
| last-pulse | `--signal --threshold` | last_pulse_pct |
| step-error | `--model --until` | step_error_pct |

Period and duty are taken from each pair of adjacent rising edges in the window. The duty of a period is the time from its rising edge to the falling edge inside it, over the period.

The phase error is formed at every reference rising edge in the window. It is the time of the nearest feedback rising edge (taken from the whole record) minus the reference edge, so it is positive when fb lags ref. A reference edge whose nearest feedback edge is more than half a reference period away is dropped, because its partner lies beyond the end of the run. The final value is the mean over the last `--hold` seconds of the sequence, and hold_pp_ps is the peak-to-peak there. settle_ns is the time of the first sample from which the error stays within `--tolerance` of the final value, counted from `--from`. If the error leaves that band anywhere in the hold span, the command fails instead of printing a settling time. A single outlier can sit almost the whole hold peak-to-peak away from the mean, so a tolerance below the hold limit (20 ps) can fail a run that meets the hold row. `--sequence FILE` also writes the whole sequence (time and error in seconds) for plots or for a comparison with the model.

The spur is measured on the last edges in the window that span a whole number of offset periods (`--offset`, 100 MHz by default). At N = 9 the 450 MHz clock has 4.5 edges in a reference period, so an even number of periods is used. We fit the ideal clock (start and period) by least squares together with a tone at the offset, because a plain line fit takes part of the tone into the period and reads 0.3 dB low over four offset periods. A single-bin DFT of the edge time deviation then gives its amplitude dt, and the sideband is

    spur_dbc = 20 log10(phi_peak / 2),  phi_peak = 2 pi f_clk dt

which holds for small phase modulation. The period jitter is the rms and peak-to-peak of the same edges' periods. In a noiseless transient it is deterministic jitter and must not be reported as random jitter.

The average is the time average of the piecewise-linear signal over the window, clipped to the record, multiplied by `--scale`. For example, the supply power in mW at 1.2 V is

    bowra-measure average --signal "i(vvdd)" --scale -1.2e3 --from 1.7e-6 --to 2e-6 waves.txt

because ngspice gives a source that delivers power a negative current.

## Failures

The command exits with 1 and a message on standard error for a missing file, a missing column, a garbled or truncated line, another wrdata layout, too few edges, an empty window, or a phase error that does not settle. It exits with 2 for a usage error. Nothing is printed on standard output in either case.

## Build and tests

```
cmake -S . -B build/cmake
cmake --build build/cmake -j 4
cd build/cmake && ctest --output-on-failure
```

The command is built as `build/cmake/meas/bowra-measure`. The unit tests use GoogleTest (Debian's libgtest-dev) on synthetic signals with known answers. ctest also runs the command on the small waveform files in `tests/cases/`, which checks both the figures it prints and the messages it gives on broken input.

first-pulse compares the first high pulse in the window with half the mean period of the four periods after it, so a clock that starts with a whole pulse reads 100%. The loop bench uses it on clk_out after out_en rises.

last-pulse is its mirror for a clock that stops: the last high pulse in the window against half the mean period of the four periods before it. The window must end after the clock has stopped, because a clock still running at its end has no whole last pulse and the command fails. The ten-cycle run uses it on clk_out after out_en falls.

step-error reads two phase error sequences in the layout that `phase --sequence` writes, the transistors' as FILE and the model's as MODEL, and pairs them by index, so both must start at the same reference edge. It prints 100 times the rms of their difference over the rms of the transistors' error, for the transistors' edges up to `--until`.
