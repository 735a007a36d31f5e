"""Layout generators on the kit's SG13_dev PCells."""

from pathlib import Path

from gotsa import kit

DBU = 0.001
VIA_PITCH = 0.41
VIA = 0.19
STRAP = 0.44


def um(value):
    """Micrometres to database units."""
    return int(round(value / DBU))


class Drawing:
    """One layout with its top cell, drawn in micrometres."""

    def __init__(self, name, kit_name=kit.KIT):
        import klayout.db as db

        self.db = db
        self.kit_name = kit_name
        self.library = kit.pcell_library(kit_name)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def variant(self, name, params):
        """A kit PCell's variant, not placed yet."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise kit.KitError(f"SG13_dev has no PCell {name}")
        return cell

    def place(self, cell, x=0.0, y=0.0):
        self.top.insert(self.db.CellInstArray(cell.cell_index(), self.db.Trans(um(x), um(y))))
        return cell

    def pcell(self, name, params, x=0.0, y=0.0):
        """Place a kit PCell with its origin at (x, y) and return its cell."""
        return self.place(self.variant(name, params), x, y)

    def bbox(self, cell, layer_name, x=0.0, y=0.0):
        """Boxes of one layer of a placed cell, in micrometres, moved to (x, y)."""
        region = self.db.Region(cell.begin_shapes_rec(kit.layer(self.layout, layer_name, self.kit_name)))
        return [
            tuple(v * DBU for v in (b.left + um(x), b.bottom + um(y), b.right + um(x), b.top + um(y)))
            for b in (polygon.bbox() for polygon in region.each())
        ]

    def box(self, layer_name, x1, y1, x2, y2):
        box = self.db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
        self.top.shapes(kit.layer(self.layout, layer_name, self.kit_name)).insert(box)

    def label(self, metal, text, x, y):
        """A port label on a metal's text layer, in the top cell."""
        self.top.shapes(kit.layer(self.layout, metal + ".text", self.kit_name)).insert(self.db.Text(text, um(x), um(y)))

    def via_stack(self, bottom, top, x, y, columns=1, rows=1):
        """The kit's via stack from one metal to another, centred at (x, y)."""
        params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows}
        return self.pcell("via_stack", params, x, y)

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def via_column(drawing, x, y1, y2):
    """Via1 down a source or drain strip, with Metal1 widened to hold it."""
    count = int((y2 - y1 - VIA) / VIA_PITCH) + 1
    drawing.box("Metal1", x - 0.145, y1 - 0.05, x + 0.145, y1 + (count - 1) * VIA_PITCH + VIA + 0.05)
    for n in range(count):
        y = y1 + n * VIA_PITCH
        drawing.box("Via1", x - VIA / 2, y, x + VIA / 2, y + VIA)


def gate_strap(drawing, gates, edge, sign=1, pitch=0.5):
    """Poly bar across the gates' ends from edge, up (sign 1) or down (sign -1), with contacts along it."""
    drawing.box("GatPoly", gates[0][0], edge, gates[-1][2], edge + sign * STRAP)
    for gate in gates:
        count = max(1, int((gate[2] - gate[0] - 0.3) / pitch) + 1)
        span = (count - 1) * pitch
        for n in range(count):
            x = (gate[0] + gate[2]) / 2 - span / 2 + n * pitch
            drawing.box("Cont", x - 0.08, edge + sign * 0.14, x + 0.08, edge + sign * 0.30)
