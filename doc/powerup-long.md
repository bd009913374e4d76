# Power-up on a 10 ms supply ramp

Written by `make powerup-long` from the powerup and startup benches with the drawn core extracted and the other blocks schematic (`signoff sim signoff/ccia.toml powerup --at ramp=10m --at dip=0` and `signoff sim signoff/ccia.toml startup --at ramp=10m`), every line as the runs printed it. A run that printed no figures is a failure of this record.

    powerup tt dip=0.0 fbb=0.0 ramp=10m: idd=-6.5605e-06, outavg=0.19835, outpp=0.0093686, bias_max_v=0.016289..0.016289, tie_off=0.012256, join_off=0.013237, load_off=0.014044, idd_ua=6.5605, ripple_mv=9.3686, error_mv=-1.6493, release_ms=12.256, order_us=980.61, load_ms=14.044
    powerup tt dip=0.0 fbb=1.0 ramp=10m: idd=-6.5577e-06, outavg=0.1983, outpp=0.0087873, bias_max_v=0.34479..0.34479, tie_off=0.012256, join_off=0.013236, load_off=0.014044, idd_ua=6.5577, ripple_mv=8.7873, error_mv=-1.7013, release_ms=12.256, order_us=980.63, load_ms=14.044
    powerup ss_cold dip=0.0 fbb=0.0 ramp=10m: idd=-4.8947e-06, outavg=0.19933, outpp=0.0045796, bias_max_v=0.030516..0.030516, tie_off=0.012136, join_off=0.012462, load_off=0.012708, idd_ua=4.8947, ripple_mv=4.5796, error_mv=-0.6738, release_ms=12.136, order_us=325.76, load_ms=12.708
    powerup ss_cold dip=0.0 fbb=1.0 ramp=10m: idd=-4.8935e-06, outavg=0.1993, outpp=0.0039993, bias_max_v=0.38624..0.38624, tie_off=0.012141, join_off=0.012467, load_off=0.012713, idd_ua=4.8935, ripple_mv=3.9994, error_mv=-0.6957, release_ms=12.141, order_us=325.73, load_ms=12.713
    powerup ff_hot dip=0.0 fbb=0.0 ramp=10m: idd=-9.0428e-06, outavg=0.19691, outpp=0.0097085, bias_max_v=0.0020761, tie_off=0.011234, join_off=0.012938, load_off=0.014547, idd_ua=9.0428, ripple_mv=9.7086, error_mv=-3.0866, release_ms=11.233, order_us=1704.7, load_ms=14.547
    powerup ff_hot dip=0.0 fbb=1.0 ramp=10m: idd=-9.091e-06, outavg=0.19679, outpp=0.0088959, bias_max_v=0.34006..0.34006, tie_off=0.011235, join_off=0.01294, load_off=0.014548, idd_ua=9.091, ripple_mv=8.8959, error_mv=-3.2062, release_ms=11.235, order_us=1704.7, load_ms=14.548
    startup tt fbb=0.0 ramp=10m: bias_max_v=0.016298, isettled=2.5768e-07, tstart=0.0061879, start_us=6187.9, after_ramp_us=-3812.1
    startup tt fbb=1.0 ramp=10m: bias_max_v=0.33289..0.33289, isettled=2.5768e-07, tstart=0.0061972, start_us=6197.2, after_ramp_us=-3802.8
    startup ss_cold fbb=0.0 ramp=10m: bias_max_v=0.030531..0.030531, isettled=1.9121e-07, tstart=0.0072684, start_us=7268.4, after_ramp_us=-2731.6
    startup ss_cold fbb=1.0 ramp=10m: bias_max_v=0.38625..0.38625, isettled=1.9121e-07, tstart=0.0072894, start_us=7289.4, after_ramp_us=-2710.6
    startup ff_hot fbb=0.0 ramp=10m: bias_max_v=0.00023009..0.00023009, isettled=3.5466e-07, tstart=0.0054983, start_us=5498.3, after_ramp_us=-4501.7
    startup ff_hot fbb=1.0 ramp=10m: bias_max_v=0.29034..0.29034, isettled=3.5466e-07, tstart=0.0054964, start_us=5496.4, after_ramp_us=-4503.6
