# di_lsdn_x1 layout

from layout import layers
from layout.cell import N_TOP, P_BOTTOM
from layout.island import read_rules

SITES = 7

HV_N, HV_P = "sg13_hv_nmos", "sg13_hv_pmos"
LV_L, HV_L = 130, 450
LV_GATE, HV_GATE = LV_L // 2, HV_L // 2
ACTIV_PAST_GATE = 340
HV_CONTACT, LV_CONTACT = 415, 255

# Device sizes
IN_N_W, IN_P_W = 500, 1000
OUT_N_W, OUT_P_W = 740, 1000

# Gate-contact band of the lv inverter, low enough for the Y stub on the 2.10 um track above it
BAND_Y = (1550, 1810)

# Pin stubs, each on a Metal2 track row and wide enough for a Via1 at every track phase
A_STUB = (550, 1550, 1810)
Y_STUB = (1990, 2210)


def draw(cell):
    kit = cell.kit
    rules = read_rules(dbu=kit.dbu)
    vss_top = kit.vss_rail[1]
    vdd_bottom = kit.vdd_rail[0]

    # Thick oxide clears a mirrored copy on every side
    edge = -(-rules["TGO_e"] // 2)
    oxide_bottom = edge
    hv_bottom = oxide_bottom + rules["TGO_a"]
    hv_left = edge + rules["TGO_a"]
    in_gate = hv_left + ACTIV_PAST_GATE + HV_GATE
    oxide_right = in_gate + HV_GATE + ACTIV_PAST_GATE + rules["TGO_a"]

    # hv PMOS inside the core well by NW.c1.dig, hv NMOS clear of it by NW.d1.dig
    p_bottom = kit.template.nwell_bottom + rules["NW_c1_dig"]
    n_top = hv_bottom + IN_N_W
    oxide_top = kit.site_height - edge
    if n_top > kit.template.nwell_bottom - rules["NW_d1_dig"] or p_bottom + IN_P_W + rules["TGO_a"] > oxide_top:
        raise ValueError(f"{cell.name}: the hv inverter no longer fits the thick-oxide and well bounds")
    cell.device("MN_in", HV_N, IN_N_W, HV_L, in_gate, hv_bottom + IN_N_W // 2,
                skip=(layers.NWELL, layers.THICKGATEOX))
    cell.device("MP_in", HV_P, IN_P_W, HV_L, in_gate, p_bottom + IN_P_W // 2,
                skip=(layers.NWELL, layers.THICKGATEOX))
    cell.rect(layers.THICKGATEOX, edge, oxide_bottom, oxide_right, oxide_top)

    # lv inverter clear of the oxide by TGO.b
    out_gate = oxide_right + rules["TGO_b"] + ACTIV_PAST_GATE + LV_GATE
    cell.nmos("MN_out", OUT_N_W, out_gate)
    cell.pmos("MP_out", OUT_P_W, out_gate)
    if out_gate + LV_GATE + ACTIV_PAST_GATE > cell.width - 150:
        raise ValueError(f"{cell.name}: the lv inverter runs past the cell edge")

    # Input gate with the A pin, left of the AN column
    cell.poly(in_gate - HV_GATE, n_top + 170, in_gate + HV_GATE, p_bottom - 170)
    a_x = in_gate - 130
    cell.poly(a_x - 150, 1480, in_gate, 1780)
    cell.poly_contact(a_x, 1630)
    cell.pin("A", "Metal1", a_x - 130, 1455, a_x + 130, 1805)
    cell.pin("A", "Metal1", A_STUB[0], A_STUB[1], a_x + 130, A_STUB[2])

    # hv inverter diffusion
    supply_x, an_x = in_gate - HV_CONTACT, in_gate + HV_CONTACT
    in_vss = cell.diff_contacts(supply_x, hv_bottom, n_top)
    in_vdd = cell.diff_contacts(supply_x, p_bottom, p_bottom + IN_P_W)
    an_n = cell.diff_contacts(an_x, hv_bottom, n_top)
    an_p = cell.diff_contacts(an_x, p_bottom, p_bottom + IN_P_W)
    cell.metal1(in_vss[0], vss_top - 10, in_vss[2], in_vss[3])
    cell.metal1(in_vdd[0], in_vdd[1], in_vdd[2], vdd_bottom + 10)
    cell.metal1(an_n[0], an_n[1], an_n[2], an_p[3])

    # AN across the band to the output gate, left of it
    out_supply_x, y_x = out_gate - LV_CONTACT, out_gate + LV_CONTACT
    contact_x = out_supply_x + 40
    cell.poly(contact_x - 150, BAND_Y[0] + 25, out_gate + LV_GATE, BAND_Y[1] - 25)
    cell.poly(out_gate - LV_GATE, N_TOP + 170, out_gate + LV_GATE, P_BOTTOM - 170)
    cell.poly_contact(contact_x, (BAND_Y[0] + BAND_Y[1]) // 2, metal=(an_n[0], BAND_Y[0], contact_x + 130, BAND_Y[1]))

    # Output inverter diffusion and the Y pin
    out_vss = cell.diff_contacts(out_supply_x, N_TOP - OUT_N_W, N_TOP)
    # Keep the VDD contacts above the Y stub
    out_vdd = cell.diff_contacts(out_supply_x, Y_STUB[1] + 180 - 20, P_BOTTOM + OUT_P_W)
    y_n = cell.diff_contacts(y_x, N_TOP - OUT_N_W, N_TOP)
    y_p = cell.diff_contacts(y_x, P_BOTTOM, P_BOTTOM + OUT_P_W)
    cell.metal1(out_vss[0], vss_top - 10, out_vss[2], out_vss[3])
    cell.metal1(out_vdd[0], out_vdd[1], out_vdd[2], vdd_bottom + 10)
    cell.pin("Y", "Metal1", y_n[0], y_n[1], y_n[2], y_p[3])
    cell.pin("Y", "Metal1", an_n[2] + 180, Y_STUB[0], y_n[2], Y_STUB[1])
