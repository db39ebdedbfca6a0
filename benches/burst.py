"""Overload burst: a 50-bit PRBS7 burst at a higher peak photocurrent inside the normal
0 to 100 uA PRBS7 stream.

Bit k (from t = 0, BIT_PS a bit) carries PRBS7 bit k mod 127; its one-level is the burst's
peak current for BURST_START <= k < BURST_END and the stream's 100 uA elsewhere. Before bit 0
the photocurrent sits at the stream's 50 uA average, so that the operating point starts where
the stream keeps it.
"""

from prbs7 import PERIOD, prbs7_bits

BIT_PS = 2000
EDGE_PS = 100
STREAM_UA = 100
START_UA = 50
PRE_BITS = 32
BURST_BITS = 50
POST_BITS = 80
BURST_START = PRE_BITS
BURST_END = PRE_BITS + BURST_BITS
TOTAL_BITS = BURST_END + POST_BITS
# bits before the burst whose levels and phase describe the undisturbed stream: after the
# opening run of seven ones, and two bits clear of the burst
STREAM_FIRST = 8
STREAM_LAST = PRE_BITS - 3


def bit(index):
    return prbs7_bits()[index % PERIOD]


def in_burst(index):
    return BURST_START <= index < BURST_END
