# di_iso_latch_x1 layout

from layout.cell import N_TOP, P_BOTTOM

SITES = 14

L = 130
GATE = L // 2
KEEP_N_L, KEEP_P_L = 2000, 500

# Gate columns, inputs at the left and the output inverter at the right. The left margin leaves
# the ISO_N bar room for a Via1 at every Metal2 track phase.
# The keeper gates stand 140 clear of the X and VSS2 contacts, not 110, because their end caps
# would otherwise come within Gat.d of the wider pass and forward diffusions.
ISO_GATE, PASS_GATE, FWD_GATE, OUT_GATE = 955, 2045, 4995, 6120
KEEP_N_GATE, KEEP_P_GATE = 3520, 2770

# Diffusion contact columns
VSS1, ISO_COLUMN, A_COLUMN, X_COLUMN, VSS2, XB_COLUMN, VSS3, Y_COLUMN = 700, 1210, 1790, 2300, 4740, 5250, 5865, 6375
VDD1, VDD2, VDD3, VDD4 = 700, 3210, 4740, 5865

# Gate contacts in the band, and the Metal1 bars of the pins on the Metal2 track rows
LOW_Y, HIGH_Y = 1550, 2080
LOW_BAR = (1570, 1790)
TOP_BAR = (2830, 3050)
CONTACT_TOP = 2600

# Half the Metal1 space, kept from the cell edge
EDGE = 90


def draw(cell):
    iso_n = cell.nmos("MN_iso", 500, ISO_GATE)
    iso_p = cell.pmos("MP_iso", 750, ISO_GATE)

    # Pass gate, keeper and forward inverter
    pass_n = cell.nmos("MN_pass", 500, PASS_GATE)
    pass_p = cell.pmos("MP_pass", 750, PASS_GATE)
    keep_n = cell.nmos("MN_keep", 300, KEEP_N_GATE, KEEP_N_L)
    keep_p = cell.pmos("MP_keep", 600, KEEP_P_GATE, KEEP_P_L)
    fwd_n = cell.nmos("MN_fwd", 500, FWD_GATE)
    fwd_p = cell.pmos("MP_fwd", 750, FWD_GATE)

    # Output inverter at the right edge
    out_n = cell.nmos("MN_out", 740, OUT_GATE)
    out_p = cell.pmos("MP_out", 1000, OUT_GATE)

    # Gate poly through the band
    endcap = 180
    n_gate_top = N_TOP + endcap
    p_gate_bottom = P_BOTTOM - endcap
    for x in (ISO_GATE, FWD_GATE, OUT_GATE):
        cell.poly(x - GATE, n_gate_top - 10, x + GATE, p_gate_bottom + 10)

    # ISO_N strap from the ISO inverter gate to the pass NMOS, contacted under the ISO_N bar
    cell.poly(ISO_GATE - GATE, LOW_Y - 150, PASS_GATE + GATE, LOW_Y - 20)
    cell.poly(PASS_GATE - GATE, n_gate_top - 10, PASS_GATE + GATE, LOW_Y - 20)
    iso_n_right = ISO_COLUMN - 130 - 180
    cell.poly_contact(iso_n_right - 130, (LOW_BAR[0] + LOW_BAR[1]) // 2,
                      metal=(EDGE, LOW_BAR[0], iso_n_right, LOW_BAR[1]))
    cell.pin("ISO_N", "Metal1", EDGE, LOW_BAR[0], iso_n_right, LOW_BAR[1])

    # ISO strap to the pass PMOS
    cell.poly_contact(ISO_COLUMN + 140, HIGH_Y, metal=(ISO_COLUMN - 130, 1950, ISO_COLUMN + 270, 2210))
    cell.poly(ISO_COLUMN - 10, HIGH_Y - 150, PASS_GATE + GATE, HIGH_Y - 20)
    cell.poly(PASS_GATE - GATE, HIGH_Y - 150, PASS_GATE + GATE, p_gate_bottom + 10)

    # Keeper gates, joined across the band and contacted from XB
    cell.poly(KEEP_P_GATE - KEEP_P_L // 2, n_gate_top - 10, KEEP_P_GATE + KEEP_P_L // 2, p_gate_bottom + 10)
    keep_contact = 4235
    cell.poly_contact(keep_contact, LOW_Y, metal=(keep_contact - 130, 1420, XB_COLUMN, 1680))

    # Gate contacts of the forward and output inverters, each over the supply column to its left
    cell.poly_contact(FWD_GATE - 200, HIGH_Y, metal=(FWD_GATE - 330, 1950, FWD_GATE - 70, 2210))
    out_contact = OUT_GATE - 185
    cell.poly_contact(out_contact, HIGH_Y, metal=(out_contact - 130, LOW_BAR[1] + 180, out_contact + 130, 2300))

    # Diffusion contacts, with the PMOS contacts of ISO and X kept under the top bar of A
    vss1 = cell.diff_contacts(VSS1, iso_n[0], 1260)
    vdd1 = cell.diff_contacts(VDD1, 2600, iso_p[1])
    iso_n_box = cell.diff_contacts(ISO_COLUMN, *iso_n)
    iso_p_box = cell.diff_contacts(ISO_COLUMN, iso_p[0], CONTACT_TOP)
    a_n = cell.diff_contacts(A_COLUMN, *pass_n)
    a_p = cell.diff_contacts(A_COLUMN, *pass_p)
    x_n = cell.diff_contacts(X_COLUMN, *keep_n)
    x_p = cell.diff_contacts(X_COLUMN, pass_p[0], CONTACT_TOP)
    vss2 = cell.diff_contacts(VSS2, *fwd_n)
    vdd2 = cell.diff_contacts(VDD2, 2600, keep_p[1])
    vdd3 = cell.diff_contacts(VDD3, 2600, fwd_p[1])
    xb_n = cell.diff_contacts(XB_COLUMN, *fwd_n)
    xb_p = cell.diff_contacts(XB_COLUMN, *fwd_p)
    vss3 = cell.diff_contacts(VSS3, out_n[0], 1260)
    vdd4 = cell.diff_contacts(VDD4, 2600, out_p[1])
    y_n = cell.diff_contacts(Y_COLUMN, *out_n)
    y_p = cell.diff_contacts(Y_COLUMN, *out_p)

    # Rail stubs
    vss_top = cell.kit.vss_rail[1]
    vdd_bottom = cell.kit.vdd_rail[0]
    for box in (vss1, vss2, vss3):
        cell.metal1(box[0], vss_top - 10, box[2], box[3])
    for box in (vdd1, vdd2, vdd3, vdd4):
        cell.metal1(box[0], box[1], box[2], vdd_bottom + 10)

    # Vertical straps joining NMOS and PMOS drains
    cell.metal1(iso_n_box[0], iso_n_box[1], iso_n_box[2], iso_p_box[3])
    cell.metal1(x_n[0], x_n[1], x_n[2], x_p[3])
    cell.metal1(xb_n[0], xb_n[1], xb_n[2], xb_p[3])

    # X to the forward gate, XB to the output gate, both in the band
    cell.metal1(x_n[2] - 10, 1950, FWD_GATE - 70, 2210)
    cell.metal1(xb_n[2] - 10, LOW_BAR[1] + 180, out_contact + 130, 2240)

    # Pins, each with a bar on a Metal2 track row
    cell.pin("A", "Metal1", a_n[0], a_n[1], a_n[2], TOP_BAR[1])
    cell.pin("A", "Metal1", vdd1[2] + 180, TOP_BAR[0], vdd2[0] - 180, TOP_BAR[1])
    cell.pin("Y", "Metal1", y_n[0], y_n[1], y_n[2], y_p[3])
    cell.pin("Y", "Metal1", xb_n[2] + 180, LOW_BAR[0], y_n[2], LOW_BAR[1])
