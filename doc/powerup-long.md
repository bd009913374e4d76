# Power-up on a 10 ms supply ramp

Written by `make powerup-long` from the powerup bench on the schematic (`signoff sim signoff/ccia.toml powerup --at ramp=10m --at dip=0`), every line as the run printed it. A run that printed no figures is a failure of this record.

    powerup tt dip=0.0 fbb=0.0 ramp=10m: idd=-6.1844e-06, outavg=0.19837, outpp=0.010717, bias_max_v=0.011755..0.011755, tie_off=0.012256, join_off=0.013237, load_off=0.014045, idd_ua=6.1844, ripple_mv=10.717, error_mv=-1.6251, release_ms=12.257, order_us=980.6, load_ms=14.045
    powerup tt dip=0.0 fbb=1.0 ramp=10m: idd=-6.1816e-06, outavg=0.19833, outpp=0.010214, bias_max_v=0.34554..0.34554, tie_off=0.012257, join_off=0.013237, load_off=0.014045, idd_ua=6.1816, ripple_mv=10.214, error_mv=-1.6744, release_ms=12.257, order_us=980.63, load_ms=14.045
    powerup ss_cold dip=0.0 fbb=0.0 ramp=10m: idd=-4.6068e-06, outavg=0.19935, outpp=0.012917, bias_max_v=0.024498..0.024498, tie_off=0.012136, join_off=0.012462, load_off=0.012708, idd_ua=4.6068, ripple_mv=12.917, error_mv=-0.647, release_ms=12.136, order_us=325.92, load_ms=12.708
    powerup ss_cold dip=0.0 fbb=1.0 ramp=10m: idd=-4.6067e-06, outavg=0.19933, outpp=0.012538, bias_max_v=0.41949, tie_off=0.012142, join_off=0.012468, load_off=0.012714, idd_ua=4.6067, ripple_mv=12.538, error_mv=-0.6684, release_ms=12.142, order_us=325.77, load_ms=12.714
    powerup ff_hot dip=0.0 fbb=0.0 ramp=10m: idd=-8.5399e-06, outavg=0.19705, outpp=0.0093981, bias_max_v=0.001782..0.001782, tie_off=0.011232, join_off=0.012937, load_off=0.014546, idd_ua=8.5399, ripple_mv=9.3981, error_mv=-2.9502, release_ms=11.232, order_us=1704.7, load_ms=14.546
    powerup ff_hot dip=0.0 fbb=1.0 ramp=10m: idd=-8.5889e-06, outavg=0.19695, outpp=0.008747, bias_max_v=0.34548..0.34548, tie_off=0.011234, join_off=0.012939, load_off=0.014547, idd_ua=8.5889, ripple_mv=8.747, error_mv=-3.0519, release_ms=11.234, order_us=1704.7, load_ms=14.547
