# di_lsdn_x2 layout

from layout import lsdn

SITES = 10

# Device sizes, per finger
IN_N_W, IN_P_W = 500, 1000
OUT_N_W, OUT_P_W = 740, 1000
IN_FINGERS, OUT_FINGERS = 2, 2


def draw(cell):
    lsdn.draw(cell, IN_N_W, IN_P_W, OUT_N_W, OUT_P_W, in_fingers=IN_FINGERS, out_fingers=OUT_FINGERS)
