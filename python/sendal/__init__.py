CLOCK_HZ = 24.576e6
PERIOD = 1.0 / CLOCK_HZ
TAPS = 32
# Differential full scale, all-zeros to all-ones, in volts: range A and range B
FULL_SCALE = {0: 1.28, 1: 0.32}
