# di_iso_lo_x1 layout

from layout.cell import N_TOP, P_BOTTOM

SITES = 8

L = 130
GATE = L // 2

# Gate columns
OUT_GATE, ISO_GATE, PASS_GATE, CLAMP_GATE, BUF_GATE = 535, 1120, 2210, 2720, 3305

# Diffusion contact columns
Y_COLUMN, VSS1, ISO_COLUMN, A_COLUMN, X_COLUMN, VSS2, XB_COLUMN = 280, 825, 1375, 1955, 2465, 3010, 3560
VDD1, VDD2 = 825, 3050

# Gate contacts in the band
LOW_Y, HIGH_Y = 1550, 2080


def draw(cell):
    # Output inverter and ISO inverter share one diffusion run
    out_n = cell.nmos("MN_out", 740, OUT_GATE)
    out_p = cell.pmos("MP_out", 1000, OUT_GATE)
    iso_n = cell.nmos("MN_iso", 500, ISO_GATE)
    iso_p = cell.pmos("MP_iso", 750, ISO_GATE)

    # Pass gate, clamp and X inverter
    pass_n = cell.nmos("MN_pass", 500, PASS_GATE)
    pass_p = cell.pmos("MP_pass", 750, PASS_GATE)
    cell.nmos("MN_clamp", 500, CLAMP_GATE)
    buf_n = cell.nmos("MN_buf", 500, BUF_GATE)
    buf_p = cell.pmos("MP_buf", 750, BUF_GATE)

    # Gate poly through the band
    endcap = 180
    n_gate_top = N_TOP + endcap
    p_gate_bottom = P_BOTTOM - endcap
    for x in (OUT_GATE, ISO_GATE, BUF_GATE):
        cell.poly(x - GATE, n_gate_top - 10, x + GATE, p_gate_bottom + 10)

    # ISO_N strap from the ISO inverter gate to the pass NMOS
    cell.poly(ISO_GATE - GATE, LOW_Y - 150, PASS_GATE + GATE, LOW_Y - 20)
    cell.poly(PASS_GATE - GATE, n_gate_top - 10, PASS_GATE + GATE, LOW_Y - 20)
    cell.poly_contact(935, LOW_Y, metal=(790, 1420, 1065, 1750))
    cell.pin("ISO_N", "Metal1", 790, 1420, 1065, 1750)

    # ISO strap to the pass PMOS and the clamp
    cell.poly_contact(1515, HIGH_Y, metal=(1385, 1950, 1645, 2210))
    cell.poly(1365, HIGH_Y - 150, CLAMP_GATE + GATE, HIGH_Y - 20)
    cell.poly(PASS_GATE - GATE, HIGH_Y - 150, PASS_GATE + GATE, p_gate_bottom + 10)
    cell.poly(CLAMP_GATE - GATE, n_gate_top - 10, CLAMP_GATE + GATE, HIGH_Y - 20)

    # Gate contacts of the two buffer inverters
    cell.poly_contact(720, HIGH_Y, metal=(590, 1935, 905, 2225))
    cell.poly_contact(3120, HIGH_Y, metal=(2990, 1950, 3250, 2210))

    # Diffusion contacts
    y_n = cell.diff_contacts(Y_COLUMN, *out_n)
    y_p = cell.diff_contacts(Y_COLUMN, *out_p)
    vss1 = cell.diff_contacts(VSS1, iso_n[0], 1260)
    vdd1 = cell.diff_contacts(VDD1, 2600, iso_p[1])
    iso_n_box = cell.diff_contacts(ISO_COLUMN, *iso_n)
    iso_p_box = cell.diff_contacts(ISO_COLUMN, *iso_p)
    a_n = cell.diff_contacts(A_COLUMN, *pass_n)
    a_p = cell.diff_contacts(A_COLUMN, *pass_p)
    x_n = cell.diff_contacts(X_COLUMN, *pass_n)
    x_p = cell.diff_contacts(X_COLUMN, *pass_p)
    vss2 = cell.diff_contacts(VSS2, *buf_n)
    vdd2 = cell.diff_contacts(VDD2, 2600, buf_p[1])
    xb_n = cell.diff_contacts(XB_COLUMN, *buf_n)
    xb_p = cell.diff_contacts(XB_COLUMN, *buf_p)

    # Rail stubs
    vss_top = cell.kit.vss_rail[1]
    vdd_bottom = cell.kit.vdd_rail[0]
    for box in (vss1, vss2):
        cell.metal1(box[0], vss_top - 10, box[2], box[3])
    for box in (vdd1, vdd2):
        cell.metal1(box[0], box[1], box[2], vdd_bottom + 10)

    # Vertical straps joining NMOS and PMOS drains
    cell.metal1(y_n[0], y_n[1], y_n[2], y_p[3])
    cell.metal1(iso_n_box[0], iso_n_box[1], iso_n_box[2], iso_p_box[3])
    cell.metal1(x_n[0], x_n[1], x_n[2], x_p[3])
    cell.metal1(xb_n[0], xb_n[1], xb_n[2], xb_p[3])

    # X to the buffer gate, XB over Metal2 to the output gate
    cell.metal1(x_n[2] - 10, 1950, 3000, 2210)
    cell.via1(720, HIGH_Y)
    cell.via1(XB_COLUMN, HIGH_Y)
    cell.metal2(720 - 105, HIGH_Y - 105, XB_COLUMN + 105, HIGH_Y + 105)

    # Pins
    cell.pin("A", "Metal1", a_n[0], a_n[1], a_n[2], a_p[3])
    cell.pin("Y", "Metal1", y_n[0], y_n[1], y_n[2], y_p[3])
    cell.metal1(y_n[0], 1400, 610, 1750)
