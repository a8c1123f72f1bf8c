BOWRA bias start-up and reference currents

* supply ramp from zero
vvdd vdd 0 pwl(0 0 100n {vdd})
vsupply vdd vdd_bias 0

* power down, released from the start and asserted at 600 ns
vpd pd_drive 0 pwl(0 0 600n 0 600.1n {vdd})
rpd pd_drive pd 1k

xdut vdd_bias 0 pd iref_pump iref_amp iref_ring bias

* user loads, the diode-connected PMOS of the pump, its amplifier and the ring
vsense_pump vdd load_pump 0
xload_pump iref_pump iref_pump load_pump load_pump sg13_lv_pmos w=0.5u l=1u ng=1 m=24 as=0.145p ad=0.145p ps=1.58u pd=1.58u
vsense_amp vdd load_amp 0
xload_amp iref_amp iref_amp load_amp load_amp sg13_lv_pmos w=2u l=1u ng=1 m=4 as=0.58p ad=0.58p ps=4.58u pd=4.58u
vsense_ring vdd load_ring 0
xload_ring iref_ring iref_ring load_ring load_ring sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* replica of the 15-unit pump resistor, to compare iref_pump*R/vdd with the design's k of 0.2
vreplica replica_top 0 0.25
xreplica1 replica_top r1 0 rppd w=2u l=15.2u b=0
xreplica2 r1 r2 0 rppd w=2u l=15.2u b=0
xreplica3 r2 r3 0 rppd w=2u l=15.2u b=0
xreplica4 r3 r4 0 rppd w=2u l=15.2u b=0
xreplica5 r4 r5 0 rppd w=2u l=15.2u b=0
xreplica6 r5 r6 0 rppd w=2u l=15.2u b=0
xreplica7 r6 r7 0 rppd w=2u l=15.2u b=0
xreplica8 r7 r8 0 rppd w=2u l=15.2u b=0
xreplica9 r8 r9 0 rppd w=2u l=15.2u b=0
xreplica10 r9 r10 0 rppd w=2u l=15.2u b=0
xreplica11 r10 r11 0 rppd w=2u l=15.2u b=0
xreplica12 r11 r12 0 rppd w=2u l=15.2u b=0
xreplica13 r12 r13 0 rppd w=2u l=15.2u b=0
xreplica14 r13 r14 0 rppd w=2u l=15.2u b=0
xreplica15 r14 0 0 rppd w=2u l=15.2u b=0

.control
set num_threads=1
option method=trap
tran 0.1n 900n
linearize

* averages over a settled window and with pd asserted, from a 0.1 ns grid
let ip = mean(i(vsense_pump)[4500,5500])
let ia = mean(i(vsense_amp)[4500,5500])
let ir = mean(i(vsense_ring)[4500,5500])
let isup = mean(i(vsupply)[4500,5500])
let vsup = mean(v(vdd)[4500,5500])
let ioff = mean(i(vsense_pump)[8500,9000]) + mean(i(vsense_amp)[8500,9000]) + mean(i(vsense_ring)[8500,9000]) + mean(i(vsupply)[8500,9000])
let rpump = -0.25 / mean(i(vreplica))

* last time any output is outside 2% of its settled value
let released = time lt 550n
let outside = (abs(i(vsense_pump)/ip - 1) gt 0.02) or (abs(i(vsense_amp)/ia - 1) gt 0.02) or (abs(i(vsense_ring)/ir - 1) gt 0.02)
let startup = vecmax(time * outside * released) - 100n
if startup lt 0
  let startup = 0
end

let iref_pump_ua = ip * 1e6
let iref_amp_ua = ia * 1e6
let iref_ring_ua = ir * 1e6
let startup_ns = startup * 1e9
let ratio_pump_per_vdd = ip * 1e6 / vsup
let pump_k_error_pct = (ip * rpump / vsup / 0.2 - 1) * 100
let bias_power_uw = isup * vsup * 1e6
let off_current_ua = abs(ioff) * 1e6
print iref_pump_ua iref_amp_ua iref_ring_ua startup_ns ratio_pump_per_vdd pump_k_error_pct bias_power_uw off_current_ua
.endc
.end
