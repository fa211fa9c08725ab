# di_lsup_x1 layout

from layout import lsup

SITES = 21

# Device sizes
PULL_DOWN_W, OUT_N_W = 1900, 1000
CROSS_W, OUT_P_W = 300, 580
OUT_P_FINGERS, OUT_N_FINGERS = 2, 1

SIZES = lsup.Sizes(PULL_DOWN_W, CROSS_W, OUT_P_W, OUT_N_W, OUT_P_FINGERS, OUT_N_FINGERS)


def draw(cell):
    return lsup.draw(cell, SIZES)
