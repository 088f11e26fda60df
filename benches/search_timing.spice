* power-up and search timing of the calibrate and dac_settle benches
.param supply_ramp = 1u
.param clock_first = 5u
.param clock_period = 10u
.param reset_release = 12u
.param start_rise = 20u
