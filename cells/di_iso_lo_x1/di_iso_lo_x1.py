# di_iso_lo_x1 layout

from layout import iso
from layout.cell import GATE_JOIN, LV_GATE, N_TOP
from layout.iso import CONTACT_OFFSET, HIGH_STRAP, PASS_GATE

SITES = 10
CLAMP_W = 500

# Gate columns
CLAMP_GATE, BUF_GATE, OUT_GATE = 2555, 3140, 4265

# Diffusion contact columns. The clamp shares the VSS column of the X inverter.
VSS2, VDD2, XB_COLUMN, OUT_SUPPLY, Y_COLUMN = 2845, 2885, 3395, 4010, 4520


def draw(cell):
    # Draw the inputs
    x_n = iso.draw_inputs(cell, a_stop=VDD2)

    # Clamp X to VSS
    cell.nmos("MN_clamp", CLAMP_W, CLAMP_GATE)
    cell.poly(PASS_GATE + LV_GATE, HIGH_STRAP[0], CLAMP_GATE + LV_GATE, HIGH_STRAP[1])
    cell.poly(CLAMP_GATE - LV_GATE, N_TOP + GATE_JOIN, CLAMP_GATE + LV_GATE, HIGH_STRAP[1])

    # Draw X and output inverters
    xb_n = iso.draw_buffer(cell, "buf", BUF_GATE, BUF_GATE - CONTACT_OFFSET, VSS2, VDD2, XB_COLUMN, x_n)
    iso.draw_output(cell, OUT_GATE, OUT_SUPPLY, Y_COLUMN, xb_n)
