PERIOD = 500e-9
FIRST_EDGE = 0.0
READ_DELAY = 240e-9
SAMPLE_LEAD = 8e-9


def edge(n):
    return FIRST_EDGE + n * PERIOD


def read_instant(n):
    return edge(n) + READ_DELAY


def sample_instant(n):
    return edge(n) - SAMPLE_LEAD


# tone bench
TONE_SKIP = 2
TONE_POINTS = 64
TONE_BIN = 15
TONE_EDGES = range(1, 1 + TONE_SKIP + TONE_POINTS)
HARMONICS = range(2, 10)

# step bench
# vin is 1.4 V at the sampling instants of edges 4 to 13 and 0.4 V at all
# others. A long hold keeps hold high for LONG_HOLD, after which the clock
# resumes on the 500 ns grid (edge 13 follows the first), so the record must
# run past 11 us.
SETTLE_DELAY = 180e-9
LONG_HOLD = 2e-6
FINAL_LEAD = 10e-9
STEP_UP_EDGE = edge(4)
STEP_UP_LONG_EDGE = edge(8)
STEP_DOWN_EDGE = edge(14)
STEP_DOWN_LONG_EDGE = edge(18)
SETTLE_BAND = 0.5e-3
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
