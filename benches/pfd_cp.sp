PFD and charge pump: pump currents, static phase error and dead zone over the pump window

.param vhold=0.575 bit2=0 bit1=1 bit0=1
.param sk0=10p sk1=-10p sk2=1p sk3=-1p sk4=2p sk5=-2p sk6=5p sk7=-5p sk8=10p sk9=-10p
.param t0=0 tdz=0 tpair=80n dcal=0

* supplies and bias
vvdd vdd 0 {vdd}
xbias vdd 0 0 iref_pump iref_amp iref_ring bias
xring_load iref_ring iref_ring vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* ref through 100 ohm with 100 ps edges, with the controller's pwin synchroniser clocked by it
* Cycle k starts at t0 + 10k ns (cycles 2 to 9 tdz later). fb rises on the ring clock edge 1 ns into
* it, and ref moves by skK, positive when fb lags. dcal is the clock-to-fb delay less the ref
* path's, found by the first run, and the skews are read back at the PFD's pins.
vref ref_src 0 pwl(0 0
+ {t0+1n+dcal-sk0} 0 {t0+1.1n+dcal-sk0} {vdd} {t0+6n+dcal-sk0} {vdd} {t0+6.1n+dcal-sk0} 0
+ {t0+11n+dcal-sk1} 0 {t0+11.1n+dcal-sk1} {vdd} {t0+16n+dcal-sk1} {vdd} {t0+16.1n+dcal-sk1} 0
+ {t0+tdz+21n+dcal-sk2} 0 {t0+tdz+21.1n+dcal-sk2} {vdd} {t0+tdz+26n+dcal-sk2} {vdd} {t0+tdz+26.1n+dcal-sk2} 0
+ {t0+tdz+31n+dcal-sk3} 0 {t0+tdz+31.1n+dcal-sk3} {vdd} {t0+tdz+36n+dcal-sk3} {vdd} {t0+tdz+36.1n+dcal-sk3} 0
+ {t0+tdz+41n+dcal-sk4} 0 {t0+tdz+41.1n+dcal-sk4} {vdd} {t0+tdz+46n+dcal-sk4} {vdd} {t0+tdz+46.1n+dcal-sk4} 0
+ {t0+tdz+51n+dcal-sk5} 0 {t0+tdz+51.1n+dcal-sk5} {vdd} {t0+tdz+56n+dcal-sk5} {vdd} {t0+tdz+56.1n+dcal-sk5} 0
+ {t0+tdz+61n+dcal-sk6} 0 {t0+tdz+61.1n+dcal-sk6} {vdd} {t0+tdz+66n+dcal-sk6} {vdd} {t0+tdz+66.1n+dcal-sk6} 0
+ {t0+tdz+71n+dcal-sk7} 0 {t0+tdz+71.1n+dcal-sk7} {vdd} {t0+tdz+76n+dcal-sk7} {vdd} {t0+tdz+76.1n+dcal-sk7} 0
+ {t0+tdz+81n+dcal-sk8} 0 {t0+tdz+81.1n+dcal-sk8} {vdd} {t0+tdz+86n+dcal-sk8} {vdd} {t0+tdz+86.1n+dcal-sk8} 0
+ {t0+tdz+91n+dcal-sk9} 0 {t0+tdz+91.1n+dcal-sk9} {vdd} {t0+tdz+96n+dcal-sk9} {vdd} {t0+tdz+96.1n+dcal-sk9} 0)
rref ref_src ref 100
xsync_ref_p sync_ref_clkneg ref vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xsync_ref_n sync_ref_clkneg ref 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
cw_sync_ref_clkneg sync_ref_clkneg 0 3f

* ring clock through 100 ohm and a copy of the ring's output buffer, with outdiv's clock input
* The clock is held high except for two 1 GHz cycles, one that raises fb and one two cycles later
* that drops it, because a free-running clock costs each run about three times the time points.
* fb keeps fbdiv's width of two ring cycles, which the phase window needs at slow. With count low
* and the clock high, fbdiv's output flip-flop holds fb low statically.
vclk_high clk_high 0 {vdd}
vclk_1 clk_1 clk_high pulse(0 {-vdd} {t0+0.45n} 100p 100p 0.4n 10n)
vclk_2 clk_src clk_1 pulse(0 {-vdd} {t0+2.45n} 100p 100p 0.4n 10n)
rclk clk_src clk_in 100
xring_buf1p clk_mid clk_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xring_buf1n clk_mid clk_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xring_buf2p div_clk clk_mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
xring_buf2n div_clk clk_mid 0 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
cw_ring_mid clk_mid 0 1f
cw_ring_out div_clk 0 17f
xoclk1 div_clk oclkb vdd 0 outdiv_inv wn=1 wp=2
xoclk2 oclkb oclki vdd 0 outdiv_inv wn=2 wp=4
cw_oclki oclki 0 3f

* fb from fbdiv's clock buffer and output stage
* fbdiv_out and fbdiv's clock buffer are placed from the cells, so they follow fbdiv.spice. The other
* nine flip-flops on fbdiv's internal clock are 44 fF of gate, and outdiv's sync input stage is
* copied below as fb's load, because outdiv has no subcircuit for it alone.
xclk1 div_clk clkb vdd 0 fbdiv_inv wn=1 wp=2
xclk2 clkb clki vdd 0 fbdiv_inv wn=4.5 wp=9
cw_clki clki 0 8f
cw_clki_flops clki 0 44f
vcount count_src 0 pwl(0 0
+ {t0+0.35n} 0 {t0+0.45n} {vdd} {t0+2.35n} {vdd} {t0+2.45n} 0
+ {t0+10.35n} 0 {t0+10.45n} {vdd} {t0+12.35n} {vdd} {t0+12.45n} 0
+ {t0+tdz+20.35n} 0 {t0+tdz+20.45n} {vdd} {t0+tdz+22.35n} {vdd} {t0+tdz+22.45n} 0
+ {t0+tdz+30.35n} 0 {t0+tdz+30.45n} {vdd} {t0+tdz+32.35n} {vdd} {t0+tdz+32.45n} 0
+ {t0+tdz+40.35n} 0 {t0+tdz+40.45n} {vdd} {t0+tdz+42.35n} {vdd} {t0+tdz+42.45n} 0
+ {t0+tdz+50.35n} 0 {t0+tdz+50.45n} {vdd} {t0+tdz+52.35n} {vdd} {t0+tdz+52.45n} 0
+ {t0+tdz+60.35n} 0 {t0+tdz+60.45n} {vdd} {t0+tdz+62.35n} {vdd} {t0+tdz+62.45n} 0
+ {t0+tdz+70.35n} 0 {t0+tdz+70.45n} {vdd} {t0+tdz+72.35n} {vdd} {t0+tdz+72.45n} 0
+ {t0+tdz+80.35n} 0 {t0+tdz+80.45n} {vdd} {t0+tdz+82.35n} {vdd} {t0+tdz+82.45n} 0
+ {t0+tdz+90.35n} 0 {t0+tdz+90.45n} {vdd} {t0+tdz+92.35n} {vdd} {t0+tdz+92.45n} 0)
rcount count_src count 1k
vdiv_rst div_rst_src 0 pwl(0 {vdd} 0.25n {vdd} 0.35n 0)
rdiv_rst div_rst_src div_rst 1k
xfbdiv_out count clki div_rst fb vdd 0 fbdiv_out

* fb's loads: outdiv's sync input, the controller's fb synchroniser and the route
cw_fb_cell fb 0 4f
cw_fb_top fb 0 10f
xosync fb vdd osync_x copy_sync_input
xsync_fb_p sync_fb_clkneg fb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xsync_fb_n sync_fb_clkneg fb 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
cw_sync_fb_clkneg sync_fb_clkneg 0 3f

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
* Nets inside pfd_pump are written as instance:path in double braces, and benches/pfd_cp.py names
* them as the netlist holds them, hierarchical in the schematic and flat once the cell is extracted.
xpfd_pump vdd 0 ref fb en en code2 code1 code0 iref_pump iref_amp pump_out pwin pfd_pump
cw_iref_pump iref_pump 0 8f
cw_iref_amp iref_amp 0 8f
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

* second pump for the static currents, switches forced over its PFD
* Both switches turn on together at tpair + 1 ns. The dump node is then left floating at the
* voltage the op-amp balanced it to, and the output takes exactly up - dn once the switch and mirror
* kicks have died out. A one-sided pulse never settles, because the dump node droops under it.
* dn turns off at tpair + 5.5 ns, and up alone sets the scale. Under mismatch this pump is a draw
* of its own, apart from the one that sets the static phase error.
* The PFD is held reset and the bench forces its four outputs. The sources are 1 ohm, because the
* PFD's 3/6 um output stages pull against them with milliamps and the switch gates must sit at the rails.
xbias_static vdd 0 0 iref_pump_static iref_amp_static iref_ring_static bias
xring_load_static iref_ring_static iref_ring_static vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
vup_static up_static_src 0 pwl(0 0 {tpair+1n} 0 {tpair+1.1n} {vdd})
rup_static up_static_src {{xpfd_pump_static:up}} 1
vupb_static upb_static_src 0 pwl(0 {vdd} {tpair+1n} {vdd} {tpair+1.1n} 0)
rupb_static upb_static_src {{xpfd_pump_static:upb}} 1
vdn_static dn_static_src 0 pwl(0 0 {tpair+1n} 0 {tpair+1.1n} {vdd} {tpair+5.5n} {vdd} {tpair+5.6n} 0)
rdn_static dn_static_src {{xpfd_pump_static:dn}} 1
vdnb_static dnb_static_src 0 pwl(0 {vdd} {tpair+1n} {vdd} {tpair+1.1n} 0 {tpair+5.5n} 0 {tpair+5.6n} {vdd})
rdnb_static dnb_static_src {{xpfd_pump_static:dnb}} 1
vlow_static low_static 0 0
rpfd_en_static low_static pfd_en_static 1k
rref_static low_static ref_static 1k
rfb_static low_static fb_static 1k
xpfd_pump_static vdd 0 ref_static fb_static pfd_en_static en code2 code1 code0 iref_pump_static iref_amp_static
+ pump_out_static pwin_static pfd_pump
vsense_static pump_out_static out_static 0
rhold_static hold out_static 50
xlpf_static out_static vz_static 0 lpf
* end of the second pump

* outdiv's sync flip-flop input stage (its clock held low) and the load-window NAND input
.subckt copy_sync_input d vdd x
xm1 a d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm2 x 0 a vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
xm3 x d 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmpa y d vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmpb y 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmna y d m1 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmnb m1 0 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
.ends

.option chgtol=1e-16

.control
set num_threads=1

* A mismatch sample reads the static phase error alone and runs without the second pump
* (benches/pfd_cp.py sets full to 0).
let full = 1

* results, made before the first run so that they persist
* Measured values carry a dot in their names and are not taken as figures.
let spe_worst = 0
let spe_signed = 0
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
let q_ref = 0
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
let s_lag = 0
let s_lead = 0
let s_ref = 0
let s_skew = 0
let q_cycle = 0
let dcal_value = 0
let zero_setting = 0
let setting = 0

* clock-to-fb delay against the ref path, from the first cycle
tran 300p 3n 0
meas tran level.vdd find v(vdd) at=0.5n
let half = level.vdd/2
meas tran cal.ref when v(ref)=$&half rise=1
meas tran cal.fb when v(fb)=$&half rise=1
let dcal_value = cal.fb - cal.ref - 10p
alterparam dcal = $&dcal_value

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

    * cycles: 10 ps either way at 0.30, 0.45, 0.60, 0.75 and 0.85 V, then the static currents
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
        * charge per cycle at 10 ps either way, leakage included, against the skew at the pins
        meas tran meter.a find v(charge) at=0
        meas tran meter.b find v(charge) at=10n
        meas tran meter.c find v(charge) at=20n
        meas tran pin.ref when v(ref)=$&half rise=1 td=0
        meas tran pin.fb when v(fb)=$&half rise=1 td=0
        let s_lag = pin.fb - pin.ref
        meas tran pin.ref when v(ref)=$&half rise=1 td=10n
        meas tran pin.fb when v(fb)=$&half rise=1 td=10n
        let s_lead = pin.fb - pin.ref
        let q_lag = (meter.b - meter.a)*1p
        let q_lead = (meter.c - meter.b)*1p
        let offset = s_lag - q_lag*(s_lag - s_lead)/(q_lag - q_lead + 1e-30)
        if q_lag - q_lead lt 0.1f
          * less than a quarter of the smallest code's gain, or the wrong sign
          let offset = 1n
        end
        if (s_lag lt 5p) or (s_lead gt -5p)
          * the skews at the pins are not on either side of zero
          let offset = 1n
        end
        if abs(offset) gt spe_worst
          let spe_worst = abs(offset)
          let spe_signed = offset
        end

        * reset overlap in both frames
        let frame = 0
        while frame lt 2
          let t_start = 10n*frame
          meas tran edge.up_rise when v({{xpfd_pump:up}})=$&half rise=1 td=$&t_start
          meas tran edge.up_fall when v({{xpfd_pump:up}})=$&half fall=1 td=$&t_start
          meas tran edge.dn_rise when v({{xpfd_pump:dn}})=$&half rise=1 td=$&t_start
          meas tran edge.dn_fall when v({{xpfd_pump:dn}})=$&half fall=1 td=$&t_start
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

      * phase window at 0.60 V and code 3: lag side in the lag frame, lead side in the lead frame, each
      * against the inverted q that its sampler watches
      if (code_index eq 1) and (point eq 6)
        meas tran edge.ref when v(ref)=$&half rise=1 td=0
        meas tran edge.fb when v(fb)=$&half rise=1 td=0
        meas tran edge.sample when v({{xpfd_pump:xpfd.ref_win}})=$&half rise=1 td=0
        meas tran edge.up_qn when v({{xpfd_pump:xpfd.up_qn}})=$&half rise=1 td=0
        let win_lag = (edge.sample - edge.ref) - (edge.up_qn - edge.fb)
        meas tran edge.ref when v(ref)=$&half rise=1 td=10n
        meas tran edge.fb when v(fb)=$&half rise=1 td=10n
        meas tran edge.sample when v({{xpfd_pump:xpfd.fb_win}})=$&half rise=1 td=10n
        meas tran edge.dn_qn when v({{xpfd_pump:xpfd.dn_qn}})=$&half rise=1 td=10n
        let win_lead = (edge.sample - edge.fb) - (edge.dn_qn - edge.ref)
        let window = win_lag + win_lead
      end

      * dead zone at both window ends, code 3, in a run of its own
      * The frames are centred on the skew setting that gives zero charge in the pair above, and
      * cycles 0 and 1 run at that setting, so cycle 1 gives the reference charge and skew. The
      * interpolated zero was up to 2 ps off at slow, where fb's input buffer bends the charge, and
      * at fast the pair's lag cycle came within 2 ps of it, so the 10 ps check is made here too.
      if dz_run
        let zero_setting = -10p + (offset - s_lead)*20p/(s_lag - s_lead)
        * A pump with no zero within 1 ns fails the dead zone without its run, because frames
        * centred that far off end past the run's last edge.
        if abs(zero_setting) gt 1n
          let dead_zone = 1n
          let dz_run = 0
        end
      end
      if dz_run
        alterparam sk0 = $&zero_setting
        alterparam sk1 = $&zero_setting
        let setting = zero_setting + 1p
        alterparam sk2 = $&setting
        let setting = zero_setting - 1p
        alterparam sk3 = $&setting
        let setting = zero_setting + 2p
        alterparam sk4 = $&setting
        let setting = zero_setting - 2p
        alterparam sk5 = $&setting
        let setting = zero_setting + 5p
        alterparam sk6 = $&setting
        let setting = zero_setting - 5p
        alterparam sk7 = $&setting
        let setting = zero_setting + 10p
        alterparam sk8 = $&setting
        let setting = zero_setting - 10p
        alterparam sk9 = $&setting
        alterparam tdz = 0
        alterparam tpair = 200n
        reset
        tran 300p 100.2n 0

        meas tran meter.a find v(charge) at=10n
        meas tran meter.b find v(charge) at=20n
        meas tran pin.ref when v(ref)=$&half rise=1 td=10n
        meas tran pin.fb when v(fb)=$&half rise=1 td=10n
        let q_ref = (meter.b - meter.a)*1p
        let s_ref = pin.fb - pin.ref

        * each skew against the reference cycle, as read at the pins
        * A skew that is not on its side of the reference fails the figure.
        let j = 1
        while j lt 5
          let skew = 1p
          if j eq 2
            let skew = 2p
          end
          if j eq 3
            let skew = 5p
          end
          if j eq 4
            let skew = 10p
          end
          let t_start = 10n*(2*j)
          let t_end = t_start + 10n
          meas tran meter.a find v(charge) at=$&t_start
          meas tran meter.b find v(charge) at=$&t_end
          meas tran pin.ref when v(ref)=$&half rise=1 td=$&t_start
          meas tran pin.fb when v(fb)=$&half rise=1 td=$&t_start
          let s_skew = pin.fb - pin.ref - s_ref
          let q_cycle = (meter.b - meter.a)*1p
          if s_skew le 0
            let dead_zone = 1n
          else
            let ratio = (q_cycle - q_ref)/(i_up*s_skew)
            if (ratio lt 0.5) and (skew gt dead_zone)
              let dead_zone = skew
            end
          end
          let t_start = t_end + 10n
          meas tran meter.c find v(charge) at=$&t_start
          meas tran pin.ref when v(ref)=$&half rise=1 td=$&t_end
          meas tran pin.fb when v(fb)=$&half rise=1 td=$&t_end
          let s_skew = s_ref - (pin.fb - pin.ref)
          let q_cycle = (meter.c - meter.b)*1p
          if s_skew le 0
            let dead_zone = 1n
          else
            let ratio = (q_ref - q_cycle)/(i_dn*s_skew)
            if (ratio lt 0.5) and (skew gt dead_zone)
              let dead_zone = skew
            end
          end
          let j = j + 1
        end

        alterparam sk0 = 10p
        alterparam sk1 = -10p
        alterparam sk2 = 1p
        alterparam sk3 = -1p
        alterparam sk4 = 2p
        alterparam sk5 = -2p
        alterparam sk6 = 5p
        alterparam sk7 = -5p
        alterparam sk8 = 10p
        alterparam sk9 = -10p
      end
    end

    let point = point + 1
  end
  let code_index = code_index + 1
end

* figures
let static_phase_error_ps = spe_worst*1e12
let static_phase_error_signed_ps = spe_signed*1e12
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
echo static_phase_error_signed_ps = $&static_phase_error_signed_ps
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
