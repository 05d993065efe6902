"""Ladse: the estimator table and the measurements that the benches' post scripts make."""

LSB_V = 1.0 / 512          # one LSB of the +-1.0 V differential full scale, volts (1.953 mV)
SIGMAS = (0.45, 0.55, 0.65, 0.75)   # comparator sigma of each table, LSB, by SIGMA_SEL
REPEATS = 15               # repeats of the LSB test
FRAC = 8                   # DOUT steps per LSB (three fractional bits)
DOUT_MAX = 8191            # 13-bit offset binary
