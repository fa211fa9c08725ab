# Down shifter layout

from . import layers
from .cell import (ACTIV_PAST_GATE, CONTACT, HV_CONTACT, HV_GATE, HV_L, HV_N, HV_P, LV_CONTACT, LV_GATE,
                   METAL1_END, N_TOP, P_BOTTOM)
from .island import read_rules

# Gate-contact band of the lv inverter, low enough for the Y stub on the 2.10 um track above it
BAND_Y = (1550, 1810)

# Pin stubs, each on a Metal2 track row and wide enough for a Via1 at every track phase
A_STUB = (550, 1550, 1810)
Y_STUB = (1990, 2210)


def draw(cell, in_n_w, in_p_w, out_n_w, out_p_w, in_fingers=1, out_fingers=1):
    """An hv inverter on VDD of in_fingers fingers driving an lv inverter of out_fingers fingers,
    the widths given per finger."""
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
    in_gates = [in_gate + 2 * HV_CONTACT * finger for finger in range(in_fingers)]
    oxide_right = in_gates[-1] + HV_GATE + ACTIV_PAST_GATE + rules["TGO_a"]

    # hv PMOS inside the core well by NW.c1.dig, hv NMOS clear of it by NW.d1.dig
    p_bottom = kit.template.nwell_bottom + rules["NW_c1_dig"]
    n_top = hv_bottom + in_n_w
    oxide_top = kit.site_height - edge
    if n_top > kit.template.nwell_bottom - rules["NW_d1_dig"] or p_bottom + in_p_w + rules["TGO_a"] > oxide_top:
        raise ValueError(f"{cell.name}: the hv inverter no longer fits the thick-oxide and well bounds")
    for gate, tail in zip(in_gates, suffixes(in_fingers)):
        cell.device(f"MN_in{tail}", HV_N, in_n_w, HV_L, gate, hv_bottom + in_n_w // 2,
                    skip=(layers.NWELL, layers.THICKGATEOX))
        cell.device(f"MP_in{tail}", HV_P, in_p_w, HV_L, gate, p_bottom + in_p_w // 2,
                    skip=(layers.NWELL, layers.THICKGATEOX))
    cell.rect(layers.THICKGATEOX, edge, oxide_bottom, oxide_right, oxide_top)

    # lv inverter clear of the oxide by TGO.b, its fingers sharing every contact column
    first_gate = oxide_right + rules["TGO_b"] + ACTIV_PAST_GATE + LV_GATE
    gates = [first_gate + 2 * LV_CONTACT * finger for finger in range(out_fingers)]
    for out_gate, tail in zip(gates, suffixes(out_fingers)):
        cell.nmos(f"MN_out{tail}", out_n_w, out_gate)
        cell.pmos(f"MP_out{tail}", out_p_w, out_gate)
    if gates[-1] + LV_GATE + ACTIV_PAST_GATE > cell.width - 150:
        raise ValueError(f"{cell.name}: the lv inverter runs past the cell edge")

    # Input gates joined under the AN column, the A pin left of them
    for gate in in_gates:
        cell.poly(gate - HV_GATE, n_top + 170, gate + HV_GATE, p_bottom - 170)
    a_x = in_gate - 130
    cell.poly(a_x - 150, 1480, in_gates[-1], 1780)
    cell.poly_contact(a_x, 1630)
    cell.pin("A", "Metal1", a_x - 130, 1455, a_x + 130, 1805)
    cell.pin("A", "Metal1", A_STUB[0], A_STUB[1], a_x + 130, A_STUB[2])

    # hv columns alternate supply and AN from the left
    in_columns = [in_gate - HV_CONTACT + 2 * HV_CONTACT * column for column in range(in_fingers + 1)]
    for x in in_columns[0::2]:
        in_vss = cell.diff_contacts(x, hv_bottom, n_top)
        in_vdd = cell.diff_contacts(x, p_bottom, p_bottom + in_p_w)
        cell.metal1(in_vss[0], vss_top - 10, in_vss[2], in_vss[3])
        cell.metal1(in_vdd[0], in_vdd[1], in_vdd[2], vdd_bottom + 10)
    for x in in_columns[1::2]:
        an_n = cell.diff_contacts(x, hv_bottom, n_top)
        an_p = cell.diff_contacts(x, p_bottom, p_bottom + in_p_w)
        cell.metal1(an_n[0], an_n[1], an_n[2], an_p[3])
    an_left = in_columns[1] - CONTACT // 2 - METAL1_END
    hv_right = in_columns[-1] + CONTACT // 2 + METAL1_END

    # AN across the band to the output gates, left of them
    contact_x = first_gate - LV_CONTACT + 40
    cell.poly(contact_x - 150, BAND_Y[0] + 25, gates[-1] + LV_GATE, BAND_Y[1] - 25)
    for out_gate in gates:
        cell.poly(out_gate - LV_GATE, N_TOP + 170, out_gate + LV_GATE, P_BOTTOM - 170)
    cell.poly_contact(contact_x, (BAND_Y[0] + BAND_Y[1]) // 2, metal=(an_left, BAND_Y[0], contact_x + 130, BAND_Y[1]))

    # Output columns alternate supply and Y from the left
    columns = [first_gate - LV_CONTACT + 2 * LV_CONTACT * column for column in range(out_fingers + 1)]
    supplies, outputs = columns[0::2], columns[1::2]
    y_columns = [(cell.diff_contacts(x, N_TOP - out_n_w, N_TOP), cell.diff_contacts(x, P_BOTTOM, P_BOTTOM + out_p_w))
                 for x in outputs]
    stub_right = y_columns[-1][0][2]
    for x in supplies:
        out_vss = cell.diff_contacts(x, N_TOP - out_n_w, N_TOP)
        cell.metal1(out_vss[0], vss_top - 10, out_vss[2], out_vss[3])

        # Keep the VDD contacts above the Y stub where it passes
        p_contacts_bottom = Y_STUB[1] + 180 - 20 if x < stub_right else P_BOTTOM
        out_vdd = cell.diff_contacts(x, p_contacts_bottom, P_BOTTOM + out_p_w)
        cell.metal1(out_vdd[0], out_vdd[1], out_vdd[2], vdd_bottom + 10)

    # Y pin on every output column, joined by a stub that starts past the last hv column
    for y_n, y_p in y_columns:
        cell.pin("Y", "Metal1", y_n[0], y_n[1], y_n[2], y_p[3])
    cell.pin("Y", "Metal1", hv_right + 180, Y_STUB[0], stub_right, Y_STUB[1])


def suffixes(fingers):
    return [""] if fingers == 1 else [str(finger) for finger in range(fingers)]
