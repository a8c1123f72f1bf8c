BOWRA feedback divider, restart phases, count, speed, delay and power

.param per=1n tedge=100p trel=3n

* supplies, with the divider's own current read through vdiv_supply
vvdd vdd 0 {vdd}
vdiv_supply vdd vdd_div 0

* ring clock through 100 ohm and a copy of the ring's output buffer
* Edges are 100 ps, and a fifth of the period above 2 GHz.
vclk clk_source 0 pulse(0 {vdd} {per/4} {tedge} {tedge} {per/2-tedge} {per})
rclk clk_source clk_in 100
xbuf1p clk_mid clk_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xbuf1n clk_mid clk_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xbuf2p div_clk clk_mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xbuf2n div_clk clk_mid 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
cw_ring_out div_clk 0 17f

* div_rst from the controller through 1 kohm, crossing vdd/2 at trel
vrst rst_source 0 pwl(0 {vdd} {trel-tedge/2} {vdd} {trel+tedge/2} 0)
rrst rst_source div_rst 1k

* ratio code
vn3 n3_source 0 0
rn3 n3_source n3 1k
vn2 n2_source 0 0
rn2 n2_source n2 1k
vn1 n1_source 0 0
rn1 n1_source n1 1k
vn0 n0_source 0 0
rn0 n0_source n0 1k

xdut vdd_div 0 div_clk n3 n2 n1 n0 div_rst div_fb fbdiv

* loads as in bowra_top: the PFD, the output divider on clk, rst and fb, the
* controller's synchroniser on fb, and the routes
* The synchroniser is the kit's sg13g2_dfrbp_1, whose CLK pin drives one
* inverter. The deck's own includes are dropped, so that inverter is copied
* here with about 3 fF of the cell's inner clock net.
xpfd_pump vdd 0 0 div_fb 0 0 0 0 0 iref_pump iref_amp 0 pwin pfd_pump
xout vdd 0 div_clk div_rst 0 div_fb out_idle outdiv
xsync_p sync_clkneg div_fb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xsync_n sync_clkneg div_fb 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
cw_sync_clkneg sync_clkneg 0 3f
cw_fb div_fb 0 10f

* known-answer edges for the measurement code, apart from the divider
* Both sets have clk rising at (k + 1/4) per and rst falling at 1.55 per, a
* phase of 0.3. The known fb falls at 2.85 per and rises at 4.85, 7.85 and 11.85 per, which is
* 3 cycles, a delay of 0.6 per and spans of 3 and 4 per. The stuck fb never
* rises, so its first edge must read as missing.
vknown_clk known_clk 0 pulse(0 {vdd} {per/4-10p} 20p 20p {per/2-20p} {per})
vknown_rst known_rst 0 pwl(0 {vdd} {1.55*per-10p} {vdd} {1.55*per+10p} 0)
vknown_fb known_fb 0 pwl(0 {vdd} {2.85*per-10p} {vdd} {2.85*per+10p} 0 {4.85*per-10p} 0 {4.85*per+10p} {vdd}
+ {6*per} {vdd} {6*per+20p} 0 {7.85*per-10p} 0 {7.85*per+10p} {vdd}
+ {9*per} {vdd} {9*per+20p} 0 {11.85*per-10p} 0 {11.85*per+10p} {vdd})
vstuck_clk stuck_clk known_clk 0
vstuck_rst stuck_rst known_rst 0
rstuck_fb stuck_fb 0 1k
* a known supply load of vdd^2 / 12 kohm for the power code
vknown_supply vdd known_load 0
rknown_load known_load 0 12k

.control
option method=trap klu
save v(div_clk) v(div_rst) v(div_fb) i(vdiv_supply) i(vknown_supply)
save v(known_clk) v(known_rst) v(known_fb) v(stuck_clk) v(stuck_rst) v(stuck_fb)

* Loop state and results live in the constants plot, made before the first
* run, and are only written by index. A plain let after a tran makes a vector
* in that run's plot, which the next run hides, so each run reads its
* settings back from setting[].
let vsup = @vvdd[dc]
let vth = vsup / 2

* The first fb edge comes N cycles after rst falls. The preset stages make up
* for the two synchroniser edges and the output retime.
let latency = 0

* speed grid, with the count test at 1.65 GHz
let fgrid = vector(80) * 0.05e9 + 1.0e9
let test_index = 13

let fmax = vector(5) * 0
let errors = vector(2) * 0
let checks_failed = vector(2) * 0
let cycles = vector(16) * 0
let delay_ps = vector(2) + 1e6
let power_uw = vector(2) + 1e6
let offsets = vector(2) * 0
let ratio = vector(2) + 10
let low = vector(2) * 0
let high = vector(2) * 0
let mid = vector(2) * 0
let guess = vector(2) + 79
let run = vector(2) * 0
let setting = vector(6) * 0

* Run 0 finds the clock and rst delays to the pins, runs 1 to 16 release N = 6
* and 10 at eight phases of a 1 GHz clock, and the speed search follows from
* run 17, N = 6 first.
repeat 90
  let setting[0] = 1e-9
  let setting[1] = 100p
  let setting[2] = 3n
  let setting[3] = 0.5
  let setting[5] = 1

  if run[0] > 0
    if run[0] < 17
      let slot = run[0] - 1
      let ratio[0] = 6 + 4 * floor(slot / 8)
      let setting[3] = (slot - 8 * floor(slot / 8) + 0.5) / 8
    end
  end

  * Speed search per ratio over the grid from 1.0 GHz, with a failed count
  * taken one step above the top. The first probe is the test frequency,
  * then the lowest best of the ratios before, then bisection.
  if run[0] = 17
    let ratio[0] = 6
    let low[0] = -1
    let high[0] = 80
    let mid[0] = test_index
  end
  if run[0] > 17
    if high[0] - low[0] < 2
      let slot = ratio[0] - 6
      let best = low[0]
      if best > -1
        let fmax[slot] = fgrid[best]
        let guess[0] = best
      end
      let ratio[0] = ratio[0] + 1
      let low[0] = -1
      let high[0] = 80
      let mid[0] = test_index
    end
  end
  if ratio[0] > 10
    let setting[5] = 0
  end
  if run[0] > 16
    let index = mid[0]
    let setting[4] = index
    let setting[0] = 1 / fgrid[index]
    if setting[0] < 500p
      let setting[1] = setting[0] / 5
    end
  end

  * Releases are placed by phase against the clk edges at the pins.
  if run[0] > 0
    let period = setting[0]
    let edge = setting[1]
    let setting[2] = period / 4 + edge / 2 + offsets[0] + (2 + setting[3]) * period - offsets[1]
  end

  if setting[5] = 1
    * Sources are altered in place. alterparam with reset left the operating
    * point to source stepping, which took about 15 s a run and once failed.
    let period = setting[0]
    let edge = setting[1]
    let release = setting[2]
    let bit3 = floor(ratio[0] / 8)
    let bit2 = floor(ratio[0] / 4) - 2 * bit3
    let bit1 = floor(ratio[0] / 2) - 2 * floor(ratio[0] / 4)
    let bit0 = ratio[0] - 2 * floor(ratio[0] / 2)
    let level = bit3 * vsup
    alter vn3 dc = $&level
    let level = bit2 * vsup
    alter vn2 dc = $&level
    let level = bit1 * vsup
    alter vn1 dc = $&level
    let level = bit0 * vsup
    alter vn0 dc = $&level
    let delay = period / 4
    let width = period / 2 - edge
    alter @vclk[pulse] = [ 0 $&vsup $&delay $&edge $&edge $&width $&period ]
    let start = release - edge / 2
    let stop = release + edge / 2
    alter @vrst[pwl] = [ 0 $&vsup $&start $&vsup $&stop 0 ]
    let delay = period / 4 - 10p
    let width = period / 2 - 20p
    alter @vknown_clk[pulse] = [ 0 $&vsup $&delay 20p 20p $&width $&period ]
    let start = 1.55 * period - 10p
    let stop = 1.55 * period + 10p
    alter @vknown_rst[pwl] = [ 0 $&vsup $&start $&vsup $&stop 0 ]
    let k = vector(12)
    let k[0] = 2.85 * period - 10p
    let k[1] = 2.85 * period + 10p
    let k[2] = 4.85 * period - 10p
    let k[3] = 4.85 * period + 10p
    let k[4] = 6 * period
    let k[5] = 6 * period + 20p
    let k[6] = 7.85 * period - 10p
    let k[7] = 7.85 * period + 10p
    let k[8] = 9 * period
    let k[9] = 9 * period + 20p
    let k[10] = 11.85 * period - 10p
    let k[11] = 11.85 * period + 10p
    let k0 = k[0]
    let k1 = k[1]
    let k2 = k[2]
    let k3 = k[3]
    let k4 = k[4]
    let k5 = k[5]
    let k6 = k[6]
    let k7 = k[7]
    let k8 = k[8]
    let k9 = k[9]
    let k10 = k[10]
    let k11 = k[11]
    alter @vknown_fb[pwl] = [ 0 $&vsup $&k0 $&vsup $&k1 0 $&k2 0 $&k3 $&vsup $&k4 $&vsup $&k5 0 $&k6 0 $&k7 $&vsup $&k8 $&vsup $&k9 0 $&k10 0 $&k11 $&vsup ]

    * A phase run needs the first fb edge, the speed runs and the power run
    * one more. The known answers need 12 cycles.
    let spans = 1
    if run[0] < 17
      if run[0] ne 9
        let spans = 0
      end
    end
    let tstop = release + ((1 + spans) * ratio[0] + latency + 1) * period
    if tstop < 12.5 * period
      let tstop = 12.5 * period
    end
    let tstep = period / 40
    tran $&tstep $&tstop

    let period = setting[0]
    let release = setting[2]
    let target = setting[3]
    let index = setting[4]

    * Threshold crossings on whole vectors. A missing edge reads as 1 s,
    * which is later than any run.
    let n = length(time)
    let ta = time[0, n - 2]
    let tb = time[1, n - 1]
    foreach set div known stuck
      foreach signal clk rst fb
        let wave = v({$set}_{$signal}) - vth
        let wa = wave[0, n - 2]
        let wb = wave[1, n - 1]
        let at = ta + (tb - ta) * (-wa) / (wb - wa + (wb eq wa))
        let rising = (wa lt 0) * (wb ge 0)
        let falling = (wa ge 0) * (wb lt 0)
        let {$signal}_rise = at * rising + 1 - rising
        let {$signal}_fall = at * falling + 1 - falling
      end

      * cycles, delay and spans of the first fb edges after release
      let t_release = vecmin(rst_fall)
      let fb_first = vecmin(fb_rise + 2 * (fb_rise le t_release))
      let fb_second = vecmin(fb_rise + 2 * (fb_rise le fb_first))
      let fb_third = vecmin(fb_rise + 2 * (fb_rise le fb_second))
      let counted = (clk_rise gt t_release) * (clk_rise lt fb_first)
      let launch = vecmax(clk_rise * (clk_rise lt fb_first))
      let before = vecmax(clk_rise * (clk_rise lt t_release))
      let {$set}_count = floor(mean(counted) * length(counted) + 0.5)
      let {$set}_first_found = fb_first lt 1
      let {$set}_second_found = fb_second lt 1
      let {$set}_third_found = fb_third lt 1
      let {$set}_delay = fb_first - launch
      let {$set}_span1 = (fb_second - fb_first) / period
      let {$set}_span2 = (fb_third - fb_second) / period
      let {$set}_phase = (t_release - before) / period
      let {$set}_release = t_release
      let {$set}_first = fb_first
      let {$set}_second = fb_second
      let {$set}_clk_after = vecmin(clk_rise + 2 * (clk_rise lt 2n))
    end

    * known answers
    let known_good = known_third_found * (known_count eq 3) * (abs(known_delay / period - 0.6) lt 0.01)
    let known_good = known_good * (abs(known_span1 - 3) lt 0.01) * (abs(known_span2 - 4) lt 0.01)
    let known_good = known_good * (abs(known_phase - 0.3) lt 0.01)
    let known_good = known_good * (stuck_first_found eq 0) * (stuck_count gt 3)
    let checks_failed[0] = checks_failed[0] + 1 - known_good

    * Clock and rst delays to the pins: the first clk edge after 2 ns from its
    * source's midpoint, and rst from its own.
    if run[0] = 0
      let offsets[0] = div_clk_after - (2n + period / 4 + 50p)
      let offsets[1] = div_release - release
    end

    * restart phases, with the power and delay of N = 10 from its first phase
    * A release more than 1/32 cycle off its phase is a bench failure.
    if run[0] > 0
      if run[0] < 17
        let slot = run[0] - 1
        let cycles[slot] = div_count + 1000 * (1 - div_first_found)
        let checks_failed[0] = checks_failed[0] + (abs(div_phase - target) gt 1 / 32)
        if slot = 8
          let inside = (ta ge div_first) * (tb le div_second)
          let window = mean((tb - ta) * inside) * (n - 1)
          foreach supply div known
            let current = i(v{$supply}_supply)
            let ia = current[0, n - 2]
            let ib = current[1, n - 1]
            let charge = mean((ia + ib) / 2 * (tb - ta) * inside) * (n - 1)
            let {$supply}_power = vsup * charge / window * 1e6
          end
          let expected_power = vsup * vsup / 12e3 * 1e6
          let checks_failed[0] = checks_failed[0] + (abs(known_power / expected_power - 1) gt 0.01)
          if div_second_found = 1
            let delay_ps[0] = div_delay * 1e12
            let power_uw[0] = div_power
          end
        end
      end
    end

    * speed search step
    if run[0] > 16
      let good = div_second_found * (div_count eq ratio[0] + latency)
      let good = good * (abs(div_span1 - ratio[0]) lt 0.05)
      let good = good * (div_delay gt 0) * (div_delay lt period)
      let checks_failed[0] = checks_failed[0] + (abs(div_phase - 0.5) gt 0.2)
      if index = test_index
        let errors[0] = errors[0] + 1 - good
      end
      if good = 1
        let low[0] = index
        * Only the lowest best is printed, so a ratio that counts at the lowest
        * best so far ends its search there.
        if index = guess[0]
          let high[0] = index + 1
        end
      else
        let high[0] = index
      end
      let mid[0] = floor((low[0] + high[0]) / 2)
      if guess[0] + 1 < high[0]
        if guess[0] + 1 > low[0]
          let mid[0] = guess[0] + 1
        end
      end
      if guess[0] < high[0]
        if guess[0] > low[0]
          let mid[0] = guess[0]
        end
      end
    end
    let run[0] = run[0] + 1
  end
end

* figures
let n6 = cycles[0, 7]
let n10 = cycles[8, 15]
let spread6 = vecmax(n6) - vecmin(n6)
let spread10 = vecmax(n10) - vecmin(n10)
let first_edge_spread_cycles = spread6
if spread10 > spread6
  let first_edge_spread_cycles = spread10
end
let first_edge_cycles = vecmax(n10)
let first_edge_cycles_n6 = vecmax(n6)
let first_edge_ok = (first_edge_spread_cycles eq 0) * (vecmin(n10) - 10 eq vecmin(n6) - 6)
let count_errors = errors[0]
let f_max_ghz = vecmin(fmax) / 1e9
let div_delay_ps = delay_ps[0]
let power_uw = power_uw[0]
let measure_errors = checks_failed[0]

* A measurement that failed its own check voids every figure.
if measure_errors > 0
  let first_edge_ok = 0
  let count_errors = 5
  let f_max_ghz = 0
  let div_delay_ps = 1e6
  let power_uw = 1e6
end
print first_edge_ok first_edge_cycles first_edge_cycles_n6 first_edge_spread_cycles
print count_errors f_max_ghz div_delay_ps power_uw measure_errors
.endc
.end
