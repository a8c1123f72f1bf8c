BOWRA feedback divider, count check and speed sweep

.param per=606p nb3=0 nb2=1 nb1=1 nb0=0
vvdd vdd 0 {vdd}

* clock source and a ring-like output buffer
vclk clk_src 0 pulse(0 {vdd} {per/4} 40p 40p {per/2-40p} {per})
rclk clk_src clk_in 100
xbuf1p clk_mid clk_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xbuf1n clk_mid clk_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xbuf2p clk clk_mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
xbuf2n clk clk_mid 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
cw_clk clk 0 10f

* reset, released in the middle of a low half of clk
vrst rst_src 0 pwl(0 {vdd} {per} {vdd} {per+40p} 0)
rrst rst_src rst 100

* ratio code
vn3 n3_src 0 {nb3*vdd}
rn3 n3_src n3 1k
vn2 n2_src 0 {nb2*vdd}
rn2 n2_src n2 1k
vn1 n1_src 0 {nb1*vdd}
rn1 n1_src n1 1k
vn0 n0_src 0 {nb0*vdd}
rn0 n0_src n0 1k

xdut vdd 0 clk n3 n2 n1 n0 rst fb fbdiv

* fb loads as in the loop: the PFD input and the output divider's sync
xpfd vdd 0 0 fb 0 up upb dn dnb pwin pfd
xout vdd 0 clk rst 0 fb out_idle outdiv
cw_fb_route fb 0 5f

.control
option method=trap klu
save v(fb) v(xdut.fbq) v(xdut.clki)

* Loop state and results live in the constants plot, made before the first
* run, and are only written by index. A plain let after a tran would make a new
* vector in that run's plot, which the next run hides.
let vsup = @vvdd[dc]
let vth = vsup / 2
let fgrid = vector(16) * 0.1e9 + 1.65e9
let fmax = vector(5) * 0
let errors = vector(2) * 0
let first_ok = vector(2) + 1
let ratio = vector(2) + 6
let low = vector(2) * 0
let high = vector(2) * 0
let mid = vector(2) * 0
let guess = vector(2) + 15
let outcome = vector(2) * 0

repeat 5
  let bit3 = floor(ratio[0] / 8)
  let bit2 = floor(ratio[0] / 4) - 2 * bit3
  let bit1 = floor(ratio[0] / 2) - 2 * floor(ratio[0] / 4)
  let bit0 = ratio[0] - 2 * floor(ratio[0] / 2)
  alterparam nb3 = $&bit3
  alterparam nb2 = $&bit2
  alterparam nb1 = $&bit1
  alterparam nb0 = $&bit0

  * Search the grid upward from 1.65 GHz (index 0), taking the count as failed
  * one step above the top. The first probe after index 0 is the best of the
  * previous ratio (the top for N = 6), then its neighbour, then bisection.
  * The run at 1.65 GHz checks two fb edges, the others only the first.
  let low[0] = -1
  let high[0] = 16
  let mid[0] = 0
  repeat 8
    if high[0] - low[0] > 1
      let index = mid[0]
      let period = 1 / fgrid[index]
      alterparam per = $&period
      reset
      let edges = 1 + (index eq 0)
      let tstop = (1 + edges * ratio[0] + 2.2) * period
      let tstep = period / 40
      tran $&tstep $&tstop

      * Rising crossings are found on the whole vector at once. A missing edge
      * reads as 1 s, so a stuck counter fails the checks below.
      let trelease = period + 20p
      let n = length(time)
      let ta = time[0, n - 2]
      let tb = time[1, n - 1]
      let wave = v(xdut.clki) - vth
      let wa = wave[0, n - 2]
      let wb = wave[1, n - 1]
      let up = (wa lt 0) * (wb ge 0)
      let cross = (ta + (tb - ta) * (-wa) / (wb - wa + 1e3 * (1 - up))) * up + 1 - up
      let clk_first = vecmin(cross + (cross lt trelease))
      let wave = v(xdut.fbq) - vth
      let wa = wave[0, n - 2]
      let wb = wave[1, n - 1]
      let up = (wa lt 0) * (wb ge 0)
      let cross = (ta + (tb - ta) * (-wa) / (wb - wa + 1e3 * (1 - up))) * up + 1 - up
      let fbq_first = vecmin(cross + (cross lt trelease))
      let wave = v(fb) - vth
      let wa = wave[0, n - 2]
      let wb = wave[1, n - 1]
      let up = (wa lt 0) * (wb ge 0)
      let cross = (ta + (tb - ta) * (-wa) / (wb - wa + 1e3 * (1 - up))) * up + 1 - up
      let fb_first = vecmin(cross + (cross lt trelease))
      let fb_second = vecmin(cross + (cross le fb_first))

      * The first edge is counted at the retiming flip-flop, whose delay from
      * the internal clock stays under a period on the whole grid, and the
      * period is taken on fb itself.
      let cycles = floor((fbq_first - clk_first) / period)
      let delay = fb_first - fbq_first
      let first_good = (cycles eq ratio[0]) * (delay gt 0) * (delay lt period)
      let span = (fb_second - fb_first) / period
      let outcome[0] = first_good * ((edges eq 1) + (abs(span - ratio[0]) lt 0.05) gt 0)

      if index = 0
        let errors[0] = errors[0] + 1 - outcome[0]
        if ratio[0] = 6
          let first_ok[0] = first_ok[0] * first_good
        end
        if ratio[0] = 10
          let first_ok[0] = first_ok[0] * first_good
        end
      end
      if outcome[0] = 1
        let low[0] = index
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
  end
  let slot = ratio[0] - 6
  let best = low[0]
  if best > -1
    let fmax[slot] = fgrid[best]
    let guess[0] = best
  end
  let ratio[0] = ratio[0] + 1
end

let f_max_ghz = vecmin(fmax) / 1e9
let count_errors = errors[0]
let first_edge_ok = first_ok[0]
print count_errors f_max_ghz first_edge_ok
.endc
.end
