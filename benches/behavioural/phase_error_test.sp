* Known answer for phase_error.inc

* fb lags ref edge k by 1 ns (1 - k/5) exp(-k/5) + 3 ps, with a 2 ps alternating ripple from
* cycle 200 on. The expected figures at the end follow from that sequence.
.param vdd=1.2 fref=100e6 tfirst=2n ramp=0.003 fb_level=1

.func square(x, w) {max(0, min(1, 0.5+min((x+0.25-floor(x+0.25)-0.25)/w, (0.75-(x+0.25-floor(x+0.25)))/w)))}
.func cycle(t) {max(0, floor(fref*(t-tfirst-50p)+0.75))}
.func lag(k) {1n*(1-k/5)*exp(-k/5)+3p+2p*cos(pi*k)*(k>=200)}

vvdd vdd 0 {vdd}
bref ref 0 v={vdd*square(fref*(time-tfirst-50p), ramp)}

* The lag steps a quarter period after each ref edge, where fb is high and flat.
bfb fb 0 v={fb_level*vdd*square(fref*(time-tfirst-50p-lag(cycle(time))), ramp)}
.save v(ref) v(fb) v(vdd)

.control
set num_threads=1
if $?missing
  alterparam fb_level=0
  reset
end
tran 5p 3u 0 5p
.endc

.include phase_error.inc

* expected figures
* Comparisons use lt, because ngspice reads < in a let as a redirect.
.control
let pass = (abs(settle_ns-320) lt 1) and (abs(hold_pp_ps-4) lt 0.05) and (abs(final_error_ps-3) lt 0.05)
let pass = pass and (abs(overshoot_pct-13.195) lt 0.05) and (abs(peak_ns-100.66) lt 0.5)
if pass
  echo known answer met
else
  echo known answer missed
  quit 1
end
.endc
.end
