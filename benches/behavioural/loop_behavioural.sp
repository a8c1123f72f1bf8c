* BOWRA loop on behavioural PFD, pump, ring and divider around the lpf cell

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../circuits/lpf.spice
.temp 25
.param vdd=1.2

* loop plan
.param fref=100e6 ndiv=10 f0=1e9 kvco=1.2e9 vlock=0.575 icp=32e-6
.param treset=200p

* phase step at the start
.param tfirst=2n terror=1n

* behavioural detail
.param vsoft={0.05*vdd} glatch=1m clatch=5f vrail=0.1 ramp=0.03

* soft logic and latches
.func above(x, fraction) {0.5*(1+tanh((x-fraction*vdd)/vsoft))}
.func high(x) {above(x, 0.5)}
.func master(clock, state, reset) {(1-high(reset))*(1-above(clock, 0.25)+above(clock, 0.25)*high(state))}
.func slave(clock, data, state, reset) {(1-high(reset))*(high(clock)*high(data)+(1-high(clock))*high(state))}

* square wave of x cycles, high over the first half, edges w cycles wide
.func square(x, w) {max(0, min(1, 0.5+min((x+0.25-floor(x+0.25)-0.25)/w, (0.75-(x+0.25-floor(x+0.25)))/w)))}

vvdd vdd 0 {vdd}

* reference
vref ref_source 0 pulse(0 {vdd} {tfirst} 100p 100p {0.5/fref-100p} {1/fref})
rref ref_source ref 100
cref_load ref 0 5f

* phase detector
* The masters open below a quarter of vdd and the slaves above half, so the two never conduct
* together on a falling clock and a reset flop cannot be set by it.
bup_master 0 up_master i={glatch*(vdd*master(v(ref), v(up_master), v(reset))-v(up_master))}
bup 0 up i={glatch*(vdd*slave(v(ref), v(up_master), v(up), v(reset))-v(up))}
bdn_master 0 dn_master i={glatch*(vdd*master(v(fb), v(dn_master), v(reset))-v(dn_master))}
bdn 0 dn i={glatch*(vdd*slave(v(fb), v(dn_master), v(dn), v(reset))-v(dn))}
cup_master up_master 0 {clatch}
cup up 0 {clatch}
cdn_master dn_master 0 {clatch}
cdn dn 0 {clatch}

* The reset delay is a matched 50 ohm line, so the AND drives twice vdd to land vdd at the far end.
band both 0 v={2*vdd*high(v(up))*high(v(dn))}
rand_source both reset_near 50
treset_line reset_near 0 reset 0 z0=50 td={treset}
rand_load reset 0 50

* pump, with the current falling off within vrail of either rail
bpump 0 vctrl i={icp*(high(v(up))*tanh(max(vdd-v(vctrl), 0)/vrail)-high(v(dn))*tanh(max(v(vctrl), 0)/vrail))}

* filter cell, with the load that pump, ring, preset and wiring will add (0.75 pF in all)
xlpf vctrl vz 0 lpf
cload_vctrl vctrl 0 0.16p

* ring as a phase integrator, placing the first fb edge terror behind the first ref crossing
.param tstart={tfirst+50p+terror}
.func ring_cycles(deviation) {ndiv*fref*(time-tstart)+deviation}
* The deviation node holds the ring's phase lead on N times fref in cycles, because 1 F
* integrates hertz into cycles.
bdeviation 0 deviation i={f0+kvco*(v(vctrl)-vlock)-ndiv*fref}
cdeviation deviation 0 1
bring ring 0 v={vdd*square(ring_cycles(v(deviation)), ramp)}

* divider, high for the first ndiv/2 ring cycles of each count
bfb fb_source 0 v={vdd*square(ring_cycles(v(deviation))/ndiv, ramp/ndiv)}
rfb fb_source fb 100
cfb_load fb 0 5f

.ic v(vctrl)={vlock} v(vz)={vlock} v(deviation)=0
.ic v(up_master)={vdd} v(dn_master)={vdd} v(up)=0 v(dn)=0

* The kit's cap_cmim has 55 mohm in series, a node of femtoseconds on which plain trap rings.
* Damping (xmu) stops that, and a tight trtol keeps the latch edges exact. Either one left at
* its default walks the held error by 2 to 3 ps.
.option method=trap xmu=0.45 trtol=1
.save v(ref) v(fb) v(vctrl) v(vdd)

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1

* Steps of 5 ps keep both ends of every 30 ps edge on its ramp, so the crossings interpolate exactly.
tran 5p 3u 0 5p
.endc

.include phase_error.inc
.end
