# Row cell builder

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import layers
from .kit_bounds import read_kit
from .magic_devices import Device, generate

# Contact, via and metal rules
CONTACT = 160
CONTACT_SPACE = 180
CONTACT_IN_ACTIV = 70
CONTACT_IN_POLY = 70
METAL1_END = 50
METAL1_SPACE = 180
METAL2_WIDTH = 200
VIA1 = 190
VIA1_END = 50
VIA1_SIDE = 10
VIA2 = 190
VIA2_END = 50
VIA2_SIDE = 5

# Tap contact pitch
TAP_PITCH = 480
TAP_OFFSET = 240

# Half pad sizes around cuts
LANDING = CONTACT // 2 + METAL1_END
PAD = CONTACT // 2 + CONTACT_IN_POLY
VIA1_LONG, VIA1_SHORT = VIA1 // 2 + VIA1_END, VIA1 // 2 + VIA1_SIDE
VIA2_LONG, VIA2_SHORT = VIA2 // 2 + VIA2_END, VIA2 // 2 + VIA2_SIDE

# The Metal1 of a gate contact runs this much further up and down to reach the minimum area
# (0.09 um^2).
AREA_STRETCH = 45

# Device edges beside the band
N_TOP, P_BOTTOM = 1330, 2300

# A contact column of the generators stands LV_CONTACT or HV_CONTACT from its gate, and the
# diffusion ends ACTIV_PAST_GATE beyond the gate edge in both oxides.
LV_N, LV_P = "sg13_lv_nmos", "sg13_lv_pmos"
HV_N, HV_P = "sg13_hv_nmos", "sg13_hv_pmos"
LV_L, HV_L = 130, 450
LV_GATE, HV_GATE = LV_L // 2, HV_L // 2
LV_CONTACT, HV_CONTACT = 255, 415
ACTIV_PAST_GATE = 340

# The generators end a gate ENDCAP past its diffusion. A shape drawn on from another starts
# OVERLAP inside it, so poly drawn on from a gate end starts GATE_JOIN past the diffusion.
ENDCAP = 180
OVERLAP = 10
GATE_JOIN = ENDCAP - OVERLAP


def suffixes(count):
    """Name suffixes of the fingers of a device, none for a single finger."""
    return [""] if count == 1 else [str(index) for index in range(count)]


@dataclass
class Placement:
    device: Device
    x: int
    y: int
    name: str
    layers: tuple = layers.DEVICE_LAYERS


@dataclass
class CellLayout:
    name: str
    sites: int
    kit: object = None
    placements: list = field(default_factory=list)
    shapes: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    core_well: tuple = None
    tap_cuts: list = field(default_factory=list)

    def __post_init__(self):
        if self.kit is None:
            self.kit = read_kit()
        self.width = self.sites * self.kit.site_width
        self.height = self.kit.site_height
        if self.core_well is None:
            self.core_well = (0, self.width)

    # Place devices and plain shapes

    def device(self, name, kind, w, l, x, y, skip=()):
        """Place a generator device with its gate centred at (x, y), leaving out the skip layers."""
        kept = tuple(pair for pair in layers.DEVICE_LAYERS if pair not in skip)
        placement = Placement(Device(kind, w, l), x, y, name, kept)
        self.placements.append(placement)
        return placement

    def nmos(self, name, w, x, l=LV_L):
        """Hang an lv NMOS from the top of the NMOS row and return its bottom and top."""
        self.device(name, LV_N, w, l, x, N_TOP - w // 2)
        return N_TOP - w, N_TOP

    def pmos(self, name, w, x, l=LV_L):
        """Stand an lv PMOS on the bottom of the PMOS row and return its bottom and top."""
        self.device(name, LV_P, w, l, x, P_BOTTOM + w // 2)
        return P_BOTTOM, P_BOTTOM + w

    def rect(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def poly(self, x0, y0, x1, y1):
        self.rect(layers.GATPOLY, x0, y0, x1, y1)

    def metal1(self, x0, y0, x1, y1):
        self.rect(layers.METAL1, x0, y0, x1, y1)

    def metal2(self, x0, y0, x1, y1):
        self.rect(layers.METAL2, x0, y0, x1, y1)

    def band_gate(self, x):
        """Join the lv gates at x across the band, from the NMOS gate end to the PMOS one."""
        self.poly(x - LV_GATE, N_TOP + GATE_JOIN, x + LV_GATE, P_BOTTOM - GATE_JOIN)

    def to_rails(self, vss=(), vdd=()):
        """Run the Metal1 of each contact column into its rail."""
        for box in vss:
            self.metal1(box[0], self.kit.vss_rail[1] - OVERLAP, box[2], box[3])
        for box in vdd:
            self.metal1(box[0], box[1], box[2], self.kit.vdd_rail[0] + OVERLAP)

    def strap(self, lower, upper):
        """Join two contact columns, one above the other, on Metal1."""
        self.metal1(lower[0], lower[1], lower[2], upper[3])

    # Draw contacts and vias

    def diff_contacts(self, x, bottom, top, metal=True, side=METAL1_END):
        """Draw contacts at x on Activ from bottom to top and return their Metal1 box."""
        span = top - bottom - 2 * CONTACT_IN_ACTIV
        count = max(1, (span + CONTACT_SPACE) // (CONTACT + CONTACT_SPACE))
        used = count * CONTACT + (count - 1) * CONTACT_SPACE
        if used > span:
            raise ValueError(f"{self.name}: no room for a contact at x={x} from {bottom} to {top}")

        # Centre the contact column
        first = bottom + CONTACT_IN_ACTIV + (span - used) // 2
        for index in range(count):
            y = first + index * (CONTACT + CONTACT_SPACE)
            self.rect(layers.CONT, x - CONTACT // 2, y, x + CONTACT // 2, y + CONTACT)

        # Cover the column on Metal1
        box = (x - CONTACT // 2 - side, first - METAL1_END,
               x + CONTACT // 2 + side, first + used + METAL1_END)
        if metal:
            self.metal1(*box)
        return box

    def poly_contact(self, x, y, metal=None):
        """Draw a gate contact centred at (x, y) with its poly pad and return its Metal1 box.
        The Metal1 defaults to a landing stretched to the minimum area."""
        half = CONTACT // 2
        self.rect(layers.CONT, x - half, y - half, x + half, y + half)
        self.poly(x - PAD, y - PAD, x + PAD, y + PAD)
        if metal is None:
            metal = (x - LANDING, y - LANDING - AREA_STRETCH, x + LANDING, y + LANDING + AREA_STRETCH)
        self.metal1(*metal)
        return metal

    def via1(self, x, y):
        half = VIA1 // 2
        self.rect(layers.VIA1, x - half, y - half, x + half, y + half)
        self.metal1(x - VIA1_SHORT, y - VIA1_LONG, x + VIA1_SHORT, y + VIA1_LONG)
        self.metal2(x - VIA1_LONG, y - VIA1_SHORT, x + VIA1_LONG, y + VIA1_SHORT)

    def via2(self, x, y):
        half = VIA2 // 2
        self.rect(layers.VIA2, x - half, y - half, x + half, y + half)
        self.metal2(x - VIA2_SHORT, y - VIA2_LONG, x + VIA2_SHORT, y + VIA2_LONG)
        self.rect(layers.METAL3, x - VIA2_LONG, y - VIA2_SHORT, x + VIA2_LONG, y + VIA2_SHORT)

    # Draw pins

    def pin(self, net, layer_name, x0, y0, x1, y1):
        drawing, pin, _ = layers.PIN_LAYERS[layer_name]
        self.rect(drawing, x0, y0, x1, y1)
        self.rect(pin, x0, y0, x1, y1)
        self.pins.append((net, layer_name, db.Box(x0, y0, x1, y1)))

    # Draw the row template

    def template(self):
        kit = self.kit
        width = self.width
        template = kit.template
        well_left, well_right = self.core_well

        # Draw the supply rails
        for net, (bottom, top) in (("VSS", kit.vss_rail), ("VDD", kit.vdd_rail)):
            self.pin(net, "Metal1", 0, bottom, width, top)

        # Cut the tap under islands
        tap = db.Region(db.Box(0, template.tap_activ_bottom, width, template.tap_activ_top))
        for left, right in self.tap_cuts:
            tap -= db.Region(db.Box(left, template.tap_activ_bottom, right, template.tap_activ_top))
        for piece in tap.each():
            box = piece.bbox()
            self.rect(layers.ACTIV, box.left, box.bottom, box.right, box.top)
        self.rect(layers.PSD, -template.tap_psd_side_reach, template.tap_psd_bottom,
                  width + template.tap_psd_side_reach, template.tap_psd_top)

        # Contact the remaining tap
        tap_y = (template.tap_activ_bottom + template.tap_activ_top) // 2
        for x in range(TAP_OFFSET, width, TAP_PITCH):
            contact = db.Box(x - CONTACT // 2, tap_y - CONTACT // 2, x + CONTACT // 2, tap_y + CONTACT // 2)
            if (db.Region(contact.enlarged(CONTACT_IN_ACTIV, 0)) - tap).is_empty():
                self.rect(layers.CONT, contact.left, contact.bottom, contact.right, contact.top)

        # Draw the well tap
        self.rect(layers.ACTIV, 0, template.ntap_activ_bottom, width, template.ntap_activ_top)
        ntap_y = (template.ntap_activ_bottom + template.ntap_activ_top) // 2
        for x in range(TAP_OFFSET, width, TAP_PITCH):
            self.rect(layers.CONT, x - CONTACT // 2, ntap_y - CONTACT // 2,
                      x + CONTACT // 2, ntap_y + CONTACT // 2)

        # Draw the core well with a full-width band along the top edge where the well is narrower
        # than the cell. The band stops where a flipped row above starts its own well, so that any
        # neighbour above merges with it. A well edge ending on the top edge would leave a notch
        # under NW.b.
        self.rect(layers.NWELL, well_left - template.nwell_side_reach, template.nwell_bottom,
                  well_right + template.nwell_side_reach, template.nwell_top)
        self.rect(layers.NWELL, -template.nwell_side_reach, 2 * self.height - template.nwell_top,
                  width + template.nwell_side_reach, template.nwell_top)

        # Draw implants and markers
        self.rect(layers.PSD, well_left - template.pmos_psd_side_reach, template.pmos_psd_bottom,
                  well_right + template.pmos_psd_side_reach, template.pmos_psd_top)
        self.rect(layers.PR_BOUNDARY, 0, 0, width, self.height)
        self.rect(layers.DIGIBND, 0, 0, width, self.height)

    # Write the layout

    def write(self, path, run_dir):
        generated = generate([placement.device for placement in self.placements], run_dir)
        layout = db.Layout()
        layout.dbu = self.kit.dbu
        top = layout.create_cell(self.name)
        index = {}

        def layer(pair):
            if pair not in index:
                index[pair] = layout.layer(*pair)
            return index[pair]

        # Copy the device shapes, flattened
        for placement in self.placements:
            source = generated[placement.device]
            cell = source.cell(placement.device.cell_name)
            shift = db.Trans(placement.x, placement.y)
            for pair in placement.layers:
                source_index = source.find_layer(*pair)
                if source_index is None:
                    continue
                region = db.Region(cell.begin_shapes_rec(source_index))
                top.shapes(layer(pair)).insert(region.transformed(shift))

        # Draw template, wiring and labels
        self.template()
        for pair, box in self.shapes:
            top.shapes(layer(pair)).insert(box)
        for net, layer_name, box in self.pins:
            text_layer = layers.PIN_LAYERS[layer_name][2]
            top.shapes(layer(text_layer)).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))

        # Merge each drawn layer
        for pair, layer_index in index.items():
            if pair in (layers.METAL1_TEXT, layers.METAL2_TEXT, layers.METAL3_TEXT):
                continue
            shapes = top.shapes(layer_index)
            region = db.Region(shapes)
            region.merge()
            shapes.clear()
            shapes.insert(region)

        # Write without timestamps
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        layout.write(str(path), options)
        return path
