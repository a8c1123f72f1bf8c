PFD and charge pump: pump currents, static phase error and dead zone over the pump window

.param vhold=0.575 bit2=0 bit1=1 bit0=1
.param sk0=10p sk1=-10p sk2=1p sk3=-1p sk4=2p sk5=-2p sk6=5p sk7=-5p
.param t0=0 tdz=0 tpair=80n

* supplies and bias
vvdd vdd 0 {vdd}
xbias vdd 0 0 iref_pump iref_amp iref_ring bias
xring_load iref_ring iref_ring vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ref and fb through 100 ohm with 100 ps edges
* Cycle k starts at t0 + 10k ns (cycles 2 to 7 tdz later). ref rises 1 ns into it and fb follows
* by skK, positive when fb lags.
vref ref_src 0 pwl(0 0
+ {t0+1n} 0 {t0+1.1n} {vdd} {t0+6n} {vdd} {t0+6.1n} 0
+ {t0+11n} 0 {t0+11.1n} {vdd} {t0+16n} {vdd} {t0+16.1n} 0
+ {t0+tdz+21n} 0 {t0+tdz+21.1n} {vdd} {t0+tdz+26n} {vdd} {t0+tdz+26.1n} 0
+ {t0+tdz+31n} 0 {t0+tdz+31.1n} {vdd} {t0+tdz+36n} {vdd} {t0+tdz+36.1n} 0
+ {t0+tdz+41n} 0 {t0+tdz+41.1n} {vdd} {t0+tdz+46n} {vdd} {t0+tdz+46.1n} 0
+ {t0+tdz+51n} 0 {t0+tdz+51.1n} {vdd} {t0+tdz+56n} {vdd} {t0+tdz+56.1n} 0
+ {t0+tdz+61n} 0 {t0+tdz+61.1n} {vdd} {t0+tdz+66n} {vdd} {t0+tdz+66.1n} 0
+ {t0+tdz+71n} 0 {t0+tdz+71.1n} {vdd} {t0+tdz+76n} {vdd} {t0+tdz+76.1n} 0)
vfb fb_src 0 pwl(0 0
+ {t0+1n+sk0} 0 {t0+1.1n+sk0} {vdd} {t0+6n+sk0} {vdd} {t0+6.1n+sk0} 0
+ {t0+11n+sk1} 0 {t0+11.1n+sk1} {vdd} {t0+16n+sk1} {vdd} {t0+16.1n+sk1} 0
+ {t0+tdz+21n+sk2} 0 {t0+tdz+21.1n+sk2} {vdd} {t0+tdz+26n+sk2} {vdd} {t0+tdz+26.1n+sk2} 0
+ {t0+tdz+31n+sk3} 0 {t0+tdz+31.1n+sk3} {vdd} {t0+tdz+36n+sk3} {vdd} {t0+tdz+36.1n+sk3} 0
+ {t0+tdz+41n+sk4} 0 {t0+tdz+41.1n+sk4} {vdd} {t0+tdz+46n+sk4} {vdd} {t0+tdz+46.1n+sk4} 0
+ {t0+tdz+51n+sk5} 0 {t0+tdz+51.1n+sk5} {vdd} {t0+tdz+56n+sk5} {vdd} {t0+tdz+56.1n+sk5} 0
+ {t0+tdz+61n+sk6} 0 {t0+tdz+61.1n+sk6} {vdd} {t0+tdz+66n+sk6} {vdd} {t0+tdz+66.1n+sk6} 0
+ {t0+tdz+71n+sk7} 0 {t0+tdz+71.1n+sk7} {vdd} {t0+tdz+76n+sk7} {vdd} {t0+tdz+76.1n+sk7} 0)
rref ref_src ref 100
rfb fb_src fb 100

* static controls
ven en_src 0 pwl(0 0 0.1n 0 0.2n {vdd})
ren en_src en 1k
vcode2 code2_src 0 {bit2*vdd}
rcode2 code2_src code2 1k
vcode1 code1_src 0 {bit1*vdd}
rcode1 code1_src code1 1k
vcode0 code0_src 0 {bit0*vdd}
rcode0 code0_src code0 1k

* phase detector and pump, output held through 50 ohm with the filter still on it
xpfd vdd 0 ref fb en up upb dn dnb pwin pfd
xpump vdd 0 up upb dn dnb en code2 code1 code0 iref_pump iref_amp pump_out pump
vsense pump_out out 0
vhold hold 0 {vhold}
rhold hold out 50
xlpf out vz 0 lpf

* charge meter, 1 mV a fC
* The simulator integrates the pump charge on a bench capacitor, because meas integ on the current
* left up to 0.05 fC of error at time steps that keep the run short. The .ic holds the node at zero
* in the operating point. Without it the pump's leakage through the 1 Tohm parked the node far from
* zero and rounded every reading to about 0.1 fC.
fcharge 0 charge vsense 1
ccharge charge 0 1p
rcharge charge 0 1e12
.ic v(charge)=0

* second pump for the static currents, switches driven from the bench
* Both switches turn on together at tpair + 1 ns. The dump node is then left floating at the
* voltage the op-amp balanced it to, and the output takes exactly up - dn once the switch and mirror
* kicks have died out. A one-sided pulse never settles, because the dump node droops under it.
* dn turns off at tpair + 5.5 ns, and up alone sets the scale. Under mismatch this pump is a draw
* of its own, apart from the one that sets the static phase error.
xbias_static vdd 0 0 iref_pump_static iref_amp_static iref_ring_static bias
xring_load_static iref_ring_static iref_ring_static vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
vup_static up_static_src 0 pwl(0 0 {tpair+1n} 0 {tpair+1.1n} {vdd})
rup_static up_static_src up_static 100
vupb_static upb_static_src 0 pwl(0 {vdd} {tpair+1n} {vdd} {tpair+1.1n} 0)
rupb_static upb_static_src upb_static 100
vdn_static dn_static_src 0 pwl(0 0 {tpair+1n} 0 {tpair+1.1n} {vdd} {tpair+5.5n} {vdd} {tpair+5.6n} 0)
rdn_static dn_static_src dn_static 100
vdnb_static dnb_static_src 0 pwl(0 {vdd} {tpair+1n} {vdd} {tpair+1.1n} 0 {tpair+5.5n} 0 {tpair+5.6n} {vdd})
rdnb_static dnb_static_src dnb_static 100
xpump_static vdd 0 up_static upb_static dn_static dnb_static en code2 code1 code0 iref_pump_static iref_amp_static pump_out_static pump
vsense_static pump_out_static out_static 0
rhold_static hold out_static 50
xlpf_static out_static vz_static 0 lpf
* end of the second pump

.option chgtol=1e-16

.control
set num_threads=1

* A mismatch sample reads the static phase error alone and runs without the second pump
* (benches/pfd_cp.py sets full to 0).
let full = 1

* results, made before the first run so that they persist
* Measured values carry a dot in their names and are not taken as figures.
let spe_worst = 0
let mismatch_worst = 0
let dead_zone = 0
let reset_min = 1
let reset_max = 0
let reset_sum = 0
let reset_count = 0
let window = 0
let icp_sum = vector(3)*0
let npoints = 12
let code_index = 0
let point = 0
let v_point = 0
let spe_run = 0
let dz_run = 0
let frame = 0
let t_pair = 0
let t_start = 0
let t_end = 0
let t_stop = 0
let half = 0
let q_lag = 0
let q_lead = 0
let q_zero = 0
let offset = 0
let i_up = 0
let i_dn = 0
let i_mean = 0
let mismatch = 0
let overlap = 0
let skew = 0
let ratio = 0
let j = 0
let win_lag = 0
let win_lead = 0

while code_index lt 3
  if code_index eq 0
    alterparam bit2 = 0
    alterparam bit1 = 0
    alterparam bit0 = 0
  end
  if code_index eq 1
    alterparam bit2 = 0
    alterparam bit1 = 1
    alterparam bit0 = 1
  end
  if code_index eq 2
    alterparam bit2 = 1
    alterparam bit1 = 1
    alterparam bit0 = 1
  end

  let point = 0
  while point lt npoints
    let v_point = 0.30 + 0.05*point
    alterparam vhold = $&v_point

    * cycles: 10 ps either way at 0.30, 0.45, 0.60, 0.75 and 0.85 V, the dead-zone skews at both
    * window ends at code 3, then the static currents
    * Static phase error is taken at five voltages only, to hold a run near four minutes.
    let spe_run = (point eq 0) or (point eq 3) or (point eq 6) or (point eq 9) or (point eq npoints - 1)
    let dz_run = full and (code_index eq 1) and ((point eq 0) or (point eq npoints - 1))
    if full or spe_run
      let t_pair = 0
      alterparam t0 = 100n
      alterparam tdz = 100n
      if spe_run
        let t_pair = 20n
        alterparam t0 = 0
      end
      if dz_run
        let t_pair = 80n
        alterparam tdz = 0
      end
      alterparam tpair = $&t_pair
      let t_stop = t_pair + 6.2n
      if full eq 0
        let t_stop = t_pair + 0.2n
      end
      reset
      tran 300p $&t_stop 0
      meas tran level.vdd find v(vdd) at=0.5n
      let half = level.vdd/2

      if full
        * static currents: up - dn with both on, then up alone
        let t_start = t_pair + 4n
        let t_end = t_pair + 5n
        meas tran read.net avg i(vsense_static) from=$&t_start to=$&t_end
        let t_start = t_pair + 5.8n
        let t_end = t_pair + 6.1n
        meas tran read.up avg i(vsense_static) from=$&t_start to=$&t_end
        let i_up = read.up
        let i_dn = read.up - read.net
        let i_mean = (i_up + i_dn)/2
        let mismatch = abs(read.net)/abs(i_mean)
        if i_mean lt 5u
          * a dead or inverted pump reads as 100%
          let mismatch = 1
        end
        if mismatch gt mismatch_worst
          let mismatch_worst = mismatch
        end
        let icp_sum[code_index] = icp_sum[code_index] + i_mean
      end

      if spe_run
        * charge per cycle at 10 ps either way, leakage included
        meas tran meter.a find v(charge) at=0
        meas tran meter.b find v(charge) at=10n
        meas tran meter.c find v(charge) at=20n
        let q_lag = (meter.b - meter.a)*1p
        let q_lead = (meter.c - meter.b)*1p
        let q_zero = (q_lag + q_lead)/2
        let offset = 10p - 20p*q_lag/(q_lag - q_lead)
        if q_lag - q_lead lt 0.1f
          * less than a quarter of the smallest code's gain, or the wrong sign
          let offset = 1n
        end
        if abs(offset) gt spe_worst
          let spe_worst = abs(offset)
        end

        * reset overlap in both frames
        let frame = 0
        while frame lt 2
          let t_start = 10n*frame
          meas tran edge.up_rise when v(up)=$&half rise=1 td=$&t_start
          meas tran edge.up_fall when v(up)=$&half fall=1 td=$&t_start
          meas tran edge.dn_rise when v(dn)=$&half rise=1 td=$&t_start
          meas tran edge.dn_fall when v(dn)=$&half fall=1 td=$&t_start
          let overlap = min(edge.up_fall, edge.dn_fall) - max(edge.up_rise, edge.dn_rise)
          if overlap lt reset_min
            let reset_min = overlap
          end
          if overlap gt reset_max
            let reset_max = overlap
          end
          let reset_sum = reset_sum + overlap
          let reset_count = reset_count + 1
          let frame = frame + 1
        end
      end

      * dead zone: charge at each skew, less the zero-skew charge, against the static current
      if dz_run
        let j = 1
        while j lt 4
          let skew = 1p
          if j eq 2
            let skew = 2p
          end
          if j eq 3
            let skew = 5p
          end
          let t_start = 10n*(2*j)
          let t_end = t_start + 10n
          meas tran meter.a find v(charge) at=$&t_start
          meas tran meter.b find v(charge) at=$&t_end
          let t_start = t_end + 10n
          meas tran meter.c find v(charge) at=$&t_start
          let ratio = ((meter.b - meter.a)*1p - q_zero)/(i_up*skew)
          if ratio lt 0.5
            if skew gt dead_zone
              let dead_zone = skew
            end
          end
          let ratio = (q_zero - (meter.c - meter.b)*1p)/(i_dn*skew)
          if ratio lt 0.5
            if skew gt dead_zone
              let dead_zone = skew
            end
          end
          let j = j + 1
        end
        let ratio = (q_lag - q_zero)/(i_up*10p)
        if ratio lt 0.5
          let dead_zone = 10p
        end
        let ratio = (q_zero - q_lead)/(i_dn*10p)
        if ratio lt 0.5
          let dead_zone = 10p
        end
      end

      * phase window at 0.60 V and code 3: lag side in the lag frame, lead side in the lead frame
      if (code_index eq 1) and (point eq 6)
        meas tran edge.ref when v(ref)=$&half rise=1 td=0
        meas tran edge.fb when v(fb)=$&half rise=1 td=0
        meas tran edge.sample when v(xpfd.ref_win)=$&half rise=1 td=0
        meas tran edge.up_q when v(xpfd.up_q)=$&half fall=1 td=0
        let win_lag = (edge.sample - edge.ref) - (edge.up_q - edge.fb)
        meas tran edge.ref when v(ref)=$&half rise=1 td=10n
        meas tran edge.fb when v(fb)=$&half rise=1 td=10n
        meas tran edge.sample when v(xpfd.fb_win)=$&half rise=1 td=10n
        meas tran edge.dn_q when v(xpfd.dn_q)=$&half fall=1 td=10n
        let win_lead = (edge.sample - edge.fb) - (edge.dn_q - edge.ref)
        let window = win_lag + win_lead
      end
    end

    let point = point + 1
  end
  let code_index = code_index + 1
end

* figures
let static_phase_error_ps = spe_worst*1e12
let mismatch_max_pct = mismatch_worst*100
let dead_zone_ps = dead_zone*1e12
let reset_width_min_ps = reset_min*1e12
let reset_width_max_ps = reset_max*1e12
let reset_width_ps = reset_sum/reset_count*1e12
let pwin_window_ps = window*1e12
let icp_code0_ua = icp_sum[0]/npoints*1e6
let icp_code3_ua = icp_sum[1]/npoints*1e6
let icp_code7_ua = icp_sum[2]/npoints*1e6
echo static_phase_error_ps = $&static_phase_error_ps
echo reset_width_ps = $&reset_width_ps
echo reset_width_min_ps = $&reset_width_min_ps
echo reset_width_max_ps = $&reset_width_max_ps
echo pwin_window_ps = $&pwin_window_ps
if full
  echo mismatch_max_pct = $&mismatch_max_pct
  echo dead_zone_ps = $&dead_zone_ps
  echo icp_code0_ua = $&icp_code0_ua
  echo icp_code3_ua = $&icp_code3_ua
  echo icp_code7_ua = $&icp_code7_ua
end
.endc

.end
