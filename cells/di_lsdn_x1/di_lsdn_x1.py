# di_lsdn_x1 layout

from layout import lsdn

SITES = 7

# Device sizes
IN_N_W, IN_P_W = 500, 1000
OUT_N_W, OUT_P_W = 740, 1000


def draw(cell):
    lsdn.draw(cell, IN_N_W, IN_P_W, OUT_N_W, OUT_P_W)
