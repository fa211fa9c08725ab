# di_iso_hi_x1 layout

from layout import iso
from layout.cell import GATE_JOIN, LV_GATE, P_BOTTOM
from layout.iso import CONTACT_OFFSET, LOW_STRAP, PASS_GATE

SITES = 10
CLAMP_W = 750

# Gate columns
CLAMP_GATE, BUF_GATE, OUT_GATE = 2555, 3140, 4265

# Diffusion contact columns. The clamp shares the VDD column of the X inverter. The inverter's NMOS
# stands alone, so its VSS column sits 40 nm further right, 0.07 um (Cnt.c) inside its diffusion.
VSS2, VDD2, XB_COLUMN, OUT_SUPPLY, Y_COLUMN = 2885, 2845, 3395, 4010, 4520


def draw(cell):
    # Draw the inputs
    x_n = iso.draw_inputs(cell, a_stop=VDD2)

    # Clamp X to VDD
    cell.pmos("MP_clamp", CLAMP_W, CLAMP_GATE)
    cell.poly(PASS_GATE + LV_GATE, LOW_STRAP[0], CLAMP_GATE + LV_GATE, LOW_STRAP[1])
    cell.poly(CLAMP_GATE - LV_GATE, LOW_STRAP[0], CLAMP_GATE + LV_GATE, P_BOTTOM - GATE_JOIN)

    # Draw X and output inverters
    xb_n = iso.draw_buffer(cell, "buf", BUF_GATE, BUF_GATE - CONTACT_OFFSET, VSS2, VDD2, XB_COLUMN, x_n)
    iso.draw_output(cell, OUT_GATE, OUT_SUPPLY, Y_COLUMN, xb_n)
