BOWRA ring oscillator, tuning in every band

vvdd vdd 0 {vdd}
vring vdd vdd_ring 0

* bias cell and its other users
xbias vdd 0 pd iref_pump iref_amp iref_ring bias
xload_pump iref_pump iref_pump vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload_amp iref_amp iref_amp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* control voltage, rebuilt for every sweep
vctl ctl 0 pwl(0 0 1n 0)
rctl ctl vctrl 100

* band code
vband3 band3_drive 0 0
rband3 band3_drive band3 1k
vband2 band2_drive 0 0
rband2 band2_drive band2 1k
vband1 band1_drive 0 0
rband1 band1_drive band1 1k
vband0 band0_drive 0 0
rband0 band0_drive band0 1k

* power-down and bypass, held low in the sweeps and stepped in the start-up run
vpd pd_drive 0 pwl(0 0 1n 0)
rpd pd_drive pd 1k
vbypass bypass_drive 0 pwl(0 0 1n 0)
rbypass bypass_drive bypass 1k

xdut vdd_ring 0 vctrl band3 band2 band1 band0 iref_ring pd bypass out ring

* clock inputs of fbdiv and outdiv
* Copies of the two dividers' clock buffers stand in for them, because the whole
* dividers would make the 8-band sweep five times slower. The ring_drift bench
* runs the ring into the real fbdiv and outdiv.
xfb1p fb1 out vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
xfb1n fb1 out 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xfb2p fb2 fb1 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.392p ad=1.392p ps=10.18u pd=10.18u
xfb2n fb2 fb1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
xod1p od1 out vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xod1n od1 out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xod2p od2 od1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xod2n od2 od1 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
cw_fb2 fb2 0 6f
cw_od2 od2 0 3f
cw_ring_out out 0 12f

.ic v(xdut.n1)=0 v(xdut.n2)={vdd}

.control
set num_threads=1
option method=trap
save v(out) v(ctl) i(vring)

* Vectors that must outlive a run are made here, in the constants plot, and only
* written by index later. A plain let after a tran would make a new vector in
* that run's plot, which the next run hides.
let vsup = @vvdd[dc]
let vth = vsup / 2
let npoints = floor(vsup / 0.01 + 0.5) + 1
let last = npoints - 1
let grid = vector(npoints) * 0.01
let grid[last] = vsup
let table = vector(16 * npoints) * 0
let guess = vector(npoints) * 0
let tgrid = vector(npoints) * 0
let f_up = vector(npoints) * 0
let v_up = vector(npoints) * 0
let f_down = vector(npoints) * 0
let v_down = vector(npoints) * 0
let f_band = vector(npoints) * 0
let f_previous = vector(npoints) * 0
let rate_up = vector(npoints) * 0
let rate_down = vector(npoints) * 0
let lag_band = vector(16) * 0
let lag_sum = vector(2) * 0
let hold = vector(2) * 0
let state = vector(4) * 0
let band = 0
let direction = 0
let level = 0
let k = 0
let kk = 0
let t_now = 0
let t_stop = 0
let t_max = 0
let sweep_ok = 1
let band_ratio = 1.15
let power_band = 0
let power_point = 57
echo band vctrl_v f_ghz > ring_tuning.txt

* Each band is swept as a ramp up and a ramp down, each moving 25 mV a ring period
* (100 mV below 0.27 V, well under W). The V-to-I and
* the starve mirrors lag vctrl by about 1 ns, which shifts the two ramps in opposite
* directions, so their mean is the static curve.
let step_per_period = 0.025
let up_start = 32
let spread = 1.6

* start-up guess of the period in band 0, from runs held at 0 V and at vdd
* The run at 0 V is 40 ns long because at fast and 125 C the ring runs near 0.17 GHz there,
* and a 14 ns run held too few edges, so the guess fell back to 0.5 GHz.
alter vband3 dc=0
alter vband2 dc=0
alter vband1 dc=0
alter vband0 dc=0
while level < 2
  let vhold = level * vsup
  let t_hold = 40n - 26n * level
  alter @vctl[pwl] = [ 0 $&vhold 1 $&vhold ]
  tran 20p $&t_hold
  let n = length(time)
  let nm = n - 2
  let t0 = time[0,nm]
  let t1 = time[1,n-1]
  let v0 = v(out)[0,nm]
  let v1 = v(out)[1,n-1]
  let edge = (v0 lt vth) and (v1 ge vth)
  let crossing = t0 + (vth - v0) * (t1 - t0) / (v1 - v0 + (v1 eq v0))
  let inside = edge * (crossing gt 6n)
  let count = floor(mean(inside) * length(inside) + 0.5)
  let first = vecmin(crossing * inside + 1 * (1 - inside))
  let final = vecmax(crossing * inside)
  if count < 2
    let state[0] = 1
    let count = 2
    let final = first + 2n
  end
  let hold[level] = (count - 1) / (final - first)
  setplot const
  destroy all
  let level = level + 1
end
if state[0] > 0
  let sweep_ok = 0
end

* band 0 guess: flat to 0.2 V, then linear, with 15% margin
let rising = (grid - 0.2) * (grid gt 0.2) / (vsup - 0.2)
let guess = 1.15 / (hold[0] + (hold[1] - hold[0]) * rising)

while band < 16
  let bit3 = floor(band / 8)
  let bit2 = floor(band / 4) - 2 * bit3
  let bit1 = floor(band / 2) - 2 * floor(band / 4)
  let bit0 = band - 2 * floor(band / 2)
  let level3 = bit3 * vsup
  let level2 = bit2 * vsup
  let level1 = bit1 * vsup
  let level0 = bit0 * vsup
  alter vband3 dc=$&level3
  alter vband2 dc=$&level2
  alter vband1 dc=$&level1
  alter vband0 dc=$&level0

  let direction = 0
  while direction < 2

    * ramp timing
    * Five periods are held at the start, where the ring starts from its initial
    * condition, and three at the end. Each grid step then takes 0.4 period (0.1 below
    * 0.27 V, so that no window of a point read for W reaches the faster part). The up
    * ramp starts at 0.32 V because from below the V-to-I turn-on (0.24 V at tt, 0.29 V
    * at tt and -40 C) its gate node takes tens of ns to slew back, which put a false
    * bump near 0.4 V into every band at -40 C when the ramp started at 0.27 V. The grid
    * below 0.32 V comes from the down ramp alone, and the local Kvco over W reads no
    * point below it.
    let start = up_start * (1 - direction)
    let hold_start = 5 * guess[start]
    let hold_end = 3 * guess[last]
    let v_first = grid[start]
    let v_last = grid[last]
    if direction eq 1
      let hold_start = 5 * guess[last]
      let hold_end = 3 * guess[0]
      let v_first = grid[last]
      let v_last = grid[0]
    end
    let t_now = hold_start
    set points = ( 0 $&v_first )
    let k = 0
    while k < npoints
      let kk = k
      if direction eq 1
        let kk = last - k
      end
      let vk = grid[kk]
      let tgrid[kk] = t_now
      if kk ge start
        set points = ( $points $&t_now $&vk )
        let t_step = guess[kk] * 0.01 / step_per_period
        if kk < up_start - 5
          let t_step = t_step / 4
        end
        if direction eq 0
          let rate_up[kk] = 0.01 / t_step
        else
          let rate_down[kk] = 0.01 / t_step
        end
        let t_now = t_now + t_step
      end
      let k = k + 1
    end
    let t_stop = t_now - t_step + hold_end
    set points = ( $points $&t_stop $&v_last )
    alter @vctl[pwl] = [ $points ]

    * at least 40 time steps in the shortest period of the band, about 60 in the window
    let t_max = vecmin(guess) / 40
    tran $&t_max $&t_stop 0 $&t_max

    * rising crossings of the output
    let n = length(time)
    let nm = n - 2
    let t0 = time[0,nm]
    let t1 = time[1,n-1]
    let v0 = v(out)[0,nm]
    let v1 = v(out)[1,n-1]
    let c0 = v(ctl)[0,nm]
    let c1 = v(ctl)[1,n-1]
    let edge = (v0 lt vth) and (v1 ge vth)
    let crossing = t0 + (vth - v0) * (t1 - t0) / (v1 - v0 + (v1 eq v0))
    let dt = t1 - t0
    let c_mid = (c0 + c1) / 2

    * Each grid point gets the whole periods inside a window of 3.2 guessed periods
    * around the time the ramp passes it, and the mean of vctrl over those periods.
    let j = start
    while j < npoints
      let half = spread * guess[j]
      let tj = tgrid[j]
      let inside = edge * (crossing gt tj - half) * (crossing lt tj + half)
      let count = floor(mean(inside) * length(inside) + 0.5)
      let f_point = 0
      let v_point = grid[j]
      if count < 2
        let state[0] = 1
      else
        let first = vecmin(crossing * inside + 1 * (1 - inside))
        let final = vecmax(crossing * inside)
        let span = (t0 ge first) * (t1 le final)
        let f_point = (count - 1) / (final - first)
        let v_point = mean(c_mid * dt * span) / mean(dt * span)
      end
      if direction eq 0
        let f_up[j] = f_point
        let v_up[j] = v_point
      else
        let f_down[j] = f_point
        let v_down[j] = v_point
      end
      let j = j + 1
    end
    setplot const
    destroy all

    * the down ramp is timed from the up ramp just measured
    if direction eq 0
      if vecmin(f_up[up_start,last]) > 0
        let f_floor = 0.05 * vecmax(f_up)
        let f_timing = f_up * (f_up gt f_floor) + (f_up le f_floor) / guess
        let guess = 1.1 / f_timing
      end
    end
    let direction = direction + 1
  end

  * move each sample to its grid point along the local slope, then average the ramps
  let k = 0
  while k < npoints
    let below = max(k - 1, 0)
    if k ge up_start
      let below = max(k - 1, up_start)
    end
    let above = min(k + 1, last)
    let rise = v_up[above] - v_up[below]
    let slope = (rise gt 1e-3) * (f_up[above] - f_up[below]) / (rise + (rise le 1e-3))
    let up_k = f_up[k] + slope * (grid[k] - v_up[k])
    let rise = v_down[above] - v_down[below]
    let slope = (rise gt 1e-3) * (f_down[above] - f_down[below]) / (rise + (rise le 1e-3))
    let down_k = f_down[k] + slope * (grid[k] - v_down[k])
    let f_band[k] = (up_k + down_k) / 2
    if k < up_start
      let f_band[k] = down_k
    end
    let lag_here = 0
    if k ge 35
      if k le 80
        let lag_here = (down_k - up_k) / (rate_up[k] + rate_down[k])
      end
    end
    let lag_sum[0] = lag_sum[0] + lag_here
    let fk = f_band[k] / 1e9
    let vk = grid[k]
    let table[band * npoints + k] = fk
    echo $&band $&vk $&fk >> ring_tuning.txt
    let k = k + 1
  end

  * lag over W: the ramps' frequency difference over twice the local Kvco times the rate
  let kvco_w = (f_band[81] - f_band[34]) / 0.47
  let lag_band[band] = lag_sum[0] / 46 / kvco_w
  let lag_sum[0] = 0

  * the next band is slower by about the ratio just seen at mid-window
  if band > 0
    let band_ratio = 1.05 * f_previous[57] / f_band[57]
  end
  let f_previous = f_band * 1

  * The next band's timing is taken from this band with its frequencies held above a twentieth
  * of the band's highest. A point near 0 V that read zero once gave the next band a ramp
  * many seconds long, and the run at fast and 125 C never ended.
  let f_floor = 0.05 * vecmax(f_band)
  let f_timing = f_band * (f_band gt f_floor) + f_floor * (f_band le f_floor)
  let guess = band_ratio / f_timing
  let band = band + 1
end
if state[0] > 0
  let sweep_ok = 0
end

* Local Kvco is a central difference over 50 mV, the mean of the 40 mV and 60 mV
* differences around each 10 mV grid point.
let w_low = 35
let w_high = 80

* taps are ratiometric to vdd, so they fall between grid points
let scale = vsup / 1.2
let x_mid = 57.5 * scale
let x_trim_low = 40 * scale
let x_trim_high = 75 * scale
let i_mid = floor(x_mid)
let i_trim_low = floor(x_trim_low)
let i_trim_high = floor(x_trim_high)
let a_mid = x_mid - i_mid
let a_trim_low = x_trim_low - i_trim_low
let a_trim_high = x_trim_high - i_trim_high
let f_mid_band = vector(16) * 0
let f_low_ghz = table[15 * npoints + w_low]
let f_high_ghz = table[w_high]
let f_band0_top_ghz = table[last]
let overlap_min_pct = 1e3
let neighbour_margin_min_pct = 1e3
let kvco_dev_max_pct = 0
let kvco_trim_dev_max_pct = 0
let kvco_over_f_min = 1e3
let kvco_over_f_max = 0
let best = 1e3
let band = 0
while band < 16
  let base = band * npoints
  let curve = table[base, base + last]
  let f_mid = curve[i_mid] * (1 - a_mid) + curve[i_mid + 1] * a_mid
  let f_mid_band[band] = f_mid
  let kvco_mean = (curve[w_high] - curve[w_low]) / 0.45
  let f_trim_low = curve[i_trim_low] * (1 - a_trim_low) + curve[i_trim_low + 1] * a_trim_low
  let f_trim_high = curve[i_trim_high] * (1 - a_trim_high) + curve[i_trim_high + 1] * a_trim_high
  let kvco_trim = (f_trim_high - f_trim_low) / (0.35 * scale)
  let kvco = (curve[w_low+2,w_high+2] + curve[w_low+3,w_high+3] - curve[w_low-2,w_high-2] - curve[w_low-3,w_high-3]) / 0.1
  let dev = 100 * vecmax(abs(kvco / kvco_mean - 1))
  let trim_dev = 100 * vecmax(abs(kvco / kvco_trim - 1))
  let kvco_dev_max_pct = max(kvco_dev_max_pct, dev)
  let kvco_trim_dev_max_pct = max(kvco_trim_dev_max_pct, trim_dev)
  let kvco_over_f_min = min(kvco_over_f_min, kvco_mean / f_mid)
  let kvco_over_f_max = max(kvco_over_f_max, kvco_mean / f_mid)

  * The adjacent pair is this band (faster) and the next (slower). Its overlap is
  * how far the slower band at 0.80 V reaches past the faster band at 0.35 V. Its
  * margin asks each band to reach 3% past the other's mid-window frequency.
  if band < 15
    let next_curve = table[base + npoints, base + npoints + last]
    let next_mid = next_curve[i_mid] * (1 - a_mid) + next_curve[i_mid + 1] * a_mid
    let overlap = 100 * (next_curve[w_high] - curve[w_low]) / curve[w_low]
    let reach_up = 100 * (next_curve[w_high] / f_mid - 1) - 3
    let reach_down = 100 * (1 - curve[w_low] / next_mid) - 3
    let overlap_min_pct = min(overlap_min_pct, overlap)
    let neighbour_margin_min_pct = min(neighbour_margin_min_pct, min(reach_up, reach_down))
  end

  * lock point nearest 1.0 GHz inside the window
  let k = w_low
  while k <= w_high
    if abs(curve[k] - 1) < best
      let best = abs(curve[k] - 1)
      let power_band = band
      let power_point = k
    end
    let k = k + 1
  end
  let band = band + 1
end

* power at that lock point, over whole periods
let bit3 = floor(power_band / 8)
let bit2 = floor(power_band / 4) - 2 * bit3
let bit1 = floor(power_band / 2) - 2 * floor(power_band / 4)
let bit0 = power_band - 2 * floor(power_band / 2)
let level3 = bit3 * vsup
let level2 = bit2 * vsup
let level1 = bit1 * vsup
let level0 = bit0 * vsup
alter vband3 dc=$&level3
alter vband2 dc=$&level2
alter vband1 dc=$&level1
alter vband0 dc=$&level0
let vhold = grid[power_point]
alter @vctl[pwl] = [ 0 $&vhold 1 $&vhold ]
tran 20p 16n
let n = length(time)
let nm = n - 2
let t0 = time[0,nm]
let t1 = time[1,n-1]
let v0 = v(out)[0,nm]
let v1 = v(out)[1,n-1]
let edge = (v0 lt vth) and (v1 ge vth)
let crossing = t0 + (vth - v0) * (t1 - t0) / (v1 - v0 + (v1 eq v0))
let inside = edge * (crossing gt 5n)
let first = vecmin(crossing * inside + 1 * (1 - inside))
let final = vecmax(crossing * inside)
let span = (t0 ge first) * (t1 le final)
let i_mid = (i(vring)[0,nm] + i(vring)[1,n-1]) / 2
let power = 1e3 * vsup * mean(i_mid * (t1 - t0) * span) * length(span) / (final - first)
if mean(inside) * length(inside) < 2.5
  let state[0] = 1
end
let state[1] = power
setplot const
let ring_power_mw = state[1]
if state[0] > 0
  let sweep_ok = 0
end

* start-up in band 0 at the mid tap: pd falls at 5 ns with bypass high, bypass falls at 370 ns
alter vband3 dc=0
alter vband2 dc=0
alter vband1 dc=0
alter vband0 dc=0
let vhold = 0.575 * scale
alter @vctl[pwl] = [ 0 $&vhold 1 $&vhold ]
alter @vpd[pwl] = [ 0 $&vsup 5n $&vsup 5.1n 0 ]
alter @vbypass[pwl] = [ 0 $&vsup 370n $&vsup 370.1n 0 ]
let t_max = 0.025e-9 / f_mid_band[0]
tran $&t_max 400n 0 $&t_max
let n = length(time)
let nm = n - 2
let t0 = time[0,nm]
let t1 = time[1,n-1]
let v0 = v(out)[0,nm]
let v1 = v(out)[1,n-1]
let edge = (v0 lt vth) and (v1 ge vth)
let crossing = t0 + (vth - v0) * (t1 - t0) / (v1 - v0 + (v1 eq v0))
let window = vector(6)
let window[0] = 205n
let window[1] = 225n
let window[2] = 335n
let window[3] = 365n
let window[4] = 372n
let window[5] = 400n
let j = 0
while j < 3
  let inside = edge * (crossing gt window[2 * j]) * (crossing lt window[2 * j + 1])
  let count = floor(mean(inside) * length(inside) + 0.5)
  let first = vecmin(crossing * inside + 1 * (1 - inside))
  let final = vecmax(crossing * inside)
  if count < 5
    let state[0] = 1
  else
    let state[j + 1] = (count - 1) / (final - first)
  end
  let j = j + 1
end
setplot const
let startup_error_pct = 100 * abs(state[1] / state[2] - 1)
let bypass_step_pct = 100 * (state[3] / state[2] - 1)
if state[0] > 0
  let sweep_ok = 0
end

let f_band0_mid_ghz = f_mid_band[0]
let f_band15_mid_ghz = f_mid_band[15]
let lag_ns = vecmax(lag_band) * 1e9

if sweep_ok > 0.5
  print f_band0_mid_ghz f_band15_mid_ghz lag_ns startup_error_pct bypass_step_pct
  print f_low_ghz f_high_ghz overlap_min_pct kvco_dev_max_pct kvco_trim_dev_max_pct neighbour_margin_min_pct f_band0_top_ghz kvco_over_f_min kvco_over_f_max ring_power_mw
else
  echo ring sweep failed: a window held too few periods
end
.endc
.end
