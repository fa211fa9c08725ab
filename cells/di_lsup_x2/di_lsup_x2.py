# di_lsup_x2 layout

from layout import lsup

SITES = 32

# Device sizes, per finger
PULL_DOWN_W, OUT_N_W = 1900, 1000
CROSS_W, OUT_P_W = 300, 580
OUT_P_FINGERS, OUT_N_FINGERS = 4, 2
PULL_DOWN_FINGERS, CROSS_FINGERS, INVERTER_FINGERS = 2, 2, 2

SIZES = lsup.Sizes(PULL_DOWN_W, CROSS_W, OUT_P_W, OUT_N_W, OUT_P_FINGERS, OUT_N_FINGERS,
                   PULL_DOWN_FINGERS, CROSS_FINGERS, INVERTER_FINGERS)


def draw(cell):
    return lsup.draw(cell, SIZES)
