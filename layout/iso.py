# Isolation cell layout

from .cell import GATE_JOIN, LANDING, LV_GATE, METAL1_SPACE, N_TOP, OVERLAP, P_BOTTOM, PAD

# Device widths
N_W, P_W = 500, 750
OUT_N_W, OUT_P_W = 740, 1000

# The left margin of the gate columns leaves the ISO_N bar room for a Via1 at every Metal2 track
# phase.
ISO_GATE, PASS_GATE = 955, 2045

# Diffusion contact columns
VSS1, ISO_COLUMN, A_COLUMN, X_COLUMN = 700, 1210, 1790, 2300
VDD1 = 700

# Gate contact heights
LOW_Y, HIGH_Y = 1550, 2080

# Gate contact offsets
CONTACT_OFFSET = 185
ISO_CONTACT = ISO_COLUMN + 140

# Poly straps along pad bottoms
STRAP_WIDTH = 130
LOW_STRAP = (LOW_Y - PAD, LOW_Y - PAD + STRAP_WIDTH)
HIGH_STRAP = (HIGH_Y - PAD, HIGH_Y - PAD + STRAP_WIDTH)

# Pin bars on track rows
LOW_BAR = (1570, 1790)
TOP_BAR = (2830, 3050)

# The ISO and X PMOS contacts end under the A bar.
CONTACT_TOP = 2600

# Supply contact spans
SUPPLY_N_TOP, SUPPLY_P_BOTTOM = 1260, 2600

# Metal1 around gate contacts
HIGH_LANDING = (HIGH_Y - LANDING, HIGH_Y + LANDING)
XB_WIRE = (LOW_BAR[1] + METAL1_SPACE, 2240)
OUT_LANDING_TOP = 2300

# Metal1 margin at cell edges
EDGE = METAL1_SPACE // 2


def draw_inputs(cell, a_stop):
    """Draw the ISO inverter and the transmission gate at the left edge, with the ISO_N and A pins,
    and return the NMOS contact box of X. The A bar stops a Metal1 space short of the contact
    column at a_stop."""
    iso_n = cell.nmos("MN_iso", N_W, ISO_GATE)
    iso_p = cell.pmos("MP_iso", P_W, ISO_GATE)
    pass_n = cell.nmos("MN_pass", N_W, PASS_GATE)
    pass_p = cell.pmos("MP_pass", P_W, PASS_GATE)
    cell.band_gate(ISO_GATE)

    # Strap ISO_N to MN_pass
    cell.poly(ISO_GATE - LV_GATE, LOW_STRAP[0], PASS_GATE + LV_GATE, LOW_STRAP[1])
    cell.poly(PASS_GATE - LV_GATE, N_TOP + GATE_JOIN, PASS_GATE + LV_GATE, LOW_STRAP[1])
    iso_n_right = ISO_COLUMN - LANDING - METAL1_SPACE
    cell.poly_contact(iso_n_right - LANDING, (LOW_BAR[0] + LOW_BAR[1]) // 2,
                      metal=(EDGE, LOW_BAR[0], iso_n_right, LOW_BAR[1]))

    # Strap ISO to MP_pass
    cell.poly_contact(ISO_CONTACT, HIGH_Y,
                      metal=(ISO_COLUMN - LANDING, HIGH_LANDING[0], ISO_CONTACT + LANDING, HIGH_LANDING[1]))
    cell.poly(ISO_CONTACT - PAD, HIGH_STRAP[0], PASS_GATE + LV_GATE, HIGH_STRAP[1])
    cell.poly(PASS_GATE - LV_GATE, HIGH_STRAP[0], PASS_GATE + LV_GATE, P_BOTTOM - GATE_JOIN)

    # Contact the diffusion
    vss = cell.diff_contacts(VSS1, iso_n[0], SUPPLY_N_TOP)
    vdd = cell.diff_contacts(VDD1, SUPPLY_P_BOTTOM, iso_p[1])
    iso_n_box = cell.diff_contacts(ISO_COLUMN, *iso_n)
    iso_p_box = cell.diff_contacts(ISO_COLUMN, iso_p[0], CONTACT_TOP)
    a_n = cell.diff_contacts(A_COLUMN, *pass_n)
    cell.diff_contacts(A_COLUMN, *pass_p)
    x_n = cell.diff_contacts(X_COLUMN, *pass_n)
    x_p = cell.diff_contacts(X_COLUMN, pass_p[0], CONTACT_TOP)

    # Join drains and supplies
    cell.to_rails([vss], [vdd])
    cell.strap(iso_n_box, iso_p_box)
    cell.strap(x_n, x_p)

    # Draw the pins
    a_right = a_stop - LANDING - METAL1_SPACE
    cell.pin("ISO_N", "Metal1", EDGE, LOW_BAR[0], iso_n_right, LOW_BAR[1])
    cell.pin("A", "Metal1", a_n[0], a_n[1], a_n[2], TOP_BAR[1])
    cell.pin("A", "Metal1", vdd[2] + METAL1_SPACE, TOP_BAR[0], a_right, TOP_BAR[1])
    return x_n


def draw_buffer(cell, name, gate, contact, vss, vdd, column, x_box, wire=HIGH_LANDING):
    """Draw the X inverter with its sources at the vss and vdd columns and XB at column, and return
    the NMOS contact box of XB. X runs from x_box to the gate contact at contact over the band, at
    the heights of wire."""
    buffer_n = cell.nmos(f"MN_{name}", N_W, gate)
    buffer_p = cell.pmos(f"MP_{name}", P_W, gate)
    cell.band_gate(gate)

    # Contact the gate from X
    cell.poly_contact(contact, HIGH_Y,
                      metal=(contact - LANDING, HIGH_LANDING[0], contact + LANDING, HIGH_LANDING[1]))
    cell.metal1(x_box[2] - OVERLAP, wire[0], contact + LANDING, wire[1])

    # Join supplies and XB drains
    vss_box = cell.diff_contacts(vss, *buffer_n)
    vdd_box = cell.diff_contacts(vdd, SUPPLY_P_BOTTOM, buffer_p[1])
    xb_n = cell.diff_contacts(column, *buffer_n)
    xb_p = cell.diff_contacts(column, *buffer_p)
    cell.to_rails([vss_box], [vdd_box])
    cell.strap(xb_n, xb_p)
    return xb_n


def draw_output(cell, gate, supply, column, xb_box):
    """Draw the output inverter at the right edge with its sources at the supply column and Y at
    column, gated from the XB contact box xb_box over the band."""
    out_n = cell.nmos("MN_out", OUT_N_W, gate)
    out_p = cell.pmos("MP_out", OUT_P_W, gate)
    cell.band_gate(gate)

    # Contact the gate from XB
    contact = gate - CONTACT_OFFSET
    cell.poly_contact(contact, HIGH_Y,
                      metal=(contact - LANDING, XB_WIRE[0], contact + LANDING, OUT_LANDING_TOP))
    cell.metal1(xb_box[2] - OVERLAP, XB_WIRE[0], contact + LANDING, XB_WIRE[1])

    # Join the supplies
    vss_box = cell.diff_contacts(supply, out_n[0], SUPPLY_N_TOP)
    vdd_box = cell.diff_contacts(supply, SUPPLY_P_BOTTOM, out_p[1])
    cell.to_rails([vss_box], [vdd_box])

    # Draw the Y pin
    y_n = cell.diff_contacts(column, *out_n)
    y_p = cell.diff_contacts(column, *out_p)
    cell.pin("Y", "Metal1", y_n[0], y_n[1], y_n[2], y_p[3])
    cell.pin("Y", "Metal1", xb_box[2] + METAL1_SPACE, LOW_BAR[0], y_n[2], LOW_BAR[1])
