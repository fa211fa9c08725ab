# di_iso_latch_x1 layout

from layout.cell import N_TOP, P_BOTTOM

SITES = 12

L = 130
GATE = L // 2
KEEP_N_L, KEEP_P_L = 2000, 500

# Gate columns
# The keeper gates stand 140 clear of the X and VSS2 contacts, not 110, because their end caps
# would otherwise come within Gat.d of the wider pass and forward diffusions.
OUT_GATE, ISO_GATE, PASS_GATE, FWD_GATE = 535, 1120, 2210, 5160
KEEP_N_GATE, KEEP_P_GATE = 3685, 2935

# Diffusion contact columns
Y_COLUMN, VSS1, ISO_COLUMN, A_COLUMN, X_COLUMN, VSS2, XB_COLUMN = 280, 825, 1375, 1955, 2465, 4905, 5415
VDD1, VDD2, VDD3 = 825, 3375, 4905

# Gate contacts in the band
LOW_Y, HIGH_Y = 1550, 2080


def draw(cell):
    # Output inverter and ISO inverter share one diffusion run
    out_n = cell.nmos("MN_out", 740, OUT_GATE)
    out_p = cell.pmos("MP_out", 1000, OUT_GATE)
    iso_n = cell.nmos("MN_iso", 500, ISO_GATE)
    iso_p = cell.pmos("MP_iso", 750, ISO_GATE)

    # Pass gate, keeper and forward inverter
    pass_n = cell.nmos("MN_pass", 500, PASS_GATE)
    pass_p = cell.pmos("MP_pass", 750, PASS_GATE)
    keep_n = cell.nmos("MN_keep", 300, KEEP_N_GATE, KEEP_N_L)
    keep_p = cell.pmos("MP_keep", 600, KEEP_P_GATE, KEEP_P_L)
    fwd_n = cell.nmos("MN_fwd", 500, FWD_GATE)
    fwd_p = cell.pmos("MP_fwd", 750, FWD_GATE)

    # Gate poly through the band
    endcap = 180
    n_gate_top = N_TOP + endcap
    p_gate_bottom = P_BOTTOM - endcap
    for x in (OUT_GATE, ISO_GATE, FWD_GATE):
        cell.poly(x - GATE, n_gate_top - 10, x + GATE, p_gate_bottom + 10)

    # ISO_N strap from the ISO inverter gate to the pass NMOS
    cell.poly(ISO_GATE - GATE, LOW_Y - 150, PASS_GATE + GATE, LOW_Y - 20)
    cell.poly(PASS_GATE - GATE, n_gate_top - 10, PASS_GATE + GATE, LOW_Y - 20)
    cell.poly_contact(935, LOW_Y, metal=(790, 1420, 1065, 1750))
    cell.pin("ISO_N", "Metal1", 790, 1420, 1065, 1750)

    # ISO strap to the pass PMOS
    cell.poly_contact(1515, HIGH_Y, metal=(1385, 1950, 1645, 2210))
    cell.poly(1365, HIGH_Y - 150, PASS_GATE + GATE, HIGH_Y - 20)
    cell.poly(PASS_GATE - GATE, HIGH_Y - 150, PASS_GATE + GATE, p_gate_bottom + 10)

    # Keeper gates, joined across the band and contacted from XB
    cell.poly(KEEP_P_GATE - KEEP_P_L // 2, n_gate_top - 10, KEEP_P_GATE + KEEP_P_L // 2, p_gate_bottom + 10)
    keep_contact = 4400
    cell.poly_contact(keep_contact, LOW_Y, metal=(keep_contact - 130, 1420, XB_COLUMN, 1680))

    # Gate contacts of the output and forward inverters
    cell.poly_contact(720, HIGH_Y, metal=(590, 1935, 905, 2225))
    cell.poly_contact(4960, HIGH_Y, metal=(4830, 1950, 5090, 2210))

    # Diffusion contacts
    y_n = cell.diff_contacts(Y_COLUMN, *out_n)
    y_p = cell.diff_contacts(Y_COLUMN, *out_p)
    vss1 = cell.diff_contacts(VSS1, iso_n[0], 1260)
    vdd1 = cell.diff_contacts(VDD1, 2600, iso_p[1])
    iso_n_box = cell.diff_contacts(ISO_COLUMN, *iso_n)
    iso_p_box = cell.diff_contacts(ISO_COLUMN, *iso_p)
    a_n = cell.diff_contacts(A_COLUMN, *pass_n)
    a_p = cell.diff_contacts(A_COLUMN, *pass_p)
    x_n = cell.diff_contacts(X_COLUMN, *keep_n)
    x_p = cell.diff_contacts(X_COLUMN, *pass_p)
    vss2 = cell.diff_contacts(VSS2, *fwd_n)
    vdd2 = cell.diff_contacts(VDD2, 2600, keep_p[1])
    vdd3 = cell.diff_contacts(VDD3, 2600, fwd_p[1])
    xb_n = cell.diff_contacts(XB_COLUMN, *fwd_n)
    xb_p = cell.diff_contacts(XB_COLUMN, *fwd_p)

    # Rail stubs
    vss_top = cell.kit.vss_rail[1]
    vdd_bottom = cell.kit.vdd_rail[0]
    for box in (vss1, vss2):
        cell.metal1(box[0], vss_top - 10, box[2], box[3])
    for box in (vdd1, vdd2, vdd3):
        cell.metal1(box[0], box[1], box[2], vdd_bottom + 10)

    # Vertical straps joining NMOS and PMOS drains
    cell.metal1(y_n[0], y_n[1], y_n[2], y_p[3])
    cell.metal1(iso_n_box[0], iso_n_box[1], iso_n_box[2], iso_p_box[3])
    cell.metal1(x_n[0], x_n[1], x_n[2], x_p[3])
    cell.metal1(xb_n[0], xb_n[1], xb_n[2], xb_p[3])

    # X to the forward gate, XB over Metal2 to the output gate
    cell.metal1(x_n[2] - 10, 1950, 4840, 2210)
    cell.via1(720, HIGH_Y)
    cell.via1(XB_COLUMN, HIGH_Y)
    cell.metal2(720 - 105, HIGH_Y - 105, XB_COLUMN + 105, HIGH_Y + 105)

    # Pins
    cell.pin("A", "Metal1", a_n[0], a_n[1], a_n[2], a_p[3])
    cell.pin("Y", "Metal1", y_n[0], y_n[1], y_n[2], y_p[3])
    cell.metal1(y_n[0], 1400, 610, 1750)
