# di_lsup_x1 layout

from layout import layers
from layout.island import diagonal, island_bounds, read_rules, tap_cut

SITES = 21

LV_N, LV_P = "sg13_lv_nmos", "sg13_lv_pmos"
HV_N, HV_P = "sg13_hv_nmos", "sg13_hv_pmos"
LV_L, HV_L = 130, 450
LV_GATE, HV_GATE = LV_L // 2, HV_L // 2
HV_CONTACT = 415

# Device geometry of the generators
ACTIV_PAST_GATE = 340
CONTACTED_PITCH = 830
WIDTH_STEP_PITCH = 860

# Core inverter at the left edge, in its own VDD well
INV_GATE = 535
A_N_COLUMN, SUPPLY_COLUMN = 280, 790
INV_N_TOP, INV_P_BOTTOM = 1330, 2300

# Device sizes
PULL_DOWN_W, OUT_N_W = 1900, 1000
CROSS_W, OUT_P_W = 300, 580
NTAP_SIZE = (300, 420)
RIGHT_RAISE = 70

# Routing heights
VDDH_VIA_Y = 600
XB_Y = 1420
X_BAR = (1760, 1960)
X_CONTACT_Y = 1860
A_TOP = (2820, 3080)
A_N_Y = 3030
VSS_BAR = (3080, 3340)

# Pin stubs on Metal2 track rows, wide enough for a Via1 at every track phase
A_BOTTOM = 1550
Y_STUB = (4655, 2410, 2630)


def hv(cell, name, kind, w, x, bottom):
    # Leave out the generator's wells and thick oxide, which assume no DigiBnd
    cell.device(name, kind, w, HV_L, x, bottom + w // 2, skip=(layers.NWELL, layers.THICKGATEOX))
    return bottom, bottom + w


class LayoutError(Exception):
    pass


def floorplan(cell):
    """Place the well, island and hv columns from the kit's worst-case bounds."""
    kit = cell.kit
    bounds = island_bounds(kit, read_rules(dbu=kit.dbu))
    rules = bounds.rules
    plan = {"bounds": bounds}

    # Core well just wide enough for the inverter PMOS
    core_right = INV_GATE + LV_GATE + ACTIV_PAST_GATE + rules["NW_c"]
    plan["core_well"] = (0, core_right - kit.template.nwell_side_reach)

    # Left pull-down clear of the core well
    left_activ = core_right + rules["NW_d1_dig"]
    plan["left_gate"] = left_activ + ACTIV_PAST_GATE + HV_GATE
    left_right = plan["left_gate"] + HV_GATE + ACTIV_PAST_GATE

    # Island: side bound, the left pull-down, and the core well corner
    island_left = max(bounds.side, left_right + rules["NW_d1_dig"],
                      core_right + diagonal(rules["NW_b1"], kit.template.nwell_bottom - bounds.top))

    # PMOS strip with a wider step where the finger width changes
    first = island_left + rules["NW_c1_dig"] + ACTIV_PAST_GATE + HV_GATE
    plan["gates"] = (first, first + WIDTH_STEP_PITCH, first + WIDTH_STEP_PITCH + CONTACTED_PITCH,
                     first + 2 * WIDTH_STEP_PITCH + CONTACTED_PITCH)
    strip_right = plan["gates"][-1] + HV_GATE + ACTIV_PAST_GATE

    # Island tap beside the strip, clear of its pSD
    ntap_left = strip_right + rules["pSD_c"] + rules["pSD_d1"]
    plan["ntap"] = (ntap_left, bounds.p_bottom, ntap_left + NTAP_SIZE[0], bounds.p_bottom + NTAP_SIZE[1])
    island_right = plan["ntap"][2] + rules["NW_e1_dig"]
    plan["island"] = (island_left, bounds.bottom, island_right, bounds.top)
    plan["tap_cut"] = tap_cut(island_left, island_right, kit, cell.width, rules)

    # Right pull-down clear of the island
    right_activ = island_right + rules["NW_d1_dig"]
    plan["right_gate"] = right_activ + ACTIV_PAST_GATE + HV_GATE
    right_right = plan["right_gate"] + HV_GATE + ACTIV_PAST_GATE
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
    if bounds.p_bottom + OUT_P_W > bounds.p_top:
        problems.append(f"{kit.um(OUT_P_W)} um PMOS fingers exceed the island's P+ band")
    if bounds.n_bottom + OUT_N_W > bounds.n_top:
        problems.append(f"the {kit.um(OUT_N_W)} um output NMOS exceeds the hv N+ band")
    if plan["right_bottom"] + PULL_DOWN_W > bounds.n_top:
        problems.append(f"the {kit.um(PULL_DOWN_W)} um pull-downs exceed the hv N+ band")
    if problems:
        raise LayoutError(f"{cell.name}: " + "; ".join(problems))
    return plan


def draw(cell):
    width = cell.width
    plan = floorplan(cell)
    bounds = plan["bounds"]
    cell.core_well = plan["core_well"]
    island = plan["island"]
    cell.tap_cuts = [plan["tap_cut"]]
    vss_top = cell.kit.vss_rail[1]
    vdd_bottom = cell.kit.vdd_rail[0]
    left_gate, right_gate = plan["left_gate"], plan["right_gate"]
    p_bottom = bounds.p_bottom

    # Core inverter making A_N
    cell.device("MN_inv", LV_N, 500, LV_L, INV_GATE, INV_N_TOP - 250)
    cell.device("MP_inv", LV_P, 750, LV_L, INV_GATE, INV_P_BOTTOM + 375)
    inv_n = (INV_N_TOP - 500, INV_N_TOP)
    inv_p = (INV_P_BOTTOM, INV_P_BOTTOM + 750)

    # Pull-downs, X on the left and XB on the right of the island
    left = hv(cell, "MN_x", HV_N, PULL_DOWN_W, left_gate, plan["left_bottom"])
    right = hv(cell, "MN_xb", HV_N, PULL_DOWN_W, right_gate, plan["right_bottom"])

    # PMOS strip in the island: X | MP_x | VDDH | MP_out0 | Y | MP_out1 | VDDH | MP_xb | XB
    g1, g2, g3, g4 = plan["gates"]
    narrow = hv(cell, "MP_x", HV_P, CROSS_W, g1, p_bottom)
    wide = hv(cell, "MP_out0", HV_P, OUT_P_W, g2, p_bottom)
    hv(cell, "MP_out1", HV_P, OUT_P_W, g3, p_bottom)
    hv(cell, "MP_xb", HV_P, CROSS_W, g4, p_bottom)
    out_n = hv(cell, "MN_out", HV_N, OUT_N_W, g3, bounds.n_bottom)

    # Island well, its tap and the thick oxide over every hv device
    cell.rect(layers.NWELL, *island)
    cell.rect(layers.ACTIV, *plan["ntap"])
    cell.rect(layers.THICKGATEOX, *plan["oxide"])

    # Take the PMOS pSD down to the VSS line so it merges with the facing substrate tap
    rules = bounds.rules
    strip_left = g1 - HV_GATE - ACTIV_PAST_GATE
    strip_right = g4 + HV_GATE + ACTIV_PAST_GATE
    cell.rect(layers.PSD, strip_left - rules["pSD_c"], 0, strip_right + rules["pSD_c"],
              p_bottom + OUT_P_W + rules["pSD_i1"])

    # Inverter gate and the A pin
    cell.poly(INV_GATE - LV_GATE, INV_N_TOP + 170, INV_GATE + LV_GATE, INV_P_BOTTOM - 170)
    cell.poly(INV_GATE - LV_GATE, 1665, 870, 1965)
    cell.poly_contact(720, 1815, metal=(590, A_BOTTOM, 1360, 1990))
    cell.metal1(1150, A_BOTTOM, 1360, A_TOP[1])
    cell.metal1(1150, A_TOP[0], left_gate + 130, A_TOP[1])
    cell.pin("A", "Metal1", 590, A_BOTTOM, 1360, 1990)

    # A to the left pull-down over its top end
    cell.poly(left_gate - 150, left[1] + 170, left_gate + 150, 3100)
    cell.poly_contact(left_gate, 2950, metal=(left_gate - 180, A_TOP[0], left_gate + 130, A_TOP[1]))

    # Inverter diffusion
    a_n_n = cell.diff_contacts(A_N_COLUMN, *inv_n)
    a_n_p = cell.diff_contacts(A_N_COLUMN, *inv_p)
    inv_vss = cell.diff_contacts(SUPPLY_COLUMN, *inv_n)
    inv_vdd = cell.diff_contacts(SUPPLY_COLUMN, *inv_p)
    cell.metal1(a_n_n[0], a_n_n[1], a_n_n[2], a_n_p[3])
    cell.metal1(inv_vss[0], vss_top - 10, inv_vss[2], inv_vss[3])
    cell.metal1(inv_vdd[0], inv_vdd[1], inv_vdd[2], vdd_bottom + 10)

    # A_N across the cell on Metal2 to the right pull-down, gated from below
    cell.via1(A_N_COLUMN, A_N_Y)
    x, y = right_gate - HV_GATE + 150, vss_top + 180 + 150
    cell.poly(right_gate - HV_GATE, y - 150, x + 150, right[0] - 170)
    cell.poly_contact(x, y, metal=(x - 150, y - 150, x + 150, y + 150))
    cell.via1(x, y)
    cell.metal2(A_N_COLUMN - 145, A_N_Y - 105, x + 100, A_N_Y + 105)
    cell.metal2(x - 100, y - 145, x + 100, A_N_Y + 105)

    # Pull-down diffusion
    left_vss = cell.diff_contacts(left_gate - HV_CONTACT, *left)
    left_x = cell.diff_contacts(left_gate + HV_CONTACT, *left)
    right_xb = cell.diff_contacts(right_gate - HV_CONTACT, *right)
    right_vss = cell.diff_contacts(right_gate + HV_CONTACT, *right)
    cell.metal1(left_vss[0], vss_top - 10, left_vss[2], left_vss[3])
    cell.metal1(right_vss[0], vss_top - 10, right_vss[2], VSS_BAR[1])

    # Strip diffusion
    c0 = g1 - HV_CONTACT
    c1 = (g1 + g2) // 2
    c2 = g2 + HV_CONTACT
    c3 = (g3 + g4) // 2
    c4 = g4 + HV_CONTACT
    x_strip = cell.diff_contacts(c0, *narrow, side=0)
    vddh_boxes = [cell.diff_contacts(c1, *wide), cell.diff_contacts(c3, *wide)]
    y_p = cell.diff_contacts(c2, *wide)
    xb_strip = cell.diff_contacts(c4, *narrow)
    ntap = plan["ntap"]
    vddh_boxes.append(cell.diff_contacts((ntap[0] + ntap[2]) // 2, ntap[1], ntap[3]))

    # Gates of the strip: XB on the first, X on the other three and the output NMOS
    cell.poly(g1 - HV_GATE, narrow[1] + 170, g1 + HV_GATE, XB_Y + 150)
    cell.poly_contact(g1, XB_Y, metal=(g1 - 150, XB_Y - 150, g1 + 150, XB_Y + 150))
    cell.poly(g2 - HV_GATE, 1460, g4 + HV_GATE, 1660)
    cell.poly(g4 - HV_GATE, narrow[1] + 170, g4 + HV_GATE, 1460)
    cell.poly(g2 - HV_GATE, 1460, g2 + HV_GATE, X_CONTACT_Y + 150)
    cell.poly(g3 - HV_GATE, 1460, g3 + HV_GATE, out_n[0] - 170)
    x_contact = c2 - 130 - 180 - 130
    cell.poly(x_contact - 150, X_CONTACT_Y - 150, x_contact + 150, X_CONTACT_Y + 150)
    cell.poly_contact(x_contact, X_CONTACT_Y, metal=(x_contact - 130, X_BAR[0], x_contact + 130, X_BAR[1]))

    # X: left pull-down, strip end and the X gates
    cell.metal1(left_x[0], left_x[1], left_x[2], X_BAR[1])
    cell.metal1(left_x[0], X_BAR[0], x_contact + 130, X_BAR[1])
    cell.metal1(x_strip[0], x_strip[1], x_strip[2], X_BAR[1])

    # XB: strip end, right pull-down and the XB gate over Metal2
    cell.via1(g1, XB_Y)
    cell.via1(c4, XB_Y)
    cell.metal2(g1 - 145, XB_Y - 105, c4 + 145, XB_Y + 105)
    cell.metal1(xb_strip[0], xb_strip[1], xb_strip[2], XB_Y + 145)
    cell.metal1(xb_strip[0], XB_Y - 115, right_xb[2], XB_Y + 145)

    # Y: output drains joined by the pin column
    y_n = cell.diff_contacts(c2, *out_n)
    cell.pin("Y", "Metal1", y_p[0], y_p[1], y_p[2], y_n[3])
    cell.pin("Y", "Metal1", Y_STUB[0], Y_STUB[1], y_p[2], Y_STUB[2])

    # Output NMOS source over the top bar to the right pull-down source
    out_vss = cell.diff_contacts(g3 + HV_CONTACT, *out_n)
    cell.metal1(out_vss[0], out_vss[1], out_vss[2], VSS_BAR[1])
    cell.metal1(out_vss[0], VSS_BAR[0], right_vss[2], VSS_BAR[1])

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
