PFD and charge pump into the loop filter, static phase error over the pump window

.param vstart=0.575 bit2=0 bit1=1 bit0=1
.param skew0=30p skew1=-30p skew2=0 skew3=0

* supplies and bias
vvdd vdd 0 {vdd}
xbias vdd 0 0 iref_pump iref_amp iref_ring bias
xring_load iref_ring iref_ring vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ref and fb through 100 ohm with 100 ps edges
* In cycle K the fb edge is moved by skewK, positive when fb lags ref.
vref ref_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rref ref_src ref 100
vfb fb_src 0 pwl(0 0
+ {1n+skew0} 0 {1.1n+skew0} {vdd} {6n+skew0} {vdd} {6.1n+skew0} 0
+ {11n+skew1} 0 {11.1n+skew1} {vdd} {16n+skew1} {vdd} {16.1n+skew1} 0
+ {21n+skew2} 0 {21.1n+skew2} {vdd} {26n+skew2} {vdd} {26.1n+skew2} 0
+ {31n+skew3} 0 {31.1n+skew3} {vdd} {36n+skew3} {vdd} {36.1n+skew3} 0)
rfb fb_src fb 100

* static controls
* en starts low so that the operating point finds both flip-flops reset.
ven en_src 0 pwl(0 0 0.3n 0 0.4n {vdd})
ren en_src en 1k
vcode2 code2_src 0 {bit2*vdd}
rcode2 code2_src code2 1k
vcode1 code1_src 0 {bit1*vdd}
rcode1 code1_src code1 1k
vcode0 code0_src 0 {bit0*vdd}
rcode0 code0_src code0 1k

* blocks
xpfd vdd 0 ref fb en up upb dn dnb pwin pfd
xpump vdd 0 up upb dn dnb en code2 code1 code0 iref_pump iref_amp pump_out pump
vout pump_out out 0
xlpf out vz 0 lpf
.ic v(out)={vstart} v(vz)={vstart}

* The charge of one cycle is a few fC, so the charge tolerance is tightened and the step held to 25 ps
* (100 ps steps gave up to 1 fC, or 20 ps, of error). Charge is integrated from 0.4 ns before the ref
* edge to 1.5 ns after it, because the pump is off for the rest of the cycle.
.option chgtol=1e-16

.control
set num_threads=1

* Results are kept in the constant plot so that they outlive each reset.
* Measured values carry a dot in their names and are not taken as figures.
let skew_small = 30p
let spe_worst = 0
let mismatch_worst = 0
let ratio_worst = 10
let reset_width = 0
let window = 0
let i_code0 = 0
let i_code7 = 0
let half = 0
let slope = 0
let spe = 0
let mismatch = 0
let ratio = 0
let i_up = 0
let i_dn = 0
let i_mean = 0
let t1 = 0
let t2 = 0
let v_point = 0
let k = 0

* mid window, code 3: fb lags, leads, then follows ref
alterparam vstart = 0.575
reset
tran 1n 21.9n 0 25p
meas tran vdd.level find v(vdd) at=1n
let half = vdd.level/2
meas tran q.lag integ i(vout) from=0.6n to=2.5n
meas tran q.lead integ i(vout) from=10.6n to=12.5n
let slope = (q.lag - q.lead)/(2*skew_small)
let spe_worst = abs(skew_small - q.lag/slope)
meas tran tm.uprise when v(up)=$&half rise=3
meas tran tm.upfall when v(up)=$&half fall=3
meas tran tm.dnrise when v(dn)=$&half rise=3
meas tran tm.dnfall when v(dn)=$&half fall=3
let reset_width = min(tm.upfall, tm.dnfall) - max(tm.uprise, tm.dnrise)

* window ends, code 3: fb lags and leads by 30 ps, then by 1 ns for the currents
alterparam skew2 = 1n
alterparam skew3 = -1n
while k < 2
  if k = 0
    let v_point = 0.30
  else
    let v_point = 0.85
  end
  alterparam vstart = $&v_point
  reset
  tran 1n 31.4n 0 25p

  meas tran q.lag integ i(vout) from=0.6n to=2.5n
  meas tran q.lead integ i(vout) from=10.6n to=12.5n
  let slope = (q.lag - q.lead)/(2*skew_small)
  let spe = abs(skew_small - q.lag/slope)

  meas tran tm.upon when v(up)=$&half rise=3
  meas tran tm.dnon when v(dn)=$&half rise=4
  let t1 = tm.upon + 250p
  let t2 = tm.upon + 550p
  meas tran i.up avg i(vout) from=$&t1 to=$&t2
  let t1 = tm.dnon + 250p
  let t2 = tm.dnon + 550p
  meas tran i.dn avg i(vout) from=$&t1 to=$&t2
  let i_up = i.up
  let i_dn = -i.dn
  let i_mean = (i_up + i_dn)/2
  let mismatch = abs(i_up - i_dn)/i_mean
  let ratio = slope/i_mean

  if spe > spe_worst
    let spe_worst = spe
  end
  if mismatch > mismatch_worst
    let mismatch_worst = mismatch
  end
  if ratio < ratio_worst
    let ratio_worst = ratio
  end

  * pwin flips where the sampling edge meets the fall of up
  if k = 0
    meas tran tm.ref when v(ref)=$&half rise=3
    meas tran tm.fb when v(fb)=$&half rise=3
    meas tran tm.sample when v(xpfd.ref_win)=$&half rise=3
    meas tran tm.uplate when v(xpfd.up_q)=$&half fall=3
    let window = (tm.sample - tm.ref) - (tm.uplate - tm.fb)
  end
  let k = k + 1
end

* codes 0 and 7 at mid window, fb lagging by 1.5 ns in the first cycle
alterparam vstart = 0.575
alterparam skew0 = 1.5n
alterparam bit2 = 0
alterparam bit1 = 0
alterparam bit0 = 0
reset
tran 1n 2.3n 0 25p
meas tran i.code0 avg i(vout) from=1.9n to=2.2n
let i_code0 = i.code0

alterparam bit2 = 1
alterparam bit1 = 1
alterparam bit0 = 1
reset
tran 1n 2.3n 0 25p
meas tran i.code7 avg i(vout) from=1.9n to=2.2n
let i_code7 = i.code7

* figures
* A dead zone would flatten the charge around zero skew, so the small-skew slope is compared with the pump current.
let static_phase_error_ps = spe_worst*1e12
let mismatch_max_pct = mismatch_worst*100
let reset_width_ps = reset_width*1e12
let dead_zone_ps = 0
if ratio_worst < 0.9
  let dead_zone_ps = skew_small*1e12
end
let icp_code0_ua = i_code0*1e6
let icp_code7_ua = i_code7*1e6
let pwin_window_ps = window*1e12
echo static_phase_error_ps = $&static_phase_error_ps
echo mismatch_max_pct = $&mismatch_max_pct
echo reset_width_ps = $&reset_width_ps
echo dead_zone_ps = $&dead_zone_ps
echo icp_code0_ua = $&icp_code0_ua
echo icp_code7_ua = $&icp_code7_ua
echo pwin_window_ps = $&pwin_window_ps
.endc

.end
