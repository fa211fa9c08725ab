# Up shifter layout

from dataclasses import dataclass

from . import layers
from .cell import (ACTIV_PAST_GATE, CONTACT, CONTACT_IN_ACTIV, GATE_JOIN, HV_CONTACT, HV_GATE, HV_L, HV_N,
                   HV_P, LANDING, LV_CONTACT, LV_GATE, METAL1_END, METAL1_SPACE, METAL2_WIDTH, N_TOP, OVERLAP,
                   P_BOTTOM, PAD, VIA1_LONG, VIA1_SHORT, VIA2_LONG, VIA2_SHORT, suffixes)
from .island import diagonal, island_bounds, read_rules, tap_cut

# Pitches of the generators' devices
CONTACTED_PITCH = 2 * HV_CONTACT
LV_CONTACTED_PITCH = 2 * LV_CONTACT
WIDTH_STEP_PITCH = 860

# Core inverter
INV_GATE = 535
INV_N_W, INV_P_W = 500, 750

# Island tap and pull-down raise
NTAP_SIZE = (300, 420)
RIGHT_RAISE = 70

# Routing heights
VDDH_VIA_Y = 600
XB_Y = 1420
XB_JOIN = (1305, XB_Y + VIA1_LONG)
X_GATE_BAR = (1460, 1660)
X_BAR = (1760, 1960)
X_CONTACT_Y = 1860
Y_BAR = (1700, 1900)
A_TOP = (2820, 3080)
A_N_Y = 3030
VSS_BAR = (3080, 3340)

# Contact and riser of A
A_CONTACT = (720, 1815)
A_RISER = (1150, 1360)

# Each pin stub lies on a Metal2 track row and is wide enough for a Via1 at every track phase.
A_BOTTOM, A_PIN_TOP = 1550, 1990
Y_STUB = (2410, 2630)
Y_STUB_LENGTH = 670

# VDDH strap half height
VDDH_STRAP = 220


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
    # the strip draws whole so that it can stop at an abutted tap.
    cell.device(name, kind, w, HV_L, x, bottom + w // 2, skip=(layers.NWELL, layers.THICKGATEOX, layers.PSD))
    return bottom, bottom + w


def fingers(first, pitch, count):
    return tuple(first + index * pitch for index in range(count))


def columns_of(gates, contact):
    """Contact columns on either side of gates that share their inner columns."""
    return [gates[0] - contact] + [x + contact for x in gates]


def strip_nets(cross, outputs):
    """Net of each strip column, VDDH on both sides of the output fingers and alternating outwards."""
    left = ["VDDH" if (cross - index) % 2 == 0 else "X" for index in range(cross)]
    middle = ["VDDH" if index % 2 == 0 else "Y" for index in range(outputs + 1)]
    right = ["VDDH" if index % 2 == 0 else "XB" for index in range(1, cross + 1)]
    return left + middle + right


def metal2_bar(cell, left, right, y):
    """Join Via1 pads at height y from x = left to x = right on Metal2."""
    cell.metal2(left - VIA1_LONG, y - VIA1_SHORT, right + VIA1_LONG, y + VIA1_SHORT)


def floorplan(cell, sizes):
    """Place the well, island and hv columns from the kit's worst-case bounds."""
    kit = cell.kit

    # Refuse impossible finger counts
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

    # Fit the core well
    plan["inverter_gates"] = fingers(INV_GATE, LV_CONTACTED_PITCH, sizes.inverter_fingers)
    core_right = plan["inverter_gates"][-1] + LV_GATE + ACTIV_PAST_GATE + rules["NW_c"]
    plan["core_well"] = (0, core_right - kit.template.nwell_side_reach)

    # Place the left pull-down
    left_activ = core_right + rules["NW_d1_dig"]
    left_gate = left_activ + ACTIV_PAST_GATE + HV_GATE
    plan["left_gates"] = fingers(left_gate, CONTACTED_PITCH, sizes.pull_down_fingers)
    left_right = plan["left_gates"][-1] + HV_GATE + ACTIV_PAST_GATE

    # Start the island past neighbours
    island_left = max(bounds.side, left_right + rules["NW_d1_dig"],
                      core_right + diagonal(rules["NW_b1"], kit.template.nwell_bottom - bounds.top))

    # Place the PMOS strip
    first = island_left + rules["NW_c1_dig"] + ACTIV_PAST_GATE + HV_GATE
    left_cross = fingers(first, CONTACTED_PITCH, sizes.cross_fingers)
    outputs = fingers(left_cross[-1] + WIDTH_STEP_PITCH, CONTACTED_PITCH, sizes.out_p_fingers)
    right_cross = fingers(outputs[-1] + WIDTH_STEP_PITCH, CONTACTED_PITCH, sizes.cross_fingers)
    plan["gates"] = left_cross + outputs + right_cross
    strip_right = plan["gates"][-1] + HV_GATE + ACTIV_PAST_GATE

    # Place the island tap beside the strip, clear of its pSD. Where the strip ends in VDDH the tap
    # abuts it instead, at the edge of the pSD around the last gate, with its contact clear of
    # that edge.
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

    # Place the right pull-down
    right_activ = island_right + rules["NW_d1_dig"]
    right_gate = right_activ + ACTIV_PAST_GATE + HV_GATE
    plan["right_gates"] = fingers(right_gate, CONTACTED_PITCH, sizes.pull_down_fingers)
    right_right = plan["right_gates"][-1] + HV_GATE + ACTIV_PAST_GATE

    # Cover hv devices with oxide
    plan["oxide"] = (left_activ - rules["TGO_a"], bounds.oxide_bottom,
                     right_right + rules["TGO_a"], bounds.oxide_top)

    # Start the pull-downs at the oxide edge. The right one is raised to fit its gate contact below.
    plan["left_bottom"] = bounds.oxide_bottom + rules["TGO_a"]
    plan["right_bottom"] = plan["left_bottom"] + RIGHT_RAISE

    # Check the kit's bounds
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


class UpShifter:
    """Device extents and wiring of one up shifter, drawn into its cell one step at a time."""

    def __init__(self, cell, sizes, plan):
        self.cell = cell
        self.sizes = sizes
        self.plan = plan
        self.rules = plan["bounds"].rules
        self.vss_top = cell.kit.vss_rail[1]
        self.inverter_gates = plan["inverter_gates"]
        self.left_gates, self.right_gates = plan["left_gates"], plan["right_gates"]

        # Wiring past the inverter moves right with its extra fingers.
        self.shift = self.inverter_gates[-1] - INV_GATE

        # Split strip gates by stage
        cross = sizes.cross_fingers
        self.gates = plan["gates"]
        self.outputs = self.gates[cross:-cross]
        self.n_gates = self.outputs[1:1 + sizes.out_n_fingers]

        # Find the device extents
        bounds = plan["bounds"]
        self.inverter_n = (N_TOP - INV_N_W, N_TOP)
        self.inverter_p = (P_BOTTOM, P_BOTTOM + INV_P_W)
        self.left = (plan["left_bottom"], plan["left_bottom"] + sizes.pull_down_w)
        self.right = (plan["right_bottom"], plan["right_bottom"] + sizes.pull_down_w)
        self.narrow = (bounds.p_bottom, bounds.p_bottom + sizes.cross_w)
        self.wide = (bounds.p_bottom, bounds.p_bottom + sizes.out_p_w)
        self.out_n = (bounds.n_bottom, bounds.n_bottom + sizes.out_n_w)
        self.strip_left = self.gates[0] - HV_GATE - ACTIV_PAST_GATE
        self.strip_right = self.gates[-1] + HV_GATE + ACTIV_PAST_GATE

        # Sort the pull-down columns
        self.left_columns = columns_of(self.left_gates, HV_CONTACT)
        self.right_columns = columns_of(self.right_gates, HV_CONTACT)
        self.left_vss, self.left_x = self.left_columns[0::2], self.left_columns[1::2]
        self.right_vss, self.right_xb = self.right_columns[::-2], self.right_columns[-2::-2]

        # XB columns behind a VSS column are reached over Metal2, which A_N must not cross.
        self.xb_over_metal2 = [x for x in self.right_xb if x != self.right_columns[0]]

    def place_devices(self):
        cell, sizes = self.cell, self.sizes
        cross = sizes.cross_fingers
        p_bottom = self.narrow[0]

        # Place the core inverter
        for x, tail in zip(self.inverter_gates, suffixes(sizes.inverter_fingers)):
            cell.nmos(f"MN_inv{tail}", INV_N_W, x)
            cell.pmos(f"MP_inv{tail}", INV_P_W, x)

        # Place the pull-downs
        for x, tail in zip(self.left_gates, suffixes(sizes.pull_down_fingers)):
            place(cell, f"MN_x{tail}", HV_N, sizes.pull_down_w, x, self.left[0])
        for x, tail in zip(self.right_gates, suffixes(sizes.pull_down_fingers)):
            place(cell, f"MN_xb{tail}", HV_N, sizes.pull_down_w, x, self.right[0])

        # Place the PMOS strip
        for x, tail in zip(self.gates[:cross], suffixes(cross)):
            place(cell, f"MP_x{tail}", HV_P, sizes.cross_w, x, p_bottom)
        for index, x in enumerate(self.outputs):
            place(cell, f"MP_out{index}", HV_P, sizes.out_p_w, x, p_bottom)
        for x, tail in zip(self.gates[-cross:], suffixes(cross)):
            place(cell, f"MP_xb{tail}", HV_P, sizes.cross_w, x, p_bottom)

        # Place the output NMOS
        for x, tail in zip(self.n_gates, suffixes(sizes.out_n_fingers)):
            place(cell, f"MN_out{tail}", HV_N, sizes.out_n_w, x, self.out_n[0])

    def draw_island(self):
        cell, plan = self.cell, self.plan
        ntap = plan["ntap"]

        # Draw the island and tap
        cell.rect(layers.NWELL, *plan["island"])
        cell.rect(layers.ACTIV, *ntap)
        if plan["tap_abutted"]:
            cell.rect(layers.ACTIV, self.strip_right, self.narrow[0], ntap[0], self.narrow[1])

        # Cover hv devices with oxide
        cell.rect(layers.THICKGATEOX, *plan["oxide"])

        # The PMOS pSD runs down to the VSS line so that it merges with the facing substrate tap.
        psd_right = ntap[0] if plan["tap_abutted"] else self.strip_right + self.rules["pSD_c"]
        cell.rect(layers.PSD, self.strip_left - self.rules["pSD_c"], 0, psd_right,
                  self.wide[1] + self.rules["pSD_i1"])

    def draw_input(self):
        cell, shift = self.cell, self.shift

        # Gate the inverter from A
        for x in self.inverter_gates:
            cell.band_gate(x)
        a_x, a_y = A_CONTACT[0] + shift, A_CONTACT[1]
        cell.poly(self.inverter_gates[0] - LV_GATE, a_y - PAD, a_x + PAD, a_y + PAD)
        cell.poly_contact(a_x, a_y, metal=(a_x - LANDING, A_BOTTOM, A_RISER[1] + shift, A_PIN_TOP))

        # Raise A to its bar
        cell.metal1(A_RISER[0] + shift, A_BOTTOM, A_RISER[1] + shift, A_TOP[1])
        cell.metal1(A_RISER[0] + shift, A_TOP[0], self.left_gates[0] + LANDING, A_TOP[1])
        cell.pin("A", "Metal1", a_x - LANDING, A_BOTTOM, A_RISER[1] + shift, A_PIN_TOP)

        # Gate the left pull-down
        gate, y = self.left_gates[0], (A_TOP[0] + A_TOP[1]) // 2
        cell.poly(gate - PAD, self.left[1] + GATE_JOIN, self.left_gates[-1] + PAD, y + PAD)
        cell.poly_contact(gate, y, metal=(gate - LANDING, A_TOP[0], gate + LANDING, A_TOP[1]))

    def draw_inverter_columns(self):
        """Contact the inverter, its supply columns alternating with A_N from the right, and return
        the A_N columns."""
        cell = self.cell
        columns = columns_of(self.inverter_gates, LV_CONTACT)
        a_n_columns = columns[-2::-2]
        for x in a_n_columns:
            cell.strap(cell.diff_contacts(x, *self.inverter_n), cell.diff_contacts(x, *self.inverter_p))
        for x in columns[::-2]:
            vss = cell.diff_contacts(x, *self.inverter_n)
            vdd = cell.diff_contacts(x, *self.inverter_p)
            cell.to_rails([vss], [vdd])
        return a_n_columns

    def route_a_n(self, a_n_columns):
        """Take A_N across the cell on Metal2 to the right pull-down and return the x of its contact."""
        cell, gates = self.cell, self.right_gates
        for x in a_n_columns:
            cell.via1(x, A_N_Y)

        # Contact the right pull-down gates
        if self.xb_over_metal2:
            x = gates[-1] + HV_GATE - PAD
        else:
            x = gates[0] - HV_GATE + PAD
        y = self.vss_top + METAL1_SPACE + PAD
        gate_bottom = self.right[0] - GATE_JOIN
        cell.poly(x - PAD, y - PAD, x + PAD, gate_bottom)
        if len(gates) > 1:
            cell.poly(gates[0] - HV_GATE, y - PAD, gates[-1] + HV_GATE, gate_bottom)
        cell.poly_contact(x, y, metal=(x - PAD, y - PAD, x + PAD, y + PAD))

        # Drop A_N to the contact
        half = METAL2_WIDTH // 2
        cell.via1(x, y)
        cell.metal2(min(a_n_columns) - VIA1_LONG, A_N_Y - VIA1_SHORT, x + half, A_N_Y + VIA1_SHORT)
        cell.metal2(x - half, y - VIA1_LONG, x + half, A_N_Y + VIA1_SHORT)
        return x

    def draw_pull_down_columns(self, contact_x):
        """Contact the pull-downs, take their VSS columns down, and return the contact boxes."""
        cell = self.cell
        left_boxes = {x: cell.diff_contacts(x, *self.left) for x in self.left_columns}
        right_boxes = {x: cell.diff_contacts(x, *self.right) for x in self.right_columns}
        cell.to_rails([left_boxes[x] for x in self.left_vss])

        # A VSS column too close to the A_N contact takes the VSS bar only.
        for x in self.right_vss:
            box = right_boxes[x]
            clear = box[0] >= contact_x + PAD + METAL1_SPACE or box[2] <= contact_x - PAD - METAL1_SPACE
            cell.metal1(box[0], self.vss_top - OVERLAP if clear else box[1], box[2], VSS_BAR[1])
        return left_boxes, right_boxes

    def draw_strip_columns(self):
        """Contact the PMOS strip and return its Metal1 boxes by net, VDDH with the island tap."""
        cell, plan = self.cell, self.plan
        cross, outputs = self.sizes.cross_fingers, len(self.outputs)

        # Contact the strip columns
        between = [(a + b) // 2 for a, b in zip(self.gates, self.gates[1:])]
        columns = [self.gates[0] - HV_CONTACT, *between, self.gates[-1] + HV_CONTACT]
        nets = strip_nets(cross, outputs)
        boxes = {net: [] for net in ("X", "XB", "VDDH", "Y")}
        y_columns = []
        for index, (x, net) in enumerate(zip(columns, nets)):
            extent = self.wide if cross <= index <= cross + outputs else self.narrow

            # The Metal1 of an X column is narrowed to clear the XB gate contact.
            side = 0 if net == "X" else METAL1_END
            boxes[net].append(cell.diff_contacts(x, *extent, side=side))
            if net == "Y":
                y_columns.append(x)

        # Contact the tap at its far end. An abutted tap joins the strip end instead of taking a
        # Via1 of its own, which would not fit.
        ntap = plan["ntap"]
        tap = cell.diff_contacts(ntap[2] - CONTACT_IN_ACTIV - CONTACT // 2, ntap[1], ntap[3])
        if plan["tap_abutted"]:
            cell.metal1(boxes["VDDH"][-1][0], tap[1], tap[2], tap[3])
        else:
            boxes["VDDH"].append(tap)
        return boxes, y_columns

    def draw_strip_gates(self, y_columns):
        """Gate the strip, XB on the left cross-coupled fingers and X on the rest and on the output
        NMOS, and return the x of the X gate contact."""
        cell, gates, outputs = self.cell, self.gates, self.outputs
        cross = self.sizes.cross_fingers
        strip_top = self.narrow[1] + GATE_JOIN

        # Gate MP_x from XB
        first = gates[0]
        for x in gates[:cross]:
            cell.poly(x - HV_GATE, strip_top, x + HV_GATE, XB_Y + PAD)
        cell.poly(first - HV_GATE, XB_Y - PAD, gates[cross - 1] + HV_GATE, XB_Y + PAD)
        cell.poly_contact(first, XB_Y, metal=(first - PAD, XB_Y - PAD, first + PAD, XB_Y + PAD))

        # Gate the rest from X
        cell.poly(outputs[0] - HV_GATE, X_GATE_BAR[0], gates[-1] + HV_GATE, X_GATE_BAR[1])
        for x in gates[-cross:]:
            cell.poly(x - HV_GATE, strip_top, x + HV_GATE, X_GATE_BAR[0])
        cell.poly(outputs[0] - HV_GATE, X_GATE_BAR[0], outputs[0] + HV_GATE, X_CONTACT_Y + PAD)
        for x in self.n_gates:
            cell.poly(x - HV_GATE, X_GATE_BAR[0], x + HV_GATE, self.out_n[0] - GATE_JOIN)

        # Contact the X gates
        x_contact = y_columns[0] - LANDING - METAL1_SPACE - LANDING
        cell.poly_contact(x_contact, X_CONTACT_Y,
                          metal=(x_contact - LANDING, X_BAR[0], x_contact + LANDING, X_BAR[1]))
        return x_contact

    def wire_x(self, x_strip, left_boxes, x_contact):
        cell, last = self.cell, self.left_columns[-1]

        # Join X on its bar
        for box in x_strip:
            cell.metal1(box[0], box[1], box[2], X_BAR[1])
        bar_left = x_strip[0][0]
        if last in self.left_x:
            box = left_boxes[last]
            cell.metal1(box[0], box[1], box[2], X_BAR[1])
            bar_left = box[0]
        cell.metal1(bar_left, X_BAR[0], x_contact + LANDING, X_BAR[1])

        # Route hidden X columns
        behind = [x for x in self.left_x if x != last]
        if behind:
            target = (x_strip[0][0] + x_strip[0][2]) // 2
            for x in behind + [target]:
                cell.via1(x, X_CONTACT_Y)
            metal2_bar(cell, behind[0], target, X_CONTACT_Y)

    def wire_xb(self, xb_strip, right_boxes):
        cell, first = self.cell, self.gates[0]

        # Route XB over Metal2
        xb_columns = [(box[0] + box[2]) // 2 for box in xb_strip]
        for x in [first] + xb_columns + self.xb_over_metal2:
            cell.via1(x, XB_Y)
        metal2_bar(cell, first, max(xb_columns + self.xb_over_metal2), XB_Y)

        # Join XB columns on Metal1
        for box in xb_strip:
            cell.metal1(box[0], box[1], box[2], XB_JOIN[1])
        if self.right_columns[0] in self.right_xb:
            cell.metal1(xb_strip[-1][0], XB_JOIN[0], right_boxes[self.right_columns[0]][2], XB_JOIN[1])

    def draw_output(self, y_p, right_boxes):
        cell, out_n = self.cell, self.out_n

        # Contact the output NMOS
        columns = columns_of(self.n_gates, HV_CONTACT)
        vss_columns = columns[1::2]
        y_n = {}
        for index, x in enumerate(columns[0::2]):
            # A Y drain past the first source stops short of the VSS bar that crosses it.
            top = out_n[1] if index == 0 else VSS_BAR[0] - METAL1_SPACE - METAL1_END + CONTACT_IN_ACTIV
            y_n[x] = cell.diff_contacts(x, out_n[0], top)

        # Draw the Y pin
        for box in y_p:
            x = (box[0] + box[2]) // 2
            top = y_n[x][3] if x in y_n else Y_BAR[1]
            cell.pin("Y", "Metal1", box[0], box[1], box[2], top)
        if len(y_p) > 1:
            cell.pin("Y", "Metal1", y_p[0][0], Y_BAR[0], y_p[-1][2], Y_BAR[1])
        cell.pin("Y", "Metal1", y_p[0][2] - Y_STUB_LENGTH, Y_STUB[0], y_p[0][2], Y_STUB[1])

        # Join the VSS sources
        for x in vss_columns:
            out_vss = cell.diff_contacts(x, *out_n)
            cell.metal1(out_vss[0], out_vss[1], out_vss[2], VSS_BAR[1])
        bar_right = max(right_boxes[x][2] for x in self.right_vss)
        cell.metal1(vss_columns[0] - LANDING, VSS_BAR[0], bar_right, VSS_BAR[1])

    def wire_vddh(self, vddh_boxes):
        cell = self.cell

        # Join VDDH over Metal2
        centres = [(box[0] + box[2]) // 2 for box in vddh_boxes]
        for box, x in zip(vddh_boxes, centres):
            cell.metal1(box[0], VDDH_VIA_Y - VIA1_LONG, box[2], box[3])
            cell.via1(x, VDDH_VIA_Y)
        metal2_bar(cell, centres[0], centres[-1], VDDH_VIA_Y)

        # Drop to the strap on site centres only. A facing cell in the row below may sit at any site
        # offset, and on this lattice its Via2 either coincides with one of ours or clears V2.b.
        site, reach = cell.kit.site_width, VIA1_LONG - VIA2_SHORT
        for x in range(site // 2, cell.width, site):
            if centres[0] - reach <= x <= centres[-1] + reach:
                cell.via2(x, 0)
                cell.metal2(x - VIA2_SHORT, -VIA2_LONG, x + VIA2_SHORT, VDDH_VIA_Y)
        cell.pin("VDDH", "Metal3", 0, -VDDH_STRAP, cell.width, VDDH_STRAP)


def draw(cell, sizes):
    """Draw the up shifter into cell and return its floorplan."""
    plan = floorplan(cell, sizes)
    cell.core_well = plan["core_well"]
    cell.tap_cuts = [plan["tap_cut"]]
    shifter = UpShifter(cell, sizes, plan)

    # Place devices, island and input
    shifter.place_devices()
    shifter.draw_island()
    shifter.draw_input()

    # Contact inverter and pull-downs
    a_n_columns = shifter.draw_inverter_columns()
    contact_x = shifter.route_a_n(a_n_columns)
    left_boxes, right_boxes = shifter.draw_pull_down_columns(contact_x)

    # Contact and gate the strip
    strip, y_columns = shifter.draw_strip_columns()
    x_contact = shifter.draw_strip_gates(y_columns)

    # Wire the nets
    shifter.wire_x(strip["X"], left_boxes, x_contact)
    shifter.wire_xb(strip["XB"], right_boxes)
    shifter.draw_output(strip["Y"], right_boxes)
    shifter.wire_vddh(strip["VDDH"])
    return plan
