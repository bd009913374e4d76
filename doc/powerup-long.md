# Power-up on a 10 ms supply ramp

Written by `make powerup-long` from the powerup bench on the schematic (`signoff sim signoff/ccia.toml powerup --at ramp=10m --at dip=0`), every line as the run printed it. A run that printed no figures is a failure of this record.

These runs were made before the supply detector lost its switched hysteresis and the timer capacitor grew from 50 um to 57 um square, so the release times below are about 25 % shorter than those of the present design. They have not been repeated on it.

    powerup tt dip=0.0 fbb=0.0 ramp=10m: idd=-6.2014e-06, outavg=0.19837, outpp=0.010665, bias_max_v=0.01175..0.01175, tie_off=0.011696, join_off=0.012453, load_off=0.013075, idd_ua=6.2014, ripple_mv=10.665, error_mv=-1.6275, release_ms=11.696, order_us=756.94, load_ms=13.075
    powerup tt dip=0.0 fbb=1.0 ramp=10m: idd=-6.1985e-06, outavg=0.19832, outpp=0.010158, bias_max_v=0.34557..0.34557, tie_off=0.011695, join_off=0.012452, load_off=0.013074, idd_ua=6.1985, ripple_mv=10.158, error_mv=-1.6769, release_ms=11.695, order_us=756.97, load_ms=13.074
    powerup ss_cold dip=0.0 fbb=0.0 ramp=10m: idd=-4.6195e-06, outavg=0.19935, outpp=0.0092054, bias_max_v=0.022914..0.022914, tie_off=0.011757, join_off=0.012008, load_off=0.012199, idd_ua=4.6195, ripple_mv=9.2054, error_mv=-0.6544, release_ms=11.757, order_us=250.5, load_ms=12.2
    powerup ss_cold dip=0.0 fbb=1.0 ramp=10m: idd=-4.6165e-06, outavg=0.19932, outpp=0.0088119, bias_max_v=0.41857..0.41857, tie_off=0.011758, join_off=0.012008, load_off=0.0122, idd_ua=4.6165, ripple_mv=8.8119, error_mv=-0.6775, release_ms=11.758, order_us=250.6, load_ms=12.2
    powerup ff_hot dip=0.0 fbb=0.0 ramp=10m: idd=-8.5789e-06, outavg=0.19705, outpp=0.0094244, bias_max_v=0.0028402..0.0028402, tie_off=0.010837, join_off=0.012153, load_off=0.013393, idd_ua=8.5789, ripple_mv=9.4244, error_mv=-2.9495, release_ms=10.837, order_us=1315.8, load_ms=13.393
    powerup ff_hot dip=0.0 fbb=1.0 ramp=10m: idd=-8.6278e-06, outavg=0.19695, outpp=0.0087428, bias_max_v=0.34516, tie_off=0.010837, join_off=0.012153, load_off=0.013393, idd_ua=8.6278, ripple_mv=8.7428, error_mv=-3.0506, release_ms=10.837, order_us=1315.8, load_ms=13.393
