# di_iso_hi_x1 layout

from layout import iso
from layout.iso import GATE, LOW_Y, P_GATE_BOTTOM, PASS_GATE

SITES = 10

# Gate columns right of the transmission gate, the output inverter at the right edge
CLAMP_GATE, BUF_GATE, OUT_GATE = 2555, 3140, 4265

# Diffusion contact columns. The clamp shares the VDD column of the X inverter; the inverter's NMOS
# stands alone, so its VSS column sits 40 nm further right, 0.07 um (Cnt.c) inside its diffusion.
VSS2, VDD2, XB_COLUMN, OUT_SUPPLY, Y_COLUMN = 2885, 2845, 3395, 4010, 4520


def draw(cell):
    # Inputs, with the A bar short of the VDD column of the X inverter
    x_n = iso.draw_inputs(cell, a_stop=VDD2)

    # Clamp from VDD to X, its gate run down the band to the ISO_N strap
    cell.pmos("MP_clamp", 750, CLAMP_GATE)
    cell.poly(PASS_GATE + GATE, LOW_Y - 150, CLAMP_GATE + GATE, LOW_Y - 20)
    cell.poly(CLAMP_GATE - GATE, LOW_Y - 150, CLAMP_GATE + GATE, P_GATE_BOTTOM + 10)

    # X and output inverters
    xb_n = iso.draw_buffer(cell, "buf", BUF_GATE, BUF_GATE - 185, VSS2, VDD2, XB_COLUMN, x_n)
    iso.draw_output(cell, OUT_GATE, OUT_SUPPLY, Y_COLUMN, xb_n)
