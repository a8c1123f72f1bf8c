BOWRA preset ladder stepping through mid, low and high taps

vvdd vdd 0 {vdd}
vsupply vdd vdd_preset 0

* codes: mid with bypass at 20 ns, low at 720 ns, high at 1390 ns, off at 2060 ns
vsel1 sel1_drive 0 pwl(0 0 720n 0 720.1n {vdd} 2060n {vdd} 2060.1n 0)
vsel0 sel0_drive 0 pwl(0 0 20n 0 20.1n {vdd} 720n {vdd} 720.1n 0 1390n 0 1390.1n {vdd} 2060n {vdd} 2060.1n 0)
vbypass bypass_drive 0 pwl(0 0 20n 0 20.1n {vdd} 2060n {vdd} 2060.1n 0)
rsel1 sel1_drive sel1 1k
rsel0 sel0_drive sel0 1k
rbypass bypass_drive bypass 1k

xdut vdd_preset 0 sel1 sel0 bypass vctrl vz preset
xfilter vctrl vz 0 lpf

* the rest of vctrl as in calibration: pump disabled, ring running in band 15, its slowest
vlow low_drive 0 0
vhigh high_drive 0 {vdd}
rpd low_drive pd 1k
rref low_drive ref 1k
rfb low_drive fb 1k
rpfd_en low_drive pfd_en 1k
rpump_en low_drive pump_en 1k
rcode2 low_drive code2 1k
rcode1 low_drive code1 1k
rcode0 low_drive code0 1k
rband3 high_drive band3 1k
rband2 high_drive band2 1k
rband1 high_drive band1 1k
rband0 high_drive band0 1k
xbias vdd 0 pd iref_pump iref_amp iref_ring bias
xpfd_pump vdd 0 ref fb pfd_en pump_en code2 code1 code0 iref_pump iref_amp vctrl pwin pfd_pump
xring vdd 0 vctrl band3 band2 band1 band0 iref_ring pd bypass ring_out ring

* routing between the cells, as estimated in bowra_top
cw_vctrl vctrl 0 15f
cw_ring_out ring_out 0 12f

.ic v(vctrl)=0 v(vz)=0

.control
set num_threads=1
option method=trap klu
tran 0.1n 2300n
linearize

let scale = v(vdd)[0] / 1.2
let ideal_mid = 0.575 * scale
let ideal_low = 0.40 * scale
let ideal_high = 0.75 * scale

* 64-cycle count windows after a 6-cycle wait for mid with bypass and 3 cycles for the trim taps
let avg_mid = mean(v(vctrl)[800,7200])
let avg_low = mean(v(vctrl)[7500,13900])
let avg_high = mean(v(vctrl)[14200,20600])

* settling to within 1 mV of the value each window ends on
let final_mid = mean(v(vctrl)[6560,7200])
let final_low = mean(v(vctrl)[13260,13900])
let final_high = mean(v(vctrl)[19960,20600])
let segment_mid = (time gt 20n) and (time lt 720n)
let segment_low = (time gt 720n) and (time lt 1390n)
let segment_high = (time gt 1390n) and (time lt 2060n)
let settle_mid = vecmax(time * segment_mid * (abs(v(vctrl) - final_mid) gt 1m)) - 20n
let settle_low = vecmax(time * segment_low * (abs(v(vctrl) - final_low) gt 1m)) - 720n
let settle_high = vecmax(time * segment_high * (abs(v(vctrl) - final_high) gt 1m)) - 1390n

let error_mid = abs(avg_mid - ideal_mid)
let error_low = abs(avg_low - ideal_low)
let error_high = abs(avg_high - ideal_high)

let settle = 0
if settle_mid gt settle
  let settle = settle_mid
end
if settle_low gt settle
  let settle = settle_low
end
if settle_high gt settle
  let settle = settle_high
end
let tap_error = error_mid
if error_low gt tap_error
  let tap_error = error_low
end
if error_high gt tap_error
  let tap_error = error_high
end

let settle_ns = settle * 1e9
let tap_error_mv = tap_error * 1e3
let span_error_pct = ((avg_high - avg_low) / (0.35 * scale) - 1) * 100
let ladder_on_ua = mean(i(vsupply)[800,7200]) * 1e6
let ladder_off_ua = abs(mean(i(vsupply)[21500,23000])) * 1e6
print settle_ns tap_error_mv span_error_pct ladder_on_ua ladder_off_ua
.endc
.end
