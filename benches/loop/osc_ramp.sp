* 0.5 GHz at 0 V to 1.5 GHz at 1 V, a straight line, so the phase has a closed form
vcontrol control 0 pwl(0 {low} {t_start} {low} {t_start + t_ramp} {high} {t_stop} {high})
rcontrol control control_in 1k
elag lag_in 0 control_in 0 1
rlag lag_in lagged 1k
clag lagged 0 {lag / 1k}
aosc lagged clock_d oscillator
.model oscillator d_osc cntl_array=[0 1] freq_array=[0.5e9 1.5e9] duty_cycle=0.5 init_phase=0
+ rise_delay=10p fall_delay=10p
aclock [clock_d] [clock] clock_bridge
.model clock_bridge dac_bridge out_low=0 out_high=1.2 t_rise=40p t_fall=40p
rclock clock 0 1meg

