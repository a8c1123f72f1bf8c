* everything on vctrl in bowra_top with the filter floating, started as the ten-cycle run starts

vvdd vdd 0 pwl(0 0 {t_ramp} {vdd})
rpd pd 0 1k

* The bench holds vctrl through 100 ohm until the supply and bias are up and then lifts the resistor
* (alter). With only .ic, the preset's switches conduct while vdd is near zero and drained 56 mV at tt,
* more from a higher start, so no start reached the target.
vpre pre 0 {vstart}
rpre pre vctrl 100

xbias vdd 0 pd iref_pump iref_amp iref_ring bias

* The PFD sees no edges, so the pump only sees its enable. The ring runs, because its V-to-I's gate
* charge on vctrl depends on it.
rref_low ref 0 1k
rfb_low fb 0 1k
xpfd_pump vdd 0 ref fb pfd_en pump_en code2 code1 code0 iref_pump iref_amp vctrl pwin pfd_pump
xlpf vctrl vz 0 lpf
xpreset vdd 0 sel1 sel0 bypass vctrl vz preset
xring vdd 0 vctrl band3 band2 band1 band0 iref_ring pd bypass ring_out ring

cw_vctrl vctrl 0 15f
cw_ring_out ring_out 0 12f
cw_iref_pump iref_pump 0 8f
cw_iref_amp iref_amp 0 8f
cw_iref_ring iref_ring 0 8f

.options method=trap klu
