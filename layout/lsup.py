# Up shifter layout

from dataclasses import dataclass

from . import layers
from .cell import (ACTIV_PAST_GATE, CONTACT, CONTACT_IN_ACTIV, HV_CONTACT, HV_GATE, HV_L, HV_N, HV_P,
                   LV_CONTACT, LV_GATE, LV_L, LV_N, LV_P, METAL1_END, METAL1_SPACE)
from .island import diagonal, island_bounds, read_rules, tap_cut

# Pitches of the generators' devices
CONTACTED_PITCH = 2 * HV_CONTACT
LV_CONTACTED_PITCH = 2 * LV_CONTACT
WIDTH_STEP_PITCH = 860

# Core inverter at the left edge, in its own VDD well
INV_GATE = 535
INV_N_TOP, INV_P_BOTTOM = 1330, 2300
INV_N_W, INV_P_W = 500, 750

# Island tap, and the raise of the right pull-down over the left
NTAP_SIZE = (300, 420)
RIGHT_RAISE = 70

# Routing heights
VDDH_VIA_Y = 600
XB_Y = 1420
X_BAR = (1760, 1960)
X_CONTACT_Y = 1860
Y_BAR = (1700, 1900)
A_TOP = (2820, 3080)
A_N_Y = 3030
VSS_BAR = (3080, 3340)

# Pin stubs on Metal2 track rows, wide enough for a Via1 at every track phase
A_BOTTOM = 1550
Y_STUB = (2410, 2630)
Y_STUB_LENGTH = 670


@dataclass(frozen=True)
class Sizes:
    """Device widths per finger, and the finger counts of each stage."""
    pull_down_w: int
    cross_w: int
    out_p_w: int
    out_n_w: int
    out_p_fingers: int
    out_n_fingers: int
    pull_down_fingers: int = 1
    cross_fingers: int = 1
    inverter_fingers: int = 1


class LayoutError(Exception):
    pass


def place(cell, name, kind, w, x, bottom):
    # Leave out the generator's wells and thick oxide, which assume no DigiBnd, and its pSD, which
    # the strip draws whole so that it can stop at an abutted tap
    cell.device(name, kind, w, HV_L, x, bottom + w // 2, skip=(layers.NWELL, layers.THICKGATEOX, layers.PSD))
    return bottom, bottom + w


def fingers(first, pitch, count):
    return tuple(first + index * pitch for index in range(count))


def suffixes(count):
    return [""] if count == 1 else [str(index) for index in range(count)]


def columns_of(gates, contact):
    """Contact columns on either side of gates that share their inner columns."""
    return [gates[0] - contact] + [x + contact for x in gates]


def strip_nets(cross, outputs):
    """Net of each strip column: VDDH on both sides of the output fingers, alternating outwards."""
    left = ["VDDH" if (cross - index) % 2 == 0 else "X" for index in range(cross)]
    middle = ["VDDH" if index % 2 == 0 else "Y" for index in range(outputs + 1)]
    right = ["VDDH" if index % 2 == 0 else "XB" for index in range(1, cross + 1)]
    return left + middle + right


def floorplan(cell, sizes):
    """Place the well, island and hv columns from the kit's worst-case bounds."""
    kit = cell.kit

    # Refuse an output stage the strip cannot hold, or a stage without fingers
    if sizes.out_p_fingers < 2 or sizes.out_p_fingers % 2:
        raise LayoutError(f"{cell.name}: {sizes.out_p_fingers} output PMOS fingers, "
                          f"not an even number from two")
    if not 1 <= sizes.out_n_fingers < sizes.out_p_fingers:
        raise LayoutError(f"{cell.name}: {sizes.out_n_fingers} output NMOS fingers under "
                          f"{sizes.out_p_fingers} PMOS gates")
    if min(sizes.pull_down_fingers, sizes.cross_fingers, sizes.inverter_fingers) < 1:
        raise LayoutError(f"{cell.name}: a pull-down, cross-coupled or inverter stage without fingers")

    bounds = island_bounds(kit, read_rules(dbu=kit.dbu))
    rules = bounds.rules
    plan = {"bounds": bounds}

    # Core well just wide enough for the inverter PMOS
    plan["inverter_gates"] = fingers(INV_GATE, LV_CONTACTED_PITCH, sizes.inverter_fingers)
    core_right = plan["inverter_gates"][-1] + LV_GATE + ACTIV_PAST_GATE + rules["NW_c"]
    plan["core_well"] = (0, core_right - kit.template.nwell_side_reach)

    # Left pull-down clear of the core well
    left_activ = core_right + rules["NW_d1_dig"]
    left_gate = left_activ + ACTIV_PAST_GATE + HV_GATE
    plan["left_gates"] = fingers(left_gate, CONTACTED_PITCH, sizes.pull_down_fingers)
    left_right = plan["left_gates"][-1] + HV_GATE + ACTIV_PAST_GATE

    # Island: side bound, the left pull-down, and the core well corner
    island_left = max(bounds.side, left_right + rules["NW_d1_dig"],
                      core_right + diagonal(rules["NW_b1"], kit.template.nwell_bottom - bounds.top))

    # PMOS strip, cross-coupled fingers at each end, with a wider step where the finger width changes
    first = island_left + rules["NW_c1_dig"] + ACTIV_PAST_GATE + HV_GATE
    left_cross = fingers(first, CONTACTED_PITCH, sizes.cross_fingers)
    outputs = fingers(left_cross[-1] + WIDTH_STEP_PITCH, CONTACTED_PITCH, sizes.out_p_fingers)
    right_cross = fingers(outputs[-1] + WIDTH_STEP_PITCH, CONTACTED_PITCH, sizes.cross_fingers)
    plan["gates"] = left_cross + outputs + right_cross
    strip_right = plan["gates"][-1] + HV_GATE + ACTIV_PAST_GATE

    # Island tap beside the strip, clear of its pSD, or abutting a VDDH strip end where the pSD
    # around the last gate stops, its contact clear of that pSD edge
    plan["tap_abutted"] = strip_nets(sizes.cross_fingers, sizes.out_p_fingers)[-1] == "VDDH"
    if plan["tap_abutted"]:
        ntap_left = plan["gates"][-1] + HV_GATE + rules["pSD_i1"]
        ntap_width = max(rules["pSD_f"], rules["Cnt_g1"] + CONTACT + CONTACT_IN_ACTIV)
    else:
        ntap_left = strip_right + rules["pSD_c"] + rules["pSD_d1"]
        ntap_width = NTAP_SIZE[0]
    plan["ntap"] = (ntap_left, bounds.p_bottom, ntap_left + ntap_width, bounds.p_bottom + NTAP_SIZE[1])
    island_right = plan["ntap"][2] + rules["NW_e1_dig"]
    plan["island"] = (island_left, bounds.bottom, island_right, bounds.top)
    plan["tap_cut"] = tap_cut(island_left, island_right, kit, cell.width, rules)

    # Right pull-down clear of the island
    right_activ = island_right + rules["NW_d1_dig"]
    right_gate = right_activ + ACTIV_PAST_GATE + HV_GATE
    plan["right_gates"] = fingers(right_gate, CONTACTED_PITCH, sizes.pull_down_fingers)
    right_right = plan["right_gates"][-1] + HV_GATE + ACTIV_PAST_GATE

    # Thick oxide over every hv device, from the left pull-down
    plan["oxide"] = (left_activ - rules["TGO_a"], bounds.oxide_bottom,
                     right_right + rules["TGO_a"], bounds.oxide_top)

    # Pull-downs start at the oxide edge; the right one is raised to fit its gate contact below
    plan["left_bottom"] = bounds.oxide_bottom + rules["TGO_a"]
    plan["right_bottom"] = plan["left_bottom"] + RIGHT_RAISE

    # Refuse a cell that no longer fits the kit's bounds
    problems = []
    if island_right > cell.width - bounds.side:
        problems.append(f"island ends at {kit.um(island_right)} um, past {kit.um(cell.width - bounds.side)} um")
    if plan["oxide"][2] > cell.width - bounds.oxide_edge:
        problems.append(f"thick oxide ends at {kit.um(plan['oxide'][2])} um, "
                        f"past {kit.um(cell.width - bounds.oxide_edge)} um")
    if bounds.p_bottom + sizes.out_p_w > bounds.p_top:
        problems.append(f"{kit.um(sizes.out_p_w)} um PMOS fingers exceed the island's P+ band")
    if bounds.p_bottom + sizes.cross_w > bounds.p_top:
        problems.append(f"{kit.um(sizes.cross_w)} um cross-coupled PMOS fingers exceed the island's P+ band")
    if bounds.n_bottom + sizes.out_n_w > bounds.n_top:
        problems.append(f"the {kit.um(sizes.out_n_w)} um output NMOS exceeds the hv N+ band")
    if plan["right_bottom"] + sizes.pull_down_w > bounds.n_top:
        problems.append(f"the {kit.um(sizes.pull_down_w)} um pull-downs exceed the hv N+ band")
    if problems:
        raise LayoutError(f"{cell.name}: " + "; ".join(problems))
    return plan


def draw(cell, sizes):
    """Draw the up shifter into cell and return its floorplan."""
    width = cell.width
    plan = floorplan(cell, sizes)
    bounds = plan["bounds"]
    rules = bounds.rules
    cell.core_well = plan["core_well"]
    island = plan["island"]
    cell.tap_cuts = [plan["tap_cut"]]
    vss_top = cell.kit.vss_rail[1]
    vdd_bottom = cell.kit.vdd_rail[0]
    inverter_gates = plan["inverter_gates"]
    left_gates, right_gates = plan["left_gates"], plan["right_gates"]
    p_bottom = bounds.p_bottom

    # Wiring past the inverter moves right with its extra fingers
    shift = inverter_gates[-1] - INV_GATE

    # Core inverter making A_N
    inv_n = (INV_N_TOP - INV_N_W, INV_N_TOP)
    inv_p = (INV_P_BOTTOM, INV_P_BOTTOM + INV_P_W)
    for x, tail in zip(inverter_gates, suffixes(sizes.inverter_fingers)):
        cell.device(f"MN_inv{tail}", LV_N, INV_N_W, LV_L, x, INV_N_TOP - INV_N_W // 2)
        cell.device(f"MP_inv{tail}", LV_P, INV_P_W, LV_L, x, INV_P_BOTTOM + INV_P_W // 2)

    # Pull-downs, X on the left and XB on the right of the island
    left = (plan["left_bottom"], plan["left_bottom"] + sizes.pull_down_w)
    right = (plan["right_bottom"], plan["right_bottom"] + sizes.pull_down_w)
    for x, tail in zip(left_gates, suffixes(sizes.pull_down_fingers)):
        place(cell, f"MN_x{tail}", HV_N, sizes.pull_down_w, x, left[0])
    for x, tail in zip(right_gates, suffixes(sizes.pull_down_fingers)):
        place(cell, f"MN_xb{tail}", HV_N, sizes.pull_down_w, x, right[0])

    # PMOS strip in the island: X or VDDH | MP_x | ... | VDDH | MP_out0 | Y | MP_out1 | VDDH | ...
    # ... | VDDH | MP_xb | ... | XB or VDDH
    gates = plan["gates"]
    cross = sizes.cross_fingers
    outputs = gates[cross:-cross]
    narrow = (p_bottom, p_bottom + sizes.cross_w)
    wide = (p_bottom, p_bottom + sizes.out_p_w)
    for x, tail in zip(gates[:cross], suffixes(cross)):
        place(cell, f"MP_x{tail}", HV_P, sizes.cross_w, x, p_bottom)
    for index, x in enumerate(outputs):
        place(cell, f"MP_out{index}", HV_P, sizes.out_p_w, x, p_bottom)
    for x, tail in zip(gates[-cross:], suffixes(cross)):
        place(cell, f"MP_xb{tail}", HV_P, sizes.cross_w, x, p_bottom)

    # Output NMOS under the output gates from the second on: Y | MN_out | VSS | MN_out | Y ...
    n_gates = outputs[1:1 + sizes.out_n_fingers]
    out_n = (bounds.n_bottom, bounds.n_bottom + sizes.out_n_w)
    for x, tail in zip(n_gates, suffixes(sizes.out_n_fingers)):
        place(cell, f"MN_out{tail}", HV_N, sizes.out_n_w, x, bounds.n_bottom)

    # Island well, its tap, joined to the strip end when abutted, and the thick oxide over every hv device
    ntap = plan["ntap"]
    strip_left = gates[0] - HV_GATE - ACTIV_PAST_GATE
    strip_right = gates[-1] + HV_GATE + ACTIV_PAST_GATE
    cell.rect(layers.NWELL, *island)
    cell.rect(layers.ACTIV, *ntap)
    if plan["tap_abutted"]:
        cell.rect(layers.ACTIV, strip_right, narrow[0], ntap[0], narrow[1])
    cell.rect(layers.THICKGATEOX, *plan["oxide"])

    # Take the PMOS pSD down to the VSS line so it merges with the facing substrate tap
    psd_right = ntap[0] if plan["tap_abutted"] else strip_right + rules["pSD_c"]
    cell.rect(layers.PSD, strip_left - rules["pSD_c"], 0, psd_right,
              p_bottom + sizes.out_p_w + rules["pSD_i1"])

    # Inverter gates and the A pin
    for x in inverter_gates:
        cell.poly(x - LV_GATE, INV_N_TOP + 170, x + LV_GATE, INV_P_BOTTOM - 170)
    cell.poly(INV_GATE - LV_GATE, 1665, 870 + shift, 1965)
    cell.poly_contact(720 + shift, 1815, metal=(590 + shift, A_BOTTOM, 1360 + shift, 1990))
    cell.metal1(1150 + shift, A_BOTTOM, 1360 + shift, A_TOP[1])
    cell.metal1(1150 + shift, A_TOP[0], left_gates[0] + 130, A_TOP[1])
    cell.pin("A", "Metal1", 590 + shift, A_BOTTOM, 1360 + shift, 1990)

    # A to the left pull-down over the top ends of its gates
    cell.poly(left_gates[0] - 150, left[1] + 170, left_gates[-1] + 150, 3100)
    a_gate = left_gates[0]
    cell.poly_contact(a_gate, 2950, metal=(a_gate - 180, A_TOP[0], a_gate + 130, A_TOP[1]))

    # Inverter diffusion: the supply columns alternate with A_N from the right
    inverter_columns = columns_of(inverter_gates, LV_CONTACT)
    a_n_columns = inverter_columns[-2::-2]
    for x in a_n_columns:
        a_n_n = cell.diff_contacts(x, *inv_n)
        a_n_p = cell.diff_contacts(x, *inv_p)
        cell.metal1(a_n_n[0], a_n_n[1], a_n_n[2], a_n_p[3])
    for x in inverter_columns[::-2]:
        inv_vss = cell.diff_contacts(x, *inv_n)
        inv_vdd = cell.diff_contacts(x, *inv_p)
        cell.metal1(inv_vss[0], vss_top - 10, inv_vss[2], inv_vss[3])
        cell.metal1(inv_vdd[0], inv_vdd[1], inv_vdd[2], vdd_bottom + 10)

    # Pull-down columns, VSS on the outer side of each
    left_columns = columns_of(left_gates, HV_CONTACT)
    right_columns = columns_of(right_gates, HV_CONTACT)
    left_vss, left_x = left_columns[0::2], left_columns[1::2]
    right_vss, right_xb = right_columns[::-2], right_columns[-2::-2]

    # XB columns behind a VSS column are reached over Metal2, which A_N must not cross
    xb_over_metal2 = [x for x in right_xb if x != right_columns[0]]

    # A_N across the cell on Metal2 to the right pull-down, gated from below the first gate, or the last
    for x in a_n_columns:
        cell.via1(x, A_N_Y)
    if xb_over_metal2:
        contact_x = right_gates[-1] + HV_GATE - 150
    else:
        contact_x = right_gates[0] - HV_GATE + 150
    x, y = contact_x, vss_top + 180 + 150
    cell.poly(x - 150, y - 150, x + 150, right[0] - 170)
    if len(right_gates) > 1:
        cell.poly(right_gates[0] - HV_GATE, y - 150, right_gates[-1] + HV_GATE, right[0] - 170)
    cell.poly_contact(x, y, metal=(x - 150, y - 150, x + 150, y + 150))
    cell.via1(x, y)
    cell.metal2(min(a_n_columns) - 145, A_N_Y - 105, x + 100, A_N_Y + 105)
    cell.metal2(x - 100, y - 145, x + 100, A_N_Y + 105)

    # Pull-down diffusion; a VSS column too close to the A_N contact takes the VSS bar only
    left_boxes = {x: cell.diff_contacts(x, *left) for x in left_columns}
    right_boxes = {x: cell.diff_contacts(x, *right) for x in right_columns}
    for x in left_vss:
        box = left_boxes[x]
        cell.metal1(box[0], vss_top - 10, box[2], box[3])
    for x in right_vss:
        box = right_boxes[x]
        clear = box[0] >= contact_x + 150 + METAL1_SPACE or box[2] <= contact_x - 150 - METAL1_SPACE
        cell.metal1(box[0], vss_top - 10 if clear else box[1], box[2], VSS_BAR[1])

    # Strip diffusion: X columns narrowed to clear the XB gate contact
    between = [(a + b) // 2 for a, b in zip(gates, gates[1:])]
    strip_columns = [gates[0] - HV_CONTACT, *between, gates[-1] + HV_CONTACT]
    nets = strip_nets(cross, len(outputs))
    strip = []
    for index, (x, net) in enumerate(zip(strip_columns, nets)):
        extent = wide if cross <= index <= cross + len(outputs) else narrow
        strip.append(cell.diff_contacts(x, *extent, side=0 if net == "X" else METAL1_END))
    x_strip = [box for box, net in zip(strip, nets) if net == "X"]
    xb_strip = [box for box, net in zip(strip, nets) if net == "XB"]
    vddh_boxes = [box for box, net in zip(strip, nets) if net == "VDDH"]
    y_p = [box for box, net in zip(strip, nets) if net == "Y"]
    y_columns = [x for x, net in zip(strip_columns, nets) if net == "Y"]

    # Tap contact at the tap's far end; an abutted tap joins the strip end, too close for a Via1 of its own
    tap = cell.diff_contacts(ntap[2] - CONTACT_IN_ACTIV - CONTACT // 2, ntap[1], ntap[3])
    if plan["tap_abutted"]:
        cell.metal1(vddh_boxes[-1][0], tap[1], tap[2], tap[3])
    else:
        vddh_boxes.append(tap)

    # Gates of the strip: XB on the left cross-coupled fingers, X on the rest and the output NMOS
    first, last = gates[0], gates[-1]
    for x in gates[:cross]:
        cell.poly(x - HV_GATE, narrow[1] + 170, x + HV_GATE, XB_Y + 150)
    cell.poly(first - HV_GATE, XB_Y - 150, gates[cross - 1] + HV_GATE, XB_Y + 150)
    cell.poly_contact(first, XB_Y, metal=(first - 150, XB_Y - 150, first + 150, XB_Y + 150))
    cell.poly(outputs[0] - HV_GATE, 1460, last + HV_GATE, 1660)
    for x in gates[-cross:]:
        cell.poly(x - HV_GATE, narrow[1] + 170, x + HV_GATE, 1460)
    cell.poly(outputs[0] - HV_GATE, 1460, outputs[0] + HV_GATE, X_CONTACT_Y + 150)
    for x in n_gates:
        cell.poly(x - HV_GATE, 1460, x + HV_GATE, out_n[0] - 170)
    x_contact = y_columns[0] - 130 - 180 - 130
    cell.poly(x_contact - 150, X_CONTACT_Y - 150, x_contact + 150, X_CONTACT_Y + 150)
    cell.poly_contact(x_contact, X_CONTACT_Y, metal=(x_contact - 130, X_BAR[0], x_contact + 130, X_BAR[1]))

    # X: left pull-down, strip columns and the X gates
    for box in x_strip:
        cell.metal1(box[0], box[1], box[2], X_BAR[1])
    bar_left = x_strip[0][0]
    if left_columns[-1] in left_x:
        box = left_boxes[left_columns[-1]]
        cell.metal1(box[0], box[1], box[2], X_BAR[1])
        bar_left = box[0]
    cell.metal1(bar_left, X_BAR[0], x_contact + 130, X_BAR[1])

    # X columns behind a VSS column over Metal2 to the first strip column
    behind = [x for x in left_x if x != left_columns[-1]]
    if behind:
        target = (x_strip[0][0] + x_strip[0][2]) // 2
        for x in behind + [target]:
            cell.via1(x, X_CONTACT_Y)
        cell.metal2(behind[0] - 145, X_CONTACT_Y - 105, target + 145, X_CONTACT_Y + 105)

    # XB: strip columns, right pull-down and the XB gate over Metal2
    xb_columns = [(box[0] + box[2]) // 2 for box in xb_strip]
    for x in [first] + xb_columns + xb_over_metal2:
        cell.via1(x, XB_Y)
    cell.metal2(first - 145, XB_Y - 105, max(xb_columns + xb_over_metal2) + 145, XB_Y + 105)
    for box in xb_strip:
        cell.metal1(box[0], box[1], box[2], XB_Y + 145)
    if right_columns[0] in right_xb:
        cell.metal1(xb_strip[-1][0], XB_Y - 115, right_boxes[right_columns[0]][2], XB_Y + 145)

    # Output NMOS columns: Y on each side of a VSS source, starting with Y
    n_columns = [n_gates[0] - HV_CONTACT] + [x + HV_CONTACT for x in n_gates]
    vss_columns = n_columns[1::2]
    y_n = {}
    for index, x in enumerate(n_columns[0::2]):
        # A Y drain past the first source stops short of the VSS bar that crosses it
        top = out_n[1] if index == 0 else VSS_BAR[0] - METAL1_SPACE - METAL1_END + CONTACT_IN_ACTIV
        y_n[x] = cell.diff_contacts(x, out_n[0], top)

    # Y: output drains joined by the pin columns and, with more than one, the Y bar
    for box in y_p:
        x = (box[0] + box[2]) // 2
        top = y_n[x][3] if x in y_n else Y_BAR[1]
        cell.pin("Y", "Metal1", box[0], box[1], box[2], top)
    if len(y_p) > 1:
        cell.pin("Y", "Metal1", y_p[0][0], Y_BAR[0], y_p[-1][2], Y_BAR[1])
    cell.pin("Y", "Metal1", y_p[0][2] - Y_STUB_LENGTH, Y_STUB[0], y_p[0][2], Y_STUB[1])

    # Output NMOS sources over the top bar to the right pull-down sources
    for x in vss_columns:
        out_vss = cell.diff_contacts(x, *out_n)
        cell.metal1(out_vss[0], out_vss[1], out_vss[2], VSS_BAR[1])
    cell.metal1(vss_columns[0] - 130, VSS_BAR[0], max(right_boxes[x][2] for x in right_vss), VSS_BAR[1])

    # VDDH over Metal2 from the island sources and tap
    centres = [(box[0] + box[2]) // 2 for box in vddh_boxes]
    for box, x in zip(vddh_boxes, centres):
        cell.metal1(box[0], VDDH_VIA_Y - 145, box[2], box[3])
        cell.via1(x, VDDH_VIA_Y)
    cell.metal2(centres[0] - 145, VDDH_VIA_Y - 105, centres[-1] + 145, VDDH_VIA_Y + 105)

    # Drop to the strap on site centres only. A facing cell in the row below may sit at any site
    # offset, and on this lattice its Via2 either coincides with one of ours or clears V2.b.
    site = cell.kit.site_width
    for x in range(site // 2, width, site):
        if centres[0] - 45 <= x <= centres[-1] + 45:
            cell.via2(x, 0)
            cell.metal2(x - 100, -145, x + 100, VDDH_VIA_Y)
    cell.pin("VDDH", "Metal3", 0, -220, width, 220)
    return plan
