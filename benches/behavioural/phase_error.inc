* phase error of fb against ref, cycle by cycle, after a transient
.control

* edge pairs, fb taken within half a period of each ref edge
* The error is measured as one trig and targ delay, because meas returns absolute times to 1 ps only.
let threshold = v(vdd)[0]/2
let first = -1
let second = -1
meas tran first when v(ref)=$&threshold rise=1 > /dev/null
meas tran second when v(ref)=$&threshold rise=2 > /dev/null
if second <= first
  echo no reference edges, the transient has failed
  quit 1
end
let period = second-first
let cycles = floor((time[length(time)-1]-first)/period)-1
let edge = vector(cycles)
let error = vector(cycles)
let k = 0
while k < cycles
  let from = first+(k-0.5)*period
  let tref = -1
  meas tran tref when v(ref)=$&threshold rise=1 td=$&from > /dev/null
  let from_fb = tref-0.5*period
  let delay = -1
  meas tran delay trig v(ref) val=$&threshold rise=1 td=$&from targ v(fb) val=$&threshold rise=1 td=$&from_fb > /dev/null
  if tref < 0 or delay < -0.5*period
    echo no edge pair at cycle $&k
    quit 1
  end
  let edge[k] = tref
  let error[k] = delay
  let k = k+1
end

* hold over the last 500 ns
let window = floor(500n/period)
let tail = error[cycles-window, cycles-1]
let final = mean(tail)
let hold_pp_ps = (vecmax(tail)-vecmin(tail))*1e12
let final_error_ps = final*1e12

* settling to within 10 ps of the final error
let k = cycles-1
while k > 0
  if abs(error[k]-final) > 10p
    break
  end
  let k = k-1
end
if k = cycles-1
  echo the phase error is still moving at the end of the run
  quit 1
end
let settle_ns = (edge[k+1]-edge[0])*1e9

* overshoot, with the error's minimum placed between samples by a parabola
* It is taken against the first measured error, which the first up pulse has already cut by 2%.
let lowest = 1
let k = 1
while k < cycles-1
  if error[k] < error[lowest]
    let lowest = k
  end
  let k = k+1
end
let left = error[lowest-1]
let middle = error[lowest]
let right = error[lowest+1]
let shift = 0.5*(left-right)/(left-2*middle+right)
let overshoot_pct = -100*(middle-0.25*(left-right)*shift)/error[0]
let peak_ns = (edge[lowest]-edge[0]+shift*period)*1e9

echo settle_ns = $&settle_ns
echo hold_pp_ps = $&hold_pp_ps
echo final_error_ps = $&final_error_ps
echo overshoot_pct = $&overshoot_pct
echo peak_ns = $&peak_ns

* cycle by cycle error on request (ngspice -D errors=FILE)
if $?errors
  echo cycle ref_edge_s error_s > $errors
  let k = 0
  while k < cycles
    let at = edge[k]
    let value = error[k]
    echo $&k $&at $&value >> $errors
    let k = k+1
  end
end
.endc
