# di_iso_latch_x1 layout

from layout import iso, layers
from layout.cell import (CONTACT, CONTACT_IN_ACTIV, HV_CONTACT, HV_L, HV_N, HV_P, LANDING, N_TOP, OVERLAP,
                         P_BOTTOM)
from layout.iso import X_COLUMN
from layout.island import read_rules

SITES = 14

KEEP_W, KEEP_L = 300, HV_L
ACTIV_PAST_CONTACT = CONTACT // 2 + CONTACT_IN_ACTIV

# Gate columns
FWD_GATE, OUT_GATE = 5065, 6120
FWD_CONTACT = FWD_GATE - 200

# Diffusion contact columns
VSS2, VDD2, XB_COLUMN, OUT_SUPPLY, Y_COLUMN = 4810, 4810, 5320, 5865, 6375

# The thick-oxide keeper sits between the pass and forward diffusions, each 0.27 um (TGO.b) outside
# its oxide, which reaches 0.27 um (TGO.a) past the keeper diffusion.
KEEP_GATE = 3555
KEEP_X, KEEP_SUPPLY = KEEP_GATE - HV_CONTACT, KEEP_GATE + HV_CONTACT
KEEP_CONTACT_X = 3600

# The keeper's supply contacts sit close to the band, so XB to the keeper gate and X to the
# forward gate run between them, 0.18 um (M1.b) from each.
KEEP_CONTACT_Y = 1620
X_WIRE = (1930, 2090)


def draw(cell):
    # Draw the inputs
    x_n = iso.draw_inputs(cell, a_stop=KEEP_SUPPLY)

    # Place the keeper
    rules = read_rules(dbu=cell.kit.dbu)
    keep_n = (N_TOP - KEEP_W, N_TOP)
    keep_p = (P_BOTTOM, P_BOTTOM + KEEP_W)
    skip = (layers.NWELL, layers.THICKGATEOX)
    cell.device("MN_keep", HV_N, KEEP_W, KEEP_L, KEEP_GATE, N_TOP - KEEP_W // 2, skip=skip)
    cell.device("MP_keep", HV_P, KEEP_W, KEEP_L, KEEP_GATE, P_BOTTOM + KEEP_W // 2, skip=skip)

    # Cover the keeper with oxide
    keep_left, keep_right = KEEP_X - ACTIV_PAST_CONTACT, KEEP_SUPPLY + ACTIV_PAST_CONTACT
    oxide = (keep_left - rules["TGO_a"], keep_n[0] - rules["TGO_a"],
             keep_right + rules["TGO_a"], keep_p[1] + rules["TGO_a"])
    cell.rect(layers.THICKGATEOX, *oxide)
    if (oxide[0] - rules["TGO_b"] < X_COLUMN + ACTIV_PAST_CONTACT
            or oxide[2] + rules["TGO_b"] > VSS2 - ACTIV_PAST_CONTACT):
        raise ValueError(f"{cell.name}: the keeper's thick oxide comes within TGO.b of the lv diffusion")

    # Gate the keeper from XB
    cell.poly(KEEP_GATE - KEEP_L // 2, keep_n[1] - OVERLAP, KEEP_GATE + KEEP_L // 2, keep_p[0] + OVERLAP)
    metal = (KEEP_CONTACT_X - LANDING, KEEP_CONTACT_Y - LANDING, XB_COLUMN, KEEP_CONTACT_Y + LANDING)
    cell.poly_contact(KEEP_CONTACT_X, KEEP_CONTACT_Y, metal=metal)

    # Join keeper supplies and drains
    keep_x_n = cell.diff_contacts(KEEP_X, *keep_n)
    keep_x_p = cell.diff_contacts(KEEP_X, *keep_p)
    vss_keep = cell.diff_contacts(KEEP_SUPPLY, *keep_n)
    vdd_keep = cell.diff_contacts(KEEP_SUPPLY, *keep_p)
    cell.to_rails([vss_keep], [vdd_keep])
    cell.strap(keep_x_n, keep_x_p)

    # Draw forward and output inverters
    xb_n = iso.draw_buffer(cell, "fwd", FWD_GATE, FWD_CONTACT, VSS2, VDD2, XB_COLUMN, x_n, wire=X_WIRE)
    iso.draw_output(cell, OUT_GATE, OUT_SUPPLY, Y_COLUMN, xb_n)
