# di_iso_lo_x1 layout

from layout import iso
from layout.iso import GATE, HIGH_Y, N_GATE_TOP, PASS_GATE

SITES = 10

# Gate columns right of the transmission gate, the output inverter at the right edge
CLAMP_GATE, BUF_GATE, OUT_GATE = 2555, 3140, 4265

# Diffusion contact columns. The clamp shares the VSS column of the X inverter.
VSS2, VDD2, XB_COLUMN, OUT_SUPPLY, Y_COLUMN = 2845, 2885, 3395, 4010, 4520


def draw(cell):
    # Inputs, with the A bar short of the VDD column of the X inverter
    x_n = iso.draw_inputs(cell, a_stop=VDD2)

    # Clamp from X to VSS, gated by ISO from the strap over the band
    cell.nmos("MN_clamp", 500, CLAMP_GATE)
    cell.poly(PASS_GATE + GATE, HIGH_Y - 150, CLAMP_GATE + GATE, HIGH_Y - 20)
    cell.poly(CLAMP_GATE - GATE, N_GATE_TOP - 10, CLAMP_GATE + GATE, HIGH_Y - 20)

    # X and output inverters
    xb_n = iso.draw_buffer(cell, "buf", BUF_GATE, BUF_GATE - 185, VSS2, VDD2, XB_COLUMN, x_n)
    iso.draw_output(cell, OUT_GATE, OUT_SUPPLY, Y_COLUMN, xb_n)
