# di_iso_latch_x1 layout

from layout import iso, layers
from layout.cell import CONTACT, CONTACT_IN_ACTIV, HV_CONTACT, HV_L, HV_N, HV_P, N_TOP, P_BOTTOM
from layout.iso import X_COLUMN
from layout.island import read_rules

SITES = 14

KEEP_W, KEEP_L = 300, HV_L
ACTIV_PAST_CONTACT = CONTACT // 2 + CONTACT_IN_ACTIV

# Gate columns right of the transmission gate, the output inverter at the right edge
FWD_GATE, OUT_GATE = 5065, 6120

# Diffusion contact columns
VSS2, VDD2, XB_COLUMN, OUT_SUPPLY, Y_COLUMN = 4810, 4810, 5320, 5865, 6375

# Thick-oxide keeper between the pass and forward diffusions, each 0.27 um (TGO.b) outside the
# oxide, which reaches 0.27 um (TGO.a) past the keeper diffusion
KEEP_GATE = 3555
KEEP_X, KEEP_SUPPLY = KEEP_GATE - HV_CONTACT, KEEP_GATE + HV_CONTACT
KEEP_CONTACT_X = 3600

# The keeper's supply contacts sit close to the band, so XB to the keeper gate and X to the
# forward gate run between them, 0.18 um (M1.b) from each
KEEP_CONTACT_Y = 1620
X_WIRE = (1930, 2090)


def draw(cell):
    # Inputs, with the A bar short of the keeper's VDD column
    x_n = iso.draw_inputs(cell, a_stop=KEEP_SUPPLY)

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

    # Keeper supplies and drain strap
    keep_x_n = cell.diff_contacts(KEEP_X, *keep_n)
    keep_x_p = cell.diff_contacts(KEEP_X, *keep_p)
    vss_keep = cell.diff_contacts(KEEP_SUPPLY, *keep_n)
    vdd_keep = cell.diff_contacts(KEEP_SUPPLY, *keep_p)
    iso.to_rails(cell, [vss_keep], [vdd_keep])
    iso.strap(cell, keep_x_n, keep_x_p)

    # Forward and output inverters, X running through the keeper strap to the forward gate
    xb_n = iso.draw_buffer(cell, "fwd", FWD_GATE, FWD_GATE - 200, VSS2, VDD2, XB_COLUMN, x_n, wire=X_WIRE)
    iso.draw_output(cell, OUT_GATE, OUT_SUPPLY, Y_COLUMN, xb_n)
