"""Register addresses and fields of pll_ctrl."""

CTRL, BAND, CP, STATUS, MON_LO, MON_HI, RELOCKS, ID = range(8)

# CTRL
EN, SEL32, START, MON_START, BAND_OVERRIDE, CP_OVERRIDE = (1 << k for k in range(6))

# STATUS
LOCK, LOL, CAL_FAIL, MON_DONE, MON_FLAG = (1 << k for k in range(5))

# sequencer states (STATUS[7:5])
OFF, STARTUP, SEARCH, CLOSE, ACQUIRE, LOCKED, FAIL = range(7)

ID_VALUE = 0x16

CP_DEFAULT = {31: 2, 32: 2}


def state_of(status):
    return (status >> 5) & 7
