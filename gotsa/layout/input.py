"""csa_input: M1 inside its guard ring."""

from gotsa.kit import KIT
from gotsa.layout import STRAP, Drawing, gate_strap, via_column
from gotsa.sizes import input_sizes

RING_WIDTH = 0.78
RING_GAP = 1.0


def guard_ring(drawing, left, bottom, right, top, width=RING_WIDTH):
    """A closed substrate-tie ring of four ptap1 bars with Metal1 over all of it."""
    length_x = right - left
    length_y = top - bottom - 2 * width
    bars = [
        ({"w": f"{length_x:.3f}u", "l": f"{width:.3f}u"}, left, bottom),
        ({"w": f"{length_x:.3f}u", "l": f"{width:.3f}u"}, left, top - width),
        ({"w": f"{width:.3f}u", "l": f"{length_y:.3f}u"}, left, bottom + width),
        ({"w": f"{width:.3f}u", "l": f"{length_y:.3f}u"}, right - width, bottom + width),
    ]
    for params, x, y in bars:
        drawing.pcell("ptap1", params, x, y)

    drawing.box("Metal1", left, bottom, right, bottom + width)
    drawing.box("Metal1", left, top - width, right, top)
    drawing.box("Metal1", left, bottom, left + width, top)
    drawing.box("Metal1", right - width, bottom, right, top)


def csa_input(sizes=None, kit_name=KIT):
    sizes = sizes or input_sizes()
    drawing = Drawing("csa_input", kit_name)
    device = drawing.pcell(
        "nmosHV",
        {"w": f"{sizes.width:g}u", "l": f"{sizes.length:g}u", "ng": str(sizes.fingers)},
    )
    active = drawing.bbox(device, "Activ")
    active_left = min(b[0] for b in active)
    active_right = max(b[2] for b in active)
    finger = max(b[3] for b in active)
    strips = sorted(drawing.bbox(device, "Metal1"), key=lambda b: b[0])
    gates = sorted(drawing.bbox(device, "GatPoly"), key=lambda b: b[0])

    # Drain and source buses above the fingers, off the gates, to keep wiring out of Cgd
    drain_low, drain_high = finger + 0.6, finger + 1.5
    source_low, source_high = finger + 2.2, finger + 3.1
    for n, strip in enumerate(strips):
        x = (strip[0] + strip[2]) / 2
        if n % 2:
            drawing.box("Metal1", strip[0], strip[3], strip[2], drain_high)
            via_column(drawing, x, drain_low, drain_high)
        else:
            drawing.box("Metal1", strip[0], strip[3], strip[2], source_high)
            via_column(drawing, x, source_low, source_high)
    strip_left = strips[0][0] - 0.1
    strip_right = strips[-1][2] + 0.1
    drawing.box("Metal2", strip_left, drain_low - 0.1, strip_right, drain_high + 0.1)

    # Gate strap below the fingers' ends
    gate_bottom = min(b[1] for b in gates)
    bar_bottom, bar_top = gate_bottom - STRAP, gate_bottom
    gate_strap(drawing, gates, bar_top, -1)
    drawing.box("Metal1", gates[0][0], bar_top - 0.35, gates[-1][2], bar_top - 0.09)
    oxide = drawing.bbox(device, "ThickGateOx")[0]
    drawing.box("ThickGateOx", oxide[0], bar_bottom - 0.35, oxide[2], oxide[3])

    # Guard ring, with the source bus carried out to it
    left = min(oxide[0], active_left) - RING_GAP - RING_WIDTH
    right = max(oxide[2], active_right) + RING_GAP + RING_WIDTH
    bottom = bar_bottom - 0.35 - RING_GAP - RING_WIDTH
    top = max(oxide[3], source_high + 0.2) + RING_GAP + RING_WIDTH
    guard_ring(drawing, left, bottom, right, top)
    drawing.box("Metal2", left, source_low - 0.1, right, source_high + 0.1)
    for x in (left + RING_WIDTH / 2, right - RING_WIDTH / 2):
        via_column(drawing, x, source_low, source_high)

    # Ports
    drawing.label("Metal1", "in", (gates[0][0] + gates[-1][2]) / 2, bar_top - 0.22)
    drawing.label("Metal2", "d1", (strip_left + strip_right) / 2, (drain_low + drain_high) / 2)
    drawing.label("Metal1", "vss", left + RING_WIDTH / 2, (bottom + top) / 2)
    return drawing
