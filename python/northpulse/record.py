"""Record definition shared by the benches, the model and the parameter runs."""

# Clock
PERIOD_NS = 50.0
HIGH_NS = 24.9

# Power-up reset, then the record: the first DISCARD decisions are dropped
RESET_CYCLES = 10
RECORD = 160
DISCARD = 32
KEPT = RECORD - DISCARD

# Duties of the 12/16 - 4/16 difference
DUTY_HIGH = 12
DUTY_LOW = 4
