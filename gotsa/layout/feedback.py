"""csa_feedback: the Cf unit array in its dummy ring, Mf and its replica Mr."""

from gotsa.kit import KIT
from gotsa.layout import STRAP, Drawing, gate_strap, via_column
from gotsa.sizes import feedback_sizes

MIM_SPACE = 2.2
# TopVia1 of a dummy, centred this far outside its MIM, clear of the plate margin
DUMMY_VIA = 1.32
MIM_METAL5 = 0.6
TIE_WIDTH = 0.78


def exit_column(sizes):
    """The array column after which in leaves, near the middle."""
    return (sizes.cf_columns + 2) // 2 - 1


def in_exit(sizes):
    """x of the in route, in the gap after the exit column."""
    return exit_column(sizes) * (sizes.cf_side + MIM_SPACE) + sizes.cf_side + MIM_SPACE / 2


def mim_array(drawing, sizes, x0, y0):
    """Place the units and return the nets' exits: the in route's x, the fb stack's place."""
    side = sizes.cf_side
    pitch = side + MIM_SPACE
    columns, rows = sizes.cf_columns + 2, sizes.cf_rows + 2
    params = {"w": f"{side:g}u", "l": f"{side:g}u"}

    def corner(i, j):
        return x0 + i * pitch, y0 + j * pitch

    for i in range(columns):
        for j in range(rows):
            x, y = corner(i, j)
            drawing.pcell("cmim", params, x, y)
            if 0 < i < columns - 1 and 0 < j < rows - 1:
                continue

            # Dummies are shorted to the top-plate net, so a TopVia1 joins each bottom plate to it
            if i == 0 or i == columns - 1:
                sign = -1 if i == 0 else 1
                edge = x if i == 0 else x + side
                via_x, via_y = edge + sign * DUMMY_VIA, y + side / 2
                drawing.box("Metal5", edge, via_y - 0.31, via_x + sign * 0.31, via_y + 0.31)
                drawing.box("TopMetal1", edge - sign * 1.0, via_y - 0.82, via_x + sign * 0.82, via_y + 0.82)
            else:
                sign = -1 if j == 0 else 1
                edge = y if j == 0 else y + side
                via_x, via_y = x + side / 2, edge + sign * DUMMY_VIA
                drawing.box("Metal5", via_x - 0.31, edge, via_x + 0.31, via_y + sign * 0.31)
                drawing.box("TopMetal1", via_x - 0.82, edge - sign * 1.0, via_x + 0.82, via_y + sign * 0.82)
            drawing.box("TopVia1", via_x - 0.21, via_y - 0.21, via_x + 0.21, via_y + 0.21)

    def strap(i, j, across):
        x, y = corner(i, j)
        if across:
            drawing.box("TopMetal1", x + side / 2, y + side / 2 - 0.82, x + pitch + side / 2, y + side / 2 + 0.82)
        else:
            drawing.box("TopMetal1", x + side / 2 - 0.82, y + side / 2, x + side / 2 + 0.82, y + pitch + side / 2)

    # Dummy ring joined all round
    for i in range(columns - 1):
        strap(i, 0, True)
        strap(i, rows - 1, True)
    for j in range(rows - 1):
        strap(0, j, False)
        strap(columns - 1, j, False)

    # Each active unit reaches the ring up or down its column. No strap runs between
    # the middle rows or sideways over the in plate, where it would add to Cf.
    middle = rows // 2 - 1 if rows > 3 else None
    for i in range(1, columns - 1):
        for j in range(rows - 1):
            if j != middle:
                strap(i, j, False)

    # Bottom plates of the active units, one Metal5 plate
    left, bottom = corner(1, 1)
    right, top = corner(columns - 2, rows - 2)
    drawing.box("Metal5", left - MIM_METAL5, bottom - MIM_METAL5, right + side + MIM_METAL5, top + side + MIM_METAL5)

    # in drops to Metal2 between two active units and leaves under the gap between two bottom dummies
    gap = exit_column(sizes)
    route_x = x0 + in_exit(sizes)
    route_top = corner(gap, 1)[1] + side / 2
    route_bottom = y0 - 3.2
    drawing.via_stack("Metal2", "Metal5", route_x, route_top, 2, 2)
    drawing.box("Metal2", route_x - 0.35, route_bottom, route_x + 0.35, route_top)

    # fb leaves through the bottom plate of the next dummy
    dummy_x = corner(gap + 1, 0)[0] + side / 2
    stack_x, stack_y = dummy_x + 1.0, y0 - 1.1
    drawing.box("Metal5", dummy_x - 0.31, y0 - 1.52, stack_x + 0.35, y0 - MIM_METAL5)
    drawing.via_stack("Metal2", "Metal5", stack_x, stack_y, 2, 2)
    return route_x, route_bottom, stack_x, stack_y


def csa_feedback(sizes=None, kit_name=KIT):
    sizes = sizes or feedback_sizes()
    drawing = Drawing("csa_feedback", kit_name)
    replica_height = sizes.mr_width / sizes.mr_fingers

    # Devices first, so the array can be placed above them
    base = 0.0
    top = base + replica_height
    array_y = top + 0.62 + 4.7

    # Mf with its source strip just left of the in route
    mf_params = {"w": f"{sizes.mf_width:g}u", "l": f"{sizes.mf_length:g}u", "ng": "1"}
    feedback = drawing.variant("nmosHV", mf_params)
    first_strip = min(b[0] for b in drawing.bbox(feedback, "Metal1"))
    mf_x = in_exit(sizes) - 0.6 - first_strip - 0.08
    mf_y = top - sizes.mf_width
    drawing.place(feedback, mf_x, mf_y)
    mf_active = drawing.bbox(feedback, "Activ", mf_x, mf_y)
    mf_right = max(b[2] for b in mf_active)

    mr_x = mf_right + 3.0
    mr_params = {"w": f"{sizes.mr_width:g}u", "l": f"{sizes.mr_length:g}u", "ng": str(sizes.mr_fingers)}
    replica = drawing.pcell("nmosHV", mr_params, mr_x, base)
    mr_right = max(b[2] for b in drawing.bbox(replica, "Activ", mr_x, base))

    # Mf and Mr gates side by side, each on its own strap
    gates = sorted(drawing.bbox(feedback, "GatPoly", mf_x, mf_y), key=lambda b: b[0])
    replica_gates = sorted(drawing.bbox(replica, "GatPoly", mr_x, base), key=lambda b: b[0])
    gate_top = max(b[3] for b in gates)
    for row in (gates, replica_gates):
        gate_strap(drawing, row, gate_top)
        drawing.box("Metal1", row[0][0], gate_top + 0.09, row[-1][2], gate_top + 0.35)
    oxide_left = min(b[0] for b in drawing.bbox(feedback, "ThickGateOx", mf_x, mf_y))
    oxide_right = max(b[2] for b in drawing.bbox(replica, "ThickGateOx", mr_x, base))
    drawing.box("ThickGateOx", oxide_left, base - 0.52, oxide_right, gate_top + STRAP + 0.35)

    # Mf source and drain strips carried below the device for Via1
    strips = sorted(drawing.bbox(feedback, "Metal1", mf_x, mf_y), key=lambda b: b[0])
    via_y = mf_y - 1.4
    mf_ends = []
    for strip in (strips[0], strips[-1]):
        x = (strip[0] + strip[2]) / 2
        drawing.box("Metal1", strip[0], via_y - 0.1, strip[2], strip[3])
        via_column(drawing, x, via_y, via_y + 0.19)
        mf_ends.append(x)

    # Mr sources low, drains high
    replica_strips = sorted(drawing.bbox(replica, "Metal1", mr_x, base), key=lambda b: b[0])
    middle = base + replica_height / 2
    for n, strip in enumerate(replica_strips):
        x = (strip[0] + strip[2]) / 2
        if n % 2:
            via_column(drawing, x, middle + 0.45, top - 0.3)
        else:
            via_column(drawing, x, base + 0.3, middle - 0.45)
    mr_left_strip = replica_strips[0][0] - 0.1
    mr_right_strip = replica_strips[-1][2] + 0.1
    drawing.box("Metal2", mr_left_strip, middle + 0.35, mr_right_strip, top - 0.2)
    drawing.box("Metal2", mr_left_strip, base + 0.2, mr_right_strip, middle - 0.35)

    # Substrate tie under the devices
    tie_left, tie_right = oxide_left - 1.0, oxide_right + 1.0
    tie_bottom = base - 0.52 - 0.5 - TIE_WIDTH
    drawing.pcell("ptap1", {"w": f"{tie_right - tie_left:.3f}u", "l": f"{TIE_WIDTH:.3f}u"}, tie_left, tie_bottom)
    drawing.box("Metal1", tie_left, tie_bottom, tie_right, tie_bottom + TIE_WIDTH)

    # Cf array and the routes of in and fb to Mf
    route_x, route_y, stack_x, stack_y = mim_array(drawing, sizes, 0.0, array_y)
    source_x, drain_x = mf_ends
    drawing.box("Metal2", source_x - 0.15, via_y - 0.1, source_x + 0.15, route_y + 0.15)
    drawing.box("Metal2", source_x - 0.15, route_y - 0.305, route_x, route_y + 0.305)
    drawing.box("Metal2", drain_x - 0.15, via_y - 0.1, drain_x + 0.15, stack_y + 0.15)
    drawing.box("Metal2", stack_x, stack_y - 0.305, drain_x + 0.15, stack_y + 0.305)

    # Ports
    drawing.label("Metal2", "in", source_x, via_y + 0.5)
    drawing.label("Metal2", "fb", drain_x, via_y + 0.5)
    drawing.label("Metal1", "gate", (gates[0][0] + gates[-1][2]) / 2, gate_top + 0.22)
    drawing.label("Metal1", "rgate", (replica_gates[0][0] + replica_gates[-1][2]) / 2, gate_top + 0.22)
    drawing.label("Metal2", "rdrain", (mr_left_strip + mr_right_strip) / 2, (middle + top) / 2)
    drawing.label("Metal2", "vref", (mr_left_strip + mr_right_strip) / 2, (base + middle) / 2)
    drawing.label("Metal1", "vss", (tie_left + tie_right) / 2, tie_bottom + TIE_WIDTH / 2)
    return drawing
