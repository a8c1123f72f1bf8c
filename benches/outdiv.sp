BOWRA output divider and buffer, duty into 200 fF

vvdd vdd 0 {vdd}
vout_supply vdd vdd_out 0

* bias cell and its other users
xbias vdd 0 0 iref_pump iref_amp iref_ring bias
xload_pump iref_pump iref_pump vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload_amp iref_amp iref_amp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ring operating points, the same at every corner
* The points were picked so the slow corner lands near 1.0, 0.7 and 0.6 GHz.
* The faster corners then run above them (tt 1.20, 0.83 and 0.73 GHz, fast
* 1.42, 1.00 and 0.90 GHz), which is a harder duty test than the range needs.
* 0 to 25 ns: band 0 at 0.70 V
* 25 to 37 ns: band 3 at 0.60 V
* 37 to 51 ns: band 5 at 0.62 V
vctl ctl 0 pwl(0 0.70 25n 0.70 25.2n 0.60 37n 0.60 37.2n 0.62)
rctl ctl vctrl 1k
vband2 band2_drive 0 pwl(0 0 37n 0 37.1n {vdd})
rband2 band2_drive band2 1k
vband1 band1_drive 0 pwl(0 0 25n 0 25.1n {vdd} 37n {vdd} 37.1n 0)
rband1 band1_drive band1 1k
vband0 band0_drive 0 pwl(0 0 25n 0 25.1n {vdd})
rband0 band0_drive band0 1k
* band3, pd low and bypass high (static filter shorted), each through 1 kohm
rband3 band3 0 1k
rpd_ring pd_ring 0 1k
rbypass bypass vdd 1k
xring vdd 0 vctrl band3 band2 band1 band0 iref_ring pd_ring bypass clk ring
.ic v(xring.n1)=0 v(xring.n2)={vdd}

* feedback divider at N = 10, as in the loop
vn3 n3_drive 0 {vdd}
rn3 n3_drive n3 1k
vn2 n2_drive 0 0
rn2 n2_drive n2 1k
vn1 n1_drive 0 {vdd}
rn1 n1_drive n1 1k
vn0 n0_drive 0 0
rn0 n0_drive n0 1k
xfb vdd 0 clk n3 n2 n1 n0 rst fb fbdiv
cw_fb_route fb 0 5f

* reset, then enable well before the first terminal count
vrst rst_drive 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
rrst rst_drive rst 100
ven en_drive 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_drive en 1k

xdut vdd_out 0 clk rst en fb out outdiv
xconverter out 0 cap_cmim w=11.55u l=11.55u

.control
option method=trap klu
save v(out) i(vout_supply)
tran 20p 51n

* Crossings of out at vdd/2 are found on the whole vector at once. A missing
* edge reads as 1 s, which no duty window can pass.
let vsup = @vvdd[dc]
let vth = vsup / 2
let n = length(time)
let ta = time[0, n - 2]
let tb = time[1, n - 1]
let wave = v(out) - vth
let wa = wave[0, n - 2]
let wb = wave[1, n - 1]
let up = (wa lt 0) * (wb ge 0)
let down = (wa ge 0) * (wb lt 0)
let rising = (ta + (tb - ta) * (-wa) / (wb - wa + 1e3 * (1 - up))) * up + 1 - up
let falling = (ta + (tb - ta) * (-wa) / (wb - wa - 1e3 * (1 - down))) * down + 1 - down

* first pulse after en
let start_rise = vecmin(rising + (rising lt 2n))
let start_fall = vecmin(falling + (falling lt start_rise))

* duty over two output periods at the end of each operating point
let a_r1 = vecmin(rising + (rising lt 18n))
let a_r2 = vecmin(rising + (rising le a_r1))
let a_r3 = vecmin(rising + (rising le a_r2))
let a_f1 = vecmin(falling + (falling lt a_r1))
let a_f2 = vecmin(falling + (falling lt a_r2))
let b_r1 = vecmin(rising + (rising lt 28n))
let b_r2 = vecmin(rising + (rising le b_r1))
let b_r3 = vecmin(rising + (rising le b_r2))
let b_f1 = vecmin(falling + (falling lt b_r1))
let b_f2 = vecmin(falling + (falling lt b_r2))
let c_r1 = vecmin(rising + (rising lt 40.5n))
let c_r2 = vecmin(rising + (rising le c_r1))
let c_r3 = vecmin(rising + (rising le c_r2))
let c_f1 = vecmin(falling + (falling lt c_r1))
let c_f2 = vecmin(falling + (falling lt c_r2))

let duty_each = vector(3)
let duty_each[0] = 100 * (a_f1 - a_r1 + a_f2 - a_r2) / (a_r3 - a_r1)
let duty_each[1] = 100 * (b_f1 - b_r1 + b_f2 - b_r2) / (b_r3 - b_r1)
let duty_each[2] = 100 * (c_f1 - c_r1 + c_f2 - c_r2) / (c_r3 - c_r1)
let duty_min_pct = vecmin(duty_each)
let duty_max_pct = vecmax(duty_each)

* supply of outdiv and its load over the two periods at the top point
let supply = i(vout_supply)
let ia = supply[0, n - 2]
let ib = supply[1, n - 1]
let inside = (ta ge a_r1) * (tb le a_r3)
let charge = mean((ia + ib) / 2 * (tb - ta) * inside) * (n - 1)
let out_power_mw = 1e3 * vsup * charge / (a_r3 - a_r1)

let first_pulse_pct = 100 * (start_fall - start_rise) / ((a_r3 - a_r1) / 4)
print duty_min_pct duty_max_pct out_power_mw first_pulse_pct

* ring frequency at each point, kept out of the figures
let ring_a = 4 / (a_r3 - a_r1) / 1e9
let ring_b = 4 / (b_r3 - b_r1) / 1e9
let ring_c = 4 / (c_r3 - c_r1) / 1e9
echo ring_ghz $&ring_a $&ring_b $&ring_c > outdiv_points.txt
.endc
.end
