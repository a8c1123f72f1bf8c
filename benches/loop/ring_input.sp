* the ring's load on vctrl at one control voltage, as the loop holds it (bypass low)

vvdd vdd 0 {vdd}
xbias vdd 0 pd iref_pump iref_amp iref_ring bias
xload_pump iref_pump iref_pump vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
xload_amp iref_amp iref_amp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* static controls through 1 kohm
vband3 band3_drive 0 {band3 * vdd}
rband3 band3_drive band3 1k
vband2 band2_drive 0 {band2 * vdd}
rband2 band2_drive band2 1k
vband1 band1_drive 0 {band1 * vdd}
rband1 band1_drive band1 1k
vband0 band0_drive 0 {band0 * vdd}
rband0 band0_drive band0 1k
vlow low_drive 0 0
rpd low_drive pd 1k
rbypass low_drive bypass 1k

xring vdd 0 vctrl band3 band2 band1 band0 iref_ring pd bypass ring_out ring
cw_ring_out ring_out 0 12f

vprobe vctrl 0 dc {level} ac 0

.control
op
let input_current = -i(vprobe)
echo input_current $&input_current
alter vprobe ac=1
ac lin 1 30meg 30meg
let input_cap = -imag(i(vprobe)) / (2 * pi * 30e6)
echo input_cap $&input_cap
.endc
.end
