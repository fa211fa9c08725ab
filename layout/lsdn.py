# Down shifter layout

from . import layers
from .cell import (ACTIV_PAST_GATE, CONTACT_IN_ACTIV, GATE_JOIN, HV_CONTACT, HV_GATE, HV_L, HV_N, HV_P,
                   LANDING, LV_CONTACT, LV_GATE, METAL1_END, METAL1_SPACE, N_TOP, P_BOTTOM, PAD, suffixes)
from .island import read_rules

# Height of the A contact
A_CONTACT_Y = 1630

# The gate-contact band of the lv inverter sits low enough for the Y stub on the 2.10 um track
# above it.
BAND_Y = (1550, 1810)
BAND_POLY = (1575, 1785)
AN_CONTACT_SHIFT = 40

# Each pin stub lies on a Metal2 track row and is wide enough for a Via1 at every track phase.
A_STUB = (550, 1550, 1810)
Y_STUB = (1990, 2210)

# Diffusion margin at the edge
ACTIV_EDGE = 150


def place_hv_inverter(cell, rules, n_w, p_w, fingers):
    """Place the hv inverter on VDD under its thick oxide, and return its gates, the extents of its
    NMOS and PMOS and the right edge of the oxide."""
    kit = cell.kit

    # Clear mirrored copies' oxide
    edge = -(-rules["TGO_e"] // 2)
    oxide_bottom = edge
    hv_bottom = oxide_bottom + rules["TGO_a"]
    hv_left = edge + rules["TGO_a"]
    first_gate = hv_left + ACTIV_PAST_GATE + HV_GATE
    gates = [first_gate + 2 * HV_CONTACT * finger for finger in range(fingers)]
    oxide_right = gates[-1] + HV_GATE + ACTIV_PAST_GATE + rules["TGO_a"]

    # Place the hv inverter
    p_bottom = kit.template.nwell_bottom + rules["NW_c1_dig"]
    n_top = hv_bottom + n_w
    oxide_top = kit.site_height - edge
    if n_top > kit.template.nwell_bottom - rules["NW_d1_dig"] or p_bottom + p_w + rules["TGO_a"] > oxide_top:
        raise ValueError(f"{cell.name}: the hv inverter no longer fits the thick-oxide and well bounds")
    for gate, tail in zip(gates, suffixes(fingers)):
        cell.device(f"MN_in{tail}", HV_N, n_w, HV_L, gate, hv_bottom + n_w // 2,
                    skip=(layers.NWELL, layers.THICKGATEOX))
        cell.device(f"MP_in{tail}", HV_P, p_w, HV_L, gate, p_bottom + p_w // 2,
                    skip=(layers.NWELL, layers.THICKGATEOX))
    cell.rect(layers.THICKGATEOX, edge, oxide_bottom, oxide_right, oxide_top)
    return gates, (hv_bottom, n_top), (p_bottom, p_bottom + p_w), oxide_right


def draw_a(cell, gates, n_row, p_row):
    """Join the input gates under the AN column with the A pin left of them."""
    for gate in gates:
        cell.poly(gate - HV_GATE, n_row[1] + GATE_JOIN, gate + HV_GATE, p_row[0] - GATE_JOIN)
    a_x = gates[0] - LANDING
    cell.poly(a_x - PAD, A_CONTACT_Y - PAD, gates[-1], A_CONTACT_Y + PAD)
    cell.pin("A", "Metal1", *cell.poly_contact(a_x, A_CONTACT_Y))
    cell.pin("A", "Metal1", A_STUB[0], A_STUB[1], a_x + LANDING, A_STUB[2])


def draw_hv_columns(cell, gates, n_row, p_row):
    """Contact the hv inverter, supply and AN alternating from the left, and return the left edge
    of the AN Metal1 and the right edge of the last column."""
    columns = [gates[0] - HV_CONTACT + 2 * HV_CONTACT * column for column in range(len(gates) + 1)]
    for x in columns[0::2]:
        cell.to_rails([cell.diff_contacts(x, *n_row)], [cell.diff_contacts(x, *p_row)])
    for x in columns[1::2]:
        cell.strap(cell.diff_contacts(x, *n_row), cell.diff_contacts(x, *p_row))
    return columns[1] - LANDING, columns[-1] + LANDING


def draw(cell, in_n_w, in_p_w, out_n_w, out_p_w, in_fingers=1, out_fingers=1):
    """Draw an hv inverter on VDD of in_fingers fingers driving an lv inverter of out_fingers
    fingers, the widths given per finger."""
    rules = read_rules(dbu=cell.kit.dbu)
    in_gates, in_n, in_p, oxide_right = place_hv_inverter(cell, rules, in_n_w, in_p_w, in_fingers)

    # Place the lv inverter
    first_gate = oxide_right + rules["TGO_b"] + ACTIV_PAST_GATE + LV_GATE
    gates = [first_gate + 2 * LV_CONTACT * finger for finger in range(out_fingers)]
    for out_gate, tail in zip(gates, suffixes(out_fingers)):
        cell.nmos(f"MN_out{tail}", out_n_w, out_gate)
        cell.pmos(f"MP_out{tail}", out_p_w, out_gate)
    if gates[-1] + LV_GATE + ACTIV_PAST_GATE > cell.width - ACTIV_EDGE:
        raise ValueError(f"{cell.name}: the lv inverter runs past the cell edge")

    # Draw the hv inverter wiring
    draw_a(cell, in_gates, in_n, in_p)
    an_left, hv_right = draw_hv_columns(cell, in_gates, in_n, in_p)

    # Run AN to the gates
    contact_x = first_gate - LV_CONTACT + AN_CONTACT_SHIFT
    cell.poly(contact_x - PAD, BAND_POLY[0], gates[-1] + LV_GATE, BAND_POLY[1])
    for out_gate in gates:
        cell.band_gate(out_gate)
    cell.poly_contact(contact_x, (BAND_Y[0] + BAND_Y[1]) // 2,
                      metal=(an_left, BAND_Y[0], contact_x + LANDING, BAND_Y[1]))

    # Contact the lv inverter
    n_row, p_row = (N_TOP - out_n_w, N_TOP), (P_BOTTOM, P_BOTTOM + out_p_w)
    columns = [first_gate - LV_CONTACT + 2 * LV_CONTACT * column for column in range(out_fingers + 1)]
    supplies, outputs = columns[0::2], columns[1::2]
    y_columns = [(cell.diff_contacts(x, *n_row), cell.diff_contacts(x, *p_row)) for x in outputs]
    stub_right = y_columns[-1][0][2]
    for x in supplies:
        vss = cell.diff_contacts(x, *n_row)

        # Clear the Y stub
        if x < stub_right:
            vdd = cell.diff_contacts(x, Y_STUB[1] + METAL1_SPACE - CONTACT_IN_ACTIV + METAL1_END, p_row[1])
        else:
            vdd = cell.diff_contacts(x, *p_row)
        cell.to_rails([vss], [vdd])

    # Draw the Y pin
    for y_n, y_p in y_columns:
        cell.pin("Y", "Metal1", y_n[0], y_n[1], y_n[2], y_p[3])
    cell.pin("Y", "Metal1", hv_right + METAL1_SPACE, Y_STUB[0], stub_right, Y_STUB[1])
