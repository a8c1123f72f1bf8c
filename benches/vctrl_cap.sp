BOWRA total capacitance on vctrl with the pump, ring, preset and filter attached

vvdd vdd 0 {vdd}

* static controls through 1 kohm
vlow low_drive 0 0
vhigh high_drive 0 {vdd}
ven en_drive 0 0
vcode code_drive 0 0
rpd low_drive pd 1k
rref low_drive ref 1k
rfb low_drive fb 1k
rpfd_en en_drive pfd_en 1k
rpump_en en_drive pump_en 1k
rcode2 code_drive code2 1k
rcode1 code_drive code1 1k
rcode0 code_drive code0 1k
rband3 low_drive band3 1k
rband2 low_drive band2 1k
rband1 low_drive band1 1k
rband0 low_drive band0 1k
rsel1 low_drive sel1 1k
rsel0 low_drive sel0 1k
rbypass low_drive bypass 1k

xbias vdd 0 pd iref_pump iref_amp iref_ring bias
xpfd_pump vdd 0 ref fb pfd_en pump_en code2 code1 code0 iref_pump iref_amp vctrl pwin pfd_pump
xring vdd 0 vctrl band3 band2 band1 band0 iref_ring pd bypass ring_out ring
xfilter vctrl vz 0 lpf
xpreset vdd 0 sel1 sel0 bypass vctrl vz preset

* routing between the cells, as estimated in bowra_top
cw_vctrl vctrl 0 15f
cw_ring_out ring_out 0 12f

* probe at the control voltage
vprobe vctrl 0 dc 0.575 ac 1

* filter alone, and its drawn C2 alone (keep this geometry equal to xc2 in lpf)
vprobe_filter vctrl_filter 0 dc 0.575 ac 1
xfilter_alone vctrl_filter vz_filter 0 lpf
vprobe_c2 c2_alone 0 dc 0.575 ac 1
xc2_alone c2_alone 0 cap_cmim w=19.18u l=19.18u

.control
set num_threads=1
op
let vdd_level = v(vdd)
set vdd_level = $&vdd_level

* filter's own parasitics at 1 GHz, where the R-C1 branch has vanished
ac lin 1 1g 1g
let c_filter_own = imag(-i(vprobe_filter) + i(vprobe_c2)) / (2*pi*1g)
set c_filter_own = $&c_filter_own

* the rest at 30 MHz, near the filter pole, for pump enable low and high and codes 0 and 7
set c_worst = 0
set c2_drawn = 0
foreach state 0 1 2 3
  if $state eq 1
    alter ven dc = $vdd_level
  end
  if $state eq 2
    alter vcode dc = $vdd_level
  end
  if $state eq 3
    alter ven dc = 0
  end
  ac lin 1 30meg 30meg
  let c_others = imag(-i(vprobe) + i(vprobe_filter)) / (2*pi*30meg)
  let c2_drawn = imag(-i(vprobe_c2)) / (2*pi*30meg)
  let c_state = c2_drawn + $c_filter_own + c_others
  set c2_drawn = $&c2_drawn
  if c_state gt $c_worst
    set c_worst = $&c_state
  end
end

let c_vctrl_total_pf = $c_worst * 1e12
let c_parasitic_pf = ($c_worst - $c2_drawn) * 1e12
print c_vctrl_total_pf c_parasitic_pf
.endc
.end
