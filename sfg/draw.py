"""Drawing in nm on a klayout.db cell: boxes by layer name, the template's frame, contacts and devices."""

import klayout.db as db

from .layers import layer
from .rules import RULES
from .template import TEMPLATE


class Canvas:
    """A cell drawn in nm on the kit's layers, whatever the layout's database unit."""

    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()
        self.scale = 0.001 / self.layout.dbu

    def index(self, name):
        gds_layer, datatype = layer(name)
        return self.layout.layer(gds_layer, datatype)

    def box(self, name, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {name} box ({x0}, {y0}; {x1}, {y1})")
        if any(value % RULES["grid"] for value in (x0, y0, x1, y1)):
            raise ValueError(f"{name} box ({x0}, {y0}; {x1}, {y1}) is off the {RULES['grid']} nm grid")
        s = self.scale
        self.cell.shapes(self.index(name)).insert(db.Box(round(x0 * s), round(y0 * s), round(x1 * s), round(y1 * s)))

    def label(self, name, text, x, y):
        s = self.scale
        self.cell.shapes(self.index(name)).insert(db.Text(text, db.Trans(round(x * s), round(y * s))))

    def pin(self, net, x0, y0, x1, y1, layer_name="Metal1"):
        self.box(layer_name, x0, y0, x1, y1)
        self.box(f"{layer_name}.pin", x0, y0, x1, y1)
        self.label(f"{layer_name}.text", net, (x0 + x1) // 2, (y0 + y1) // 2)

    def contact(self, x, y):
        """A Cont with its lower left corner at (x, y)."""
        self.box("Cont", x, y, x + RULES["Cnt.a"], y + RULES["Cnt.a"])


def contact_count(length):
    """How many contacts fit in a row along this length of Activ."""
    usable = length - 2 * RULES["Cnt.c"]
    return max(0, (usable + RULES["Cnt.b"]) // (RULES["Cnt.a"] + RULES["Cnt.b"]))


def column_span(y0, y1):
    """(lowest, highest) edge of the contacts that contact_column centres between y0 and y1."""
    count = contact_count(y1 - y0)
    if count < 1:
        raise ValueError(f"no contact fits in {y1 - y0} nm of Activ")
    span = count * RULES["Cnt.a"] + (count - 1) * RULES["Cnt.b"]
    bottom = y0 + ((y1 - y0 - span) // 2 // RULES["grid"]) * RULES["grid"]
    return bottom, bottom + span


def contact_column(canvas, x, y0, y1):
    """Contacts centred in y between y0 and y1 (an Activ edge pair), left edges at x. Returns (lowest, highest) contact edges."""
    bottom, top = column_span(y0, y1)
    for y in range(bottom, top, RULES["Cnt.a"] + RULES["Cnt.b"]):
        canvas.contact(x, y)
    return bottom, top


def frame(canvas, width, template=TEMPLATE, psd_band=True):
    """Rails, tie strips with their contacts, NWell, pSD and the cell boundary of the template."""
    t, half = template, template.rail_width // 2
    height = t.height
    canvas.box("prBoundary", 0, 0, width, height)
    for net, y in (("VSS", 0), ("VDD", height)):
        canvas.pin(net, 0, y - half, width, y + half)
    canvas.box("Activ", 0, t.vss_strip[0], width, t.vss_strip[1])
    canvas.box("Activ", 0, t.vdd_strip[0], width, t.vdd_strip[1])
    for x in t.tie_contacts(width):
        canvas.contact(x, -RULES["Cnt.a"] // 2)
        canvas.contact(x, height - RULES["Cnt.a"] // 2)
    canvas.box("NWell", -t.nwell_overhang, t.nwell_bottom, width + t.nwell_overhang, t.nwell_top)
    canvas.box("pSD", -t.psd_overhang, t.psd_strip[0], width + t.psd_overhang, t.psd_strip[1])
    if psd_band:
        canvas.box("pSD", -t.psd_overhang, t.psd_band[0], width + t.psd_overhang, t.psd_band[1])


def diffusion(canvas, gates, y0, y1, length):
    """Activ for a row of gates (x centres) sharing diffusion, with a contact column on every source and drain.

    Returns the x of the left edge of each contact column, from left to right: one more than the gates.
    """
    reach = RULES["Cnt.f"] + RULES["Cnt.a"] + RULES["Cnt.c"]
    left, right = gates[0] - length // 2 - reach, gates[-1] + length // 2 + reach
    canvas.box("Activ", left, y0, right, y1)
    columns = [gates[0] - length // 2 - RULES["Cnt.f"] - RULES["Cnt.a"]]
    for a, b in zip(gates, gates[1:]):
        gap = (b - length // 2) - (a + length // 2)
        if gap < 2 * RULES["Cnt.f"] + RULES["Cnt.a"]:
            raise ValueError(f"gates at {a} and {b} nm leave no room for a contact")
        columns.append(((a + b) // 2 - RULES["Cnt.a"] // 2))
    columns.append(gates[-1] + length // 2 + RULES["Cnt.f"])
    for x in columns:
        contact_column(canvas, x, y0, y1)
    return columns
