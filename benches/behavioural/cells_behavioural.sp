* behavioural stand-ins with the ports of the transistor cells, for the block-by-block swap

* soft logic, levels taken from the supply
.func logic_above(x, fraction, supply) {0.5*(1+tanh((x-fraction*supply)/(0.05*supply)))}
.func logic_high(x, supply) {logic_above(x, 0.5, supply)}
.func count_above(x, level) {0.5*(1+tanh((x-level)/0.05))}

* tristate PFD, two master-slave flip-flops with D tied high and a delayed reset
* The masters open below a quarter of the supply and the slaves above half, so the two halves
* never conduct together and a falling clock cannot set a flip-flop.
.subckt pfd_behavioural vdd vss ref fb en up upb dn dnb pwin
.param delay=200p g=1m c=5f
bsupply supply vss v={v(vdd,vss)}

bup_master vss up_master i={g*(v(supply)*(1-logic_high(v(reset,vss), v(supply)))*(1-logic_above(v(ref,vss), 0.25, v(supply))+logic_above(v(ref,vss), 0.25, v(supply))*logic_high(v(up_master,vss), v(supply)))-v(up_master,vss))}
bup_q vss up_q i={g*(v(supply)*(1-logic_high(v(reset,vss), v(supply)))*(logic_high(v(ref,vss), v(supply))*logic_high(v(up_master,vss), v(supply))+(1-logic_high(v(ref,vss), v(supply)))*logic_high(v(up_q,vss), v(supply)))-v(up_q,vss))}
bdn_master vss dn_master i={g*(v(supply)*(1-logic_high(v(reset,vss), v(supply)))*(1-logic_above(v(fb,vss), 0.25, v(supply))+logic_above(v(fb,vss), 0.25, v(supply))*logic_high(v(dn_master,vss), v(supply)))-v(dn_master,vss))}
bdn_q vss dn_q i={g*(v(supply)*(1-logic_high(v(reset,vss), v(supply)))*(logic_high(v(fb,vss), v(supply))*logic_high(v(dn_master,vss), v(supply))+(1-logic_high(v(fb,vss), v(supply)))*logic_high(v(dn_q,vss), v(supply)))-v(dn_q,vss))}
cup_master up_master vss {c}
cup_q up_q vss {c}
cdn_master dn_master vss {c}
cdn_q dn_q vss {c}

* reset when both are up or en is low
* The delay is a matched 50 ohm line, so the gate drives twice the supply to land it at the far end.
breset_gate reset_near_drive vss v={2*v(supply)*(1-(1-logic_high(v(up_q,vss), v(supply))*logic_high(v(dn_q,vss), v(supply)))*logic_high(v(en,vss), v(supply)))}
rreset_source reset_near_drive reset_near 50
treset reset_near vss reset vss z0=50 td={delay}
rreset_load reset vss 50

* outputs through 100 ohm
bup_out up_drive vss v={v(supply)*logic_high(v(up_q,vss), v(supply))}
bupb_out upb_drive vss v={v(supply)*(1-logic_high(v(up_q,vss), v(supply)))}
bdn_out dn_drive vss v={v(supply)*logic_high(v(dn_q,vss), v(supply))}
bdnb_out dnb_drive vss v={v(supply)*(1-logic_high(v(dn_q,vss), v(supply)))}
rup up_drive up 100
rupb upb_drive upb 100
rdn dn_drive dn 100
rdnb dnb_drive dnb 100

* The phase window is not modelled, so pwin is held high.
rpwin vdd pwin 1k

* input loads
cref ref vss 5f
cfb fb vss 5f
cen en vss 2f
.ends pfd_behavioural

* pump, 16*1.17^code uA switched by up and dn, falling off within rail of either supply
.subckt pump_behavioural vdd vss up upb dn dnb en code2 code1 code0 iref_pump iref_amp out
.param rail=0.1 cout=50f
bsupply supply vss v={v(vdd,vss)}
bcode code vss v={4*logic_high(v(code2,vss), v(supply))+2*logic_high(v(code1,vss), v(supply))+logic_high(v(code0,vss), v(supply))}
bpump vss out i={16u*exp(v(code)*ln(1.17))*logic_high(v(en,vss), v(supply))*(logic_high(v(up,vss), v(supply))*tanh(max(v(vdd,out), 0)/rail)-logic_high(v(dn,vss), v(supply))*tanh(max(v(out,vss), 0)/rail))}

* Stand in for the real cell's load on vctrl and for its reference diodes, which hold the
* bias cell's sinks near the supply.
cout out vss {cout}
riref_pump vdd iref_pump 50k
riref_amp vdd iref_amp 50k

* input loads
cup up vss 5f
cupb upb vss 5f
cdn dn vss 5f
cdnb dnb vss 5f
.ends pump_behavioural

* ring as a phase integrator, f = fmid(band) + kvco(band)*(vctrl - vmid)
* The deviation node holds the phase lead on a steady center frequency in cycles (1 F
* integrates hertz into cycles), which keeps it small enough for reltol to hold a fraction of a ps.
.subckt ring_behavioural vdd vss vctrl band2 band1 band0 iref_ring pd out
.param center=1e9 vmid=0.575 start=0 sharpness=0.1 cin=50f
+ fmid0=1.0e9 fmid1=1.0e9 fmid2=1.0e9 fmid3=1.0e9 fmid4=1.0e9 fmid5=1.0e9 fmid6=1.0e9 fmid7=1.0e9
+ kvco0=1.2e9 kvco1=1.2e9 kvco2=1.2e9 kvco3=1.2e9 kvco4=1.2e9 kvco5=1.2e9 kvco6=1.2e9 kvco7=1.2e9
bsupply supply vss v={v(vdd,vss)}
bbit2 bit2 vss v={logic_high(v(band2,vss), v(supply))}
bbit1 bit1 vss v={logic_high(v(band1,vss), v(supply))}
bbit0 bit0 vss v={logic_high(v(band0,vss), v(supply))}
brun run vss v={1-logic_high(v(pd,vss), v(supply))}

* band tables, one product of bits for each band
bfmid fmid vss v={(1-v(bit2))*(1-v(bit1))*(1-v(bit0))*fmid0+(1-v(bit2))*(1-v(bit1))*v(bit0)*fmid1
+ +(1-v(bit2))*v(bit1)*(1-v(bit0))*fmid2+(1-v(bit2))*v(bit1)*v(bit0)*fmid3
+ +v(bit2)*(1-v(bit1))*(1-v(bit0))*fmid4+v(bit2)*(1-v(bit1))*v(bit0)*fmid5
+ +v(bit2)*v(bit1)*(1-v(bit0))*fmid6+v(bit2)*v(bit1)*v(bit0)*fmid7}
bkvco kvco vss v={(1-v(bit2))*(1-v(bit1))*(1-v(bit0))*kvco0+(1-v(bit2))*(1-v(bit1))*v(bit0)*kvco1
+ +(1-v(bit2))*v(bit1)*(1-v(bit0))*kvco2+(1-v(bit2))*v(bit1)*v(bit0)*kvco3
+ +v(bit2)*(1-v(bit1))*(1-v(bit0))*kvco4+v(bit2)*(1-v(bit1))*v(bit0)*kvco5
+ +v(bit2)*v(bit1)*(1-v(bit0))*kvco6+v(bit2)*v(bit1)*v(bit0)*kvco7}

* phase
bdeviation vss deviation i={v(run)*(v(fmid)+v(kvco)*(v(vctrl,vss)-vmid))-center}
cdeviation deviation vss 1

* Rising edges fall on whole cycles. The edge is a tanh of a sine rather than a ramp, so the
* timestep control sees it through the output capacitance.
bout out_drive vss v={v(supply)*v(run)*0.5*(1+tanh(sin(6.283185307179586*(center*(time-start)+v(deviation)))/sharpness))}
rout out_drive out 100
cout out vss 10f

* stand-in for the V-to-I's gate load, and the reference diode for the bias cell's sink
cvctrl vctrl vss {cin}
riref_ring vdd iref_ring 25k
.ends ring_behavioural

* divider, counting clk rising edges at one volt a count
* rst clears the count to 0, and from there it runs 1, 2 ... N, N+1, 2, 3 ... with fb high at N and
* N+1. The first fb edge then comes N edges after rst falls, every later one N edges after the last,
* and the pulse is two cycles wide, as in the transistor cell.
* The latch gates are linear in clk and the latches settle in about 50 ps, longer than a 20 ps
* time step. With sharp gates every fb edge landed on a time point, and the phase error moved in
* steps of exactly one time step. The master loads the rounded count plus one, because with
* unrounded counts a small shortfall in each step added up over the run.
.subckt fbdiv_behavioural vdd vss clk n3 n2 n1 n0 rst fb
.param g=1m c=50f
bsupply supply vss v={v(vdd,vss)}
bratio ratio vss v={8*logic_high(v(n3,vss), v(supply))+4*logic_high(v(n2,vss), v(supply))+2*logic_high(v(n1,vss), v(supply))+logic_high(v(n0,vss), v(supply))}
bclear clear vss v={logic_high(v(rst,vss), v(supply))}

* master loads the next count while clk is below a quarter of the supply, the count follows it
* while clk is above half
bmaster_gate master_gate vss v={min(max(1-4*v(clk,vss)/v(supply), 0), 1)}
bcount_gate count_gate vss v={min(max(2*v(clk,vss)/v(supply)-1, 0), 1)}
bmaster vss master i={g*((1-v(clear))*v(master_gate)*(floor(v(count)+0.5)+1-v(ratio)*count_above(floor(v(count)+0.5), v(ratio)+0.5)-v(master))-v(clear)*v(master))}
bcount vss count i={g*((1-v(clear))*v(count_gate)*(v(master)-v(count))-v(clear)*v(count))}
cmaster master vss {c}
ccount count vss {c}

* output, high from count N on
bfb fb_drive vss v={v(supply)*min(max(v(count)-v(ratio)+1, 0), 1)}
rfb fb_drive fb 100

* clock input load
cclk clk vss 5f
.ends fbdiv_behavioural
