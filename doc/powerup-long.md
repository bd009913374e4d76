# Power-up on a 10 ms supply ramp

Written by `make powerup-long` from the powerup and startup benches with the drawn core extracted and the other blocks schematic (`signoff sim signoff/ccia.toml powerup --at ramp=10m --at dip=0` and `signoff sim signoff/ccia.toml startup --at ramp=10m`), every line as the runs printed it. A run that printed no figures is a failure of this record.

    powerup tt dip=0.0 fbb=0.0 ramp=10m: idd=-6.1867e-06, outavg=0.19838, outpp=0.01126, bias_max_v=0.01536..0.01536, tie_off=0.012256, join_off=0.013237, load_off=0.014045, idd_ua=6.1867, ripple_mv=11.26, error_mv=-1.6211, release_ms=12.257, order_us=980.61, load_ms=14.045
    powerup tt dip=0.0 fbb=1.0 ramp=10m: idd=-6.1837e-06, outavg=0.19833, outpp=0.010571, bias_max_v=0.34549..0.34549, tie_off=0.012257, join_off=0.013237, load_off=0.014045, idd_ua=6.1837, ripple_mv=10.572, error_mv=-1.6721, release_ms=12.257, order_us=980.63, load_ms=14.045
    powerup ss_cold dip=0.0 fbb=0.0 ramp=10m: idd=-4.6089e-06, outavg=0.19934, outpp=0.012969, bias_max_v=0.030173..0.030173, tie_off=0.012136, join_off=0.012462, load_off=0.012708, idd_ua=4.6089, ripple_mv=12.969, error_mv=-0.6589, release_ms=12.136, order_us=325.85, load_ms=12.708
    powerup ss_cold dip=0.0 fbb=1.0 ramp=10m: idd=-4.6084e-06, outavg=0.19932, outpp=0.012484, bias_max_v=0.38589..0.38589, tie_off=0.012142, join_off=0.012468, load_off=0.012714, idd_ua=4.6085, ripple_mv=12.484, error_mv=-0.677, release_ms=12.142, order_us=325.9, load_ms=12.714
    powerup ff_hot dip=0.0 fbb=0.0 ramp=10m: idd=-8.5423e-06, outavg=0.19703, outpp=0.0094785, bias_max_v=0.0020504..0.0020504, tie_off=0.011232, join_off=0.012937, load_off=0.014546, idd_ua=8.5423, ripple_mv=9.4785, error_mv=-2.973, release_ms=11.232, order_us=1704.7, load_ms=14.546
    powerup ff_hot dip=0.0 fbb=1.0 ramp=10m: idd=-8.5905e-06, outavg=0.19691, outpp=0.0086472, bias_max_v=0.34027..0.34027, tie_off=0.011234, join_off=0.012939, load_off=0.014548, idd_ua=8.5905, ripple_mv=8.6471, error_mv=-3.0865, release_ms=11.234, order_us=1704.7, load_ms=14.548
    startup tt fbb=0.0 ramp=10m: bias_max_v=0.015378..0.015378, isettled=2.5768e-07, tstart=0.0061879, start_us=6187.9, after_ramp_us=-3812.1
    startup tt fbb=1.0 ramp=10m: bias_max_v=0.33347..0.33347, isettled=2.5768e-07, tstart=0.0061983, start_us=6198.3, after_ramp_us=-3801.7
    startup ss_cold fbb=0.0 ramp=10m: bias_max_v=0.030195..0.030195, isettled=1.9121e-07, tstart=0.0072681, start_us=7268.1, after_ramp_us=-2731.9
    startup ss_cold fbb=1.0 ramp=10m: bias_max_v=0.3859..0.3859, isettled=1.9121e-07, tstart=0.0072874, start_us=7287.4, after_ramp_us=-2712.6
    startup ff_hot fbb=0.0 ramp=10m: bias_max_v=0.00019841..0.00019841, isettled=3.5466e-07, tstart=0.0054985, start_us=5498.5, after_ramp_us=-4501.5
    startup ff_hot fbb=1.0 ramp=10m: bias_max_v=0.29033..0.29033, isettled=3.5466e-07, tstart=0.005497, start_us=5497, after_ramp_us=-4503
