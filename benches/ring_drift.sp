BOWRA ring oscillator, drift of band 3 at mid-window from -40 C to 125 C

vvdd vdd 0 {vdd}

* bias cell and its other users
xbias vdd 0 0 iref_pump iref_amp iref_ring bias
xload_pump iref_pump iref_pump vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload_amp iref_amp iref_amp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

vctl ctl 0 0.575
rctl ctl vctrl 100

* band 3
vband3 band3_drive 0 0
rband3 band3_drive band3 1k
vband2 band2_drive 0 0
rband2 band2_drive band2 1k
vband1 band1_drive 0 {vdd}
rband1 band1_drive band1 1k
vband0 band0_drive 0 {vdd}
rband0 band0_drive band0 1k

vbypass bypass_drive 0 0
rbypass bypass_drive bypass 1k
xdut vdd 0 vctrl band3 band2 band1 band0 iref_ring 0 bypass out ring

* both dividers running, fbdiv at N = 10, outdiv into the converter's 200 fF
vn3 n3 0 {vdd}
vn2 n2 0 0
vn1 n1 0 {vdd}
vn0 n0 0 0
ven en 0 {vdd}
xfbdiv vdd 0 out n3 n2 n1 n0 0 fb fbdiv
xoutdiv vdd 0 out 0 en fb clk_out outdiv
cw_ring_out out 0 12f
cload clk_out 0 200f

.ic v(xdut.n1)=0 v(xdut.n2)={vdd}

.control
set num_threads=1
option method=trap klu
* No rshunt or raised gmin here. The earlier ring needed both for its operating point at fast
* and -40 C, and with the static reference biased from the bias cell they make every stepping
* method fail there, while the default settings converge.
save v(out)

* Vectors made in the constants plot outlive each tran, so results go there by index.
let vsup = @vvdd[dc]
let vth = vsup / 2
let result = vector(4) * 0
let run = 0

* run 0 at -40 C and mid-window, runs 1 to 3 at 125 C and 0.550, 0.575, 0.600 V
while run < 4
  let temp_now = 125
  let vhold = 0.525 + 0.025 * run
  if run eq 0
    let temp_now = -40
    let vhold = 0.575
  end
  option temp=$&temp_now
  alter vctl dc=$&vhold
  tran 20p 12n
  let n = length(time)
  let nm = n - 2
  let t0 = time[0,nm]
  let t1 = time[1,n-1]
  let v0 = v(out)[0,nm]
  let v1 = v(out)[1,n-1]
  let edge = (v0 lt vth) and (v1 ge vth)
  let crossing = t0 + (vth - v0) * (t1 - t0) / (v1 - v0 + (v1 eq v0))
  let inside = edge * (crossing gt 5n)
  let count = floor(mean(inside) * length(inside) + 0.5)
  let first = vecmin(crossing * inside + 1 * (1 - inside))
  let final = vecmax(crossing * inside)
  if count > 2.5
    let result[run] = (count - 1) / (final - first)
  end
  setplot const
  destroy all
  let run = run + 1
end

* the loop moves vctrl by the frequency lost, over the local Kvco (50 mV difference)
let kvco = (result[3] - result[1]) / 0.05
let drift_pct = 100 * (result[2] / result[0] - 1)
let drift_vctrl_mv = 1e3 * (result[0] - result[2]) / kvco
if vecmin(result) > 0
  print drift_pct drift_vctrl_mv
else
  echo ring drift failed: too few periods in a run
end
.endc
.end
