# Isolation cell layout

from .cell import CONTACT, LV_GATE, METAL1_END, METAL1_SPACE, N_TOP, P_BOTTOM

GATE = LV_GATE

# Gate columns of the ISO inverter and the transmission gate. The left margin leaves the ISO_N
# bar room for a Via1 at every Metal2 track phase.
ISO_GATE, PASS_GATE = 955, 2045

# Diffusion contact columns
VSS1, ISO_COLUMN, A_COLUMN, X_COLUMN = 700, 1210, 1790, 2300
VDD1 = 700

# Gate contacts in the band, and the Metal1 bars of the pins on the Metal2 track rows
LOW_Y, HIGH_Y = 1550, 2080
LOW_BAR = (1570, 1790)
TOP_BAR = (2830, 3050)
CONTACT_TOP = 2600

# Gate poly ends of the two rows
ENDCAP = 180
N_GATE_TOP = N_TOP + ENDCAP
P_GATE_BOTTOM = P_BOTTOM - ENDCAP

# Half the Metal1 space, kept from the cell edge
EDGE = 90


def to_rails(cell, vss=(), vdd=()):
    vss_top = cell.kit.vss_rail[1]
    vdd_bottom = cell.kit.vdd_rail[0]
    for box in vss:
        cell.metal1(box[0], vss_top - 10, box[2], box[3])
    for box in vdd:
        cell.metal1(box[0], box[1], box[2], vdd_bottom + 10)


def strap(cell, lower, upper):
    cell.metal1(lower[0], lower[1], lower[2], upper[3])


def band_gate(cell, x):
    cell.poly(x - GATE, N_GATE_TOP - 10, x + GATE, P_GATE_BOTTOM + 10)


def draw_inputs(cell, a_stop):
    """ISO inverter and transmission gate at the left edge, with the ISO_N and A pins. The A bar
    stops a Metal1 space short of the contact column at a_stop; returns the NMOS contact box of X."""
    iso_n = cell.nmos("MN_iso", 500, ISO_GATE)
    iso_p = cell.pmos("MP_iso", 750, ISO_GATE)
    pass_n = cell.nmos("MN_pass", 500, PASS_GATE)
    pass_p = cell.pmos("MP_pass", 750, PASS_GATE)
    band_gate(cell, ISO_GATE)

    # ISO_N strap from the ISO inverter gate to the pass NMOS, contacted under the ISO_N bar
    cell.poly(ISO_GATE - GATE, LOW_Y - 150, PASS_GATE + GATE, LOW_Y - 20)
    cell.poly(PASS_GATE - GATE, N_GATE_TOP - 10, PASS_GATE + GATE, LOW_Y - 20)
    iso_n_right = ISO_COLUMN - 130 - METAL1_SPACE
    cell.poly_contact(iso_n_right - 130, (LOW_BAR[0] + LOW_BAR[1]) // 2,
                      metal=(EDGE, LOW_BAR[0], iso_n_right, LOW_BAR[1]))

    # ISO strap to the pass PMOS
    cell.poly_contact(ISO_COLUMN + 140, HIGH_Y, metal=(ISO_COLUMN - 130, 1950, ISO_COLUMN + 270, 2210))
    cell.poly(ISO_COLUMN - 10, HIGH_Y - 150, PASS_GATE + GATE, HIGH_Y - 20)
    cell.poly(PASS_GATE - GATE, HIGH_Y - 150, PASS_GATE + GATE, P_GATE_BOTTOM + 10)

    # Diffusion contacts, with the PMOS contacts of ISO and X kept under the top bar of A
    vss = cell.diff_contacts(VSS1, iso_n[0], 1260)
    vdd = cell.diff_contacts(VDD1, 2600, iso_p[1])
    iso_n_box = cell.diff_contacts(ISO_COLUMN, *iso_n)
    iso_p_box = cell.diff_contacts(ISO_COLUMN, iso_p[0], CONTACT_TOP)
    a_n = cell.diff_contacts(A_COLUMN, *pass_n)
    cell.diff_contacts(A_COLUMN, *pass_p)
    x_n = cell.diff_contacts(X_COLUMN, *pass_n)
    x_p = cell.diff_contacts(X_COLUMN, pass_p[0], CONTACT_TOP)

    # Join the drains and the supplies
    to_rails(cell, [vss], [vdd])
    strap(cell, iso_n_box, iso_p_box)
    strap(cell, x_n, x_p)

    # Pins, each with a bar on a Metal2 track row
    a_right = a_stop - CONTACT // 2 - METAL1_END - METAL1_SPACE
    cell.pin("ISO_N", "Metal1", EDGE, LOW_BAR[0], iso_n_right, LOW_BAR[1])
    cell.pin("A", "Metal1", a_n[0], a_n[1], a_n[2], TOP_BAR[1])
    cell.pin("A", "Metal1", vdd[2] + METAL1_SPACE, TOP_BAR[0], a_right, TOP_BAR[1])
    return x_n


def draw_buffer(cell, name, gate, contact, vss, vdd, column, x_box, wire=(1950, 2210)):
    """X inverter with its sources at the vss and vdd columns and XB at column. X runs from x_box
    to the gate contact at contact over the band, at the heights of wire; returns the NMOS contact
    box of XB."""
    buffer_n = cell.nmos(f"MN_{name}", 500, gate)
    buffer_p = cell.pmos(f"MP_{name}", 750, gate)
    band_gate(cell, gate)

    # Gate contact over the supply column to the left, and X to it
    cell.poly_contact(contact, HIGH_Y, metal=(contact - 130, 1950, contact + 130, 2210))
    cell.metal1(x_box[2] - 10, wire[0], contact + 130, wire[1])

    # Supplies and the XB strap
    vss_box = cell.diff_contacts(vss, *buffer_n)
    vdd_box = cell.diff_contacts(vdd, 2600, buffer_p[1])
    xb_n = cell.diff_contacts(column, *buffer_n)
    xb_p = cell.diff_contacts(column, *buffer_p)
    to_rails(cell, [vss_box], [vdd_box])
    strap(cell, xb_n, xb_p)
    return xb_n


def draw_output(cell, gate, supply, column, xb_box):
    """Output inverter at the right edge with its sources at the supply column and Y at column,
    gated from the XB contact box xb_box over the band."""
    out_n = cell.nmos("MN_out", 740, gate)
    out_p = cell.pmos("MP_out", 1000, gate)
    band_gate(cell, gate)

    # Gate contact over the supply column, and XB to it
    contact = gate - 185
    cell.poly_contact(contact, HIGH_Y, metal=(contact - 130, LOW_BAR[1] + METAL1_SPACE, contact + 130, 2300))
    cell.metal1(xb_box[2] - 10, LOW_BAR[1] + METAL1_SPACE, contact + 130, 2240)

    # Supplies
    vss_box = cell.diff_contacts(supply, out_n[0], 1260)
    vdd_box = cell.diff_contacts(supply, 2600, out_p[1])
    to_rails(cell, [vss_box], [vdd_box])

    # Y pin, with a bar on a Metal2 track row
    y_n = cell.diff_contacts(column, *out_n)
    y_p = cell.diff_contacts(column, *out_p)
    cell.pin("Y", "Metal1", y_n[0], y_n[1], y_n[2], y_p[3])
    cell.pin("Y", "Metal1", xb_box[2] + METAL1_SPACE, LOW_BAR[0], y_n[2], LOW_BAR[1])
