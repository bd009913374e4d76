# Power-up on a 10 ms supply ramp

Written by `make powerup-long` from the powerup bench on the schematic (`signoff sim signoff/ccia.toml powerup --at ramp=10m --at dip=0`), every line as the run printed it. A run that printed no figures is a failure of this record.

    powerup tt dip=0.0 fbb=0.0 ramp=10m: idd=-6.119e-06, outavg=0.19821, outpp=0.01027, bias_max_v=0.010345..0.010345, tie_off=0.011696, join_off=0.012453, load_off=0.013075, idd_ua=6.119, ripple_mv=10.27, error_mv=-1.7895, release_ms=11.696, order_us=756.89, load_ms=13.075
    powerup tt dip=0.0 fbb=1.0 ramp=10m: idd=-6.1169e-06, outavg=0.19819, outpp=0.010272, bias_max_v=0.3303..0.3303, tie_off=0.011696, join_off=0.012453, load_off=0.013075, idd_ua=6.1169, ripple_mv=10.272, error_mv=-1.8131, release_ms=11.696, order_us=756.84, load_ms=13.075
    powerup ss_cold dip=0.0 fbb=0.0 ramp=10m: idd=-4.5583e-06, outavg=0.19931, outpp=0.008831, bias_max_v=0.022814, tie_off=0.011757, join_off=0.012008, load_off=0.0122, idd_ua=4.5583, ripple_mv=8.831, error_mv=-0.6887, release_ms=11.757, order_us=250.48, load_ms=12.2
    powerup ss_cold dip=0.0 fbb=1.0 ramp=10m: idd=-4.556e-06, outavg=0.1993, outpp=0.0089542, bias_max_v=0.30922..0.30922, tie_off=0.011758, join_off=0.012008, load_off=0.0122, idd_ua=4.556, ripple_mv=8.9542, error_mv=-0.6967, release_ms=11.758, order_us=250.48, load_ms=12.2
    powerup ff_hot dip=0.0 fbb=0.0 ramp=10m: idd=-8.4653e-06, outavg=0.19689, outpp=0.0088488, bias_max_v=0.0018809..0.0018809, tie_off=0.010835, join_off=0.012151, load_off=0.013391, idd_ua=8.4653, ripple_mv=8.8488, error_mv=-3.1104, release_ms=10.835, order_us=1315.8, load_ms=13.391
    powerup ff_hot dip=0.0 fbb=1.0 ramp=10m: idd=-8.5156e-06, outavg=0.19679, outpp=0.0088852, bias_max_v=0.33623..0.33623, tie_off=0.010834, join_off=0.01215, load_off=0.01339, idd_ua=8.5156, ripple_mv=8.8852, error_mv=-3.2136, release_ms=10.834, order_us=1315.8, load_ms=13.39
