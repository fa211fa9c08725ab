# di_iso_latch_x1 layout

from layout import layers
from layout.cell import N_TOP, P_BOTTOM
from layout.island import read_rules

SITES = 14

L = 130
GATE = L // 2
HV_N, HV_P = "sg13_hv_nmos", "sg13_hv_pmos"
KEEP_W, KEEP_L = 300, 450
HV_CONTACT = 415
ACTIV_PAST_CONTACT = 150

# Gate columns, inputs at the left and the output inverter at the right. The left margin leaves
# the ISO_N bar room for a Via1 at every Metal2 track phase.
ISO_GATE, PASS_GATE, FWD_GATE, OUT_GATE = 955, 2045, 5065, 6120

# Diffusion contact columns
VSS1, ISO_COLUMN, A_COLUMN, X_COLUMN, VSS2, XB_COLUMN, VSS3, Y_COLUMN = 700, 1210, 1790, 2300, 4810, 5320, 5865, 6375
VDD1, VDD3, VDD4 = 700, 4810, 5865

# Thick-oxide keeper between the pass and forward diffusions, each 0.27 um (TGO.b) outside the
# oxide, which reaches 0.27 um (TGO.a) past the keeper diffusion
KEEP_GATE = 3555
KEEP_X, KEEP_SUPPLY = KEEP_GATE - HV_CONTACT, KEEP_GATE + HV_CONTACT
KEEP_CONTACT_X = 3600

# The keeper's supply contacts sit close to the band, so XB to the keeper gate and X to the
# forward gate run between them, 0.18 um (M1.b) from each
KEEP_CONTACT_Y = 1620
X_WIRE = (1930, 2090)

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

    # Pass gate and forward inverter
    pass_n = cell.nmos("MN_pass", 500, PASS_GATE)
    pass_p = cell.pmos("MP_pass", 750, PASS_GATE)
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

    # Thick-oxide keeper on diffusion of its own, one gate across the band contacted from XB
    rules = read_rules(dbu=cell.kit.dbu)
    keep_n = (N_TOP - KEEP_W, N_TOP)
    keep_p = (P_BOTTOM, P_BOTTOM + KEEP_W)
    skip = (layers.NWELL, layers.THICKGATEOX)
    cell.device("MN_keep", HV_N, KEEP_W, KEEP_L, KEEP_GATE, N_TOP - KEEP_W // 2, skip=skip)
    cell.device("MP_keep", HV_P, KEEP_W, KEEP_L, KEEP_GATE, P_BOTTOM + KEEP_W // 2, skip=skip)
    keep_left, keep_right = KEEP_X - ACTIV_PAST_CONTACT, KEEP_SUPPLY + ACTIV_PAST_CONTACT
    oxide = (keep_left - rules["TGO_a"], keep_n[0] - rules["TGO_a"],
             keep_right + rules["TGO_a"], keep_p[1] + rules["TGO_a"])
    cell.rect(layers.THICKGATEOX, *oxide)
    if (oxide[0] - rules["TGO_b"] < X_COLUMN + ACTIV_PAST_CONTACT
            or oxide[2] + rules["TGO_b"] > VSS2 - ACTIV_PAST_CONTACT):
        raise ValueError(f"{cell.name}: the keeper's thick oxide comes within TGO.b of the lv diffusion")
    cell.poly(KEEP_GATE - KEEP_L // 2, keep_n[1] - 10, KEEP_GATE + KEEP_L // 2, keep_p[0] + 10)
    cell.poly_contact(KEEP_CONTACT_X, KEEP_CONTACT_Y, metal=(KEEP_CONTACT_X - 130, KEEP_CONTACT_Y - 130,
                                                             XB_COLUMN, KEEP_CONTACT_Y + 130))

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
    x_n = cell.diff_contacts(X_COLUMN, *pass_n)
    x_p = cell.diff_contacts(X_COLUMN, pass_p[0], CONTACT_TOP)
    keep_x_n = cell.diff_contacts(KEEP_X, *keep_n)
    keep_x_p = cell.diff_contacts(KEEP_X, *keep_p)
    vss_keep = cell.diff_contacts(KEEP_SUPPLY, *keep_n)
    vdd2 = cell.diff_contacts(KEEP_SUPPLY, *keep_p)
    vss2 = cell.diff_contacts(VSS2, *fwd_n)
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
    for box in (vss1, vss_keep, vss2, vss3):
        cell.metal1(box[0], vss_top - 10, box[2], box[3])
    for box in (vdd1, vdd2, vdd3, vdd4):
        cell.metal1(box[0], box[1], box[2], vdd_bottom + 10)

    # Vertical straps joining NMOS and PMOS drains
    cell.metal1(iso_n_box[0], iso_n_box[1], iso_n_box[2], iso_p_box[3])
    cell.metal1(x_n[0], x_n[1], x_n[2], x_p[3])
    cell.metal1(keep_x_n[0], keep_x_n[1], keep_x_n[2], keep_x_p[3])
    cell.metal1(xb_n[0], xb_n[1], xb_n[2], xb_p[3])

    # X through the keeper strap to the forward gate, XB to the output gate, both in the band
    cell.metal1(x_n[2] - 10, X_WIRE[0], FWD_GATE - 70, X_WIRE[1])
    cell.metal1(xb_n[2] - 10, LOW_BAR[1] + 180, out_contact + 130, 2240)

    # Pins, each with a bar on a Metal2 track row
    cell.pin("A", "Metal1", a_n[0], a_n[1], a_n[2], TOP_BAR[1])
    cell.pin("A", "Metal1", vdd1[2] + 180, TOP_BAR[0], vdd2[0] - 180, TOP_BAR[1])
    cell.pin("Y", "Metal1", y_n[0], y_n[1], y_n[2], y_p[3])
    cell.pin("Y", "Metal1", xb_n[2] + 180, LOW_BAR[0], y_n[2], LOW_BAR[1])
