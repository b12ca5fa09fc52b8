from .magic import Layout
from .route import LI_OVERLAP, LICON, MCON_RAIL, M1_VIA_HALF_X, VIA_HALF, rail_contact

TAP = "ms_tap"
TAP_DIFF = (0.29, 0.63)
TAP_CONTACT_INSET = 0.12
VIA_RAIL = (0.03, 0.29)


def tap(template):
    width, height = template.tap_width, template.bit_pitch
    layout = Layout(TAP)
    rail = template.rail_width / 2
    centre = width / 2
    vss, vdd = strap_columns(template)

    layout.paint("nwell", 0, template.nwell_edge, width, height)
    layout.paint("metal1", 0, 0, width, rail)
    layout.paint("metal1", 0, height - rail, width, height)

    # ptap on the VSS side, ntap on the VDD side
    low = template.n_band[0]
    high = low + 2 * TAP_CONTACT_INSET + LICON
    layout.paint("psd", TAP_DIFF[0], low, TAP_DIFF[1], high)
    layout.paint("locali", centre - LICON / 2, MCON_RAIL[0], centre + LICON / 2, high - TAP_CONTACT_INSET + LI_OVERLAP)
    layout.paint("psc", centre - LICON / 2, low + TAP_CONTACT_INSET, centre + LICON / 2, high - TAP_CONTACT_INSET)
    rail_contact(layout, centre, "VSS", template)

    high = template.p_band[1]
    low = high - 2 * TAP_CONTACT_INSET - LICON
    layout.paint("nsd", TAP_DIFF[0], low, TAP_DIFF[1], high)
    layout.paint("locali", centre - LICON / 2, low + TAP_CONTACT_INSET - LI_OVERLAP, centre + LICON / 2, height - MCON_RAIL[0])
    layout.paint("nsc", centre - LICON / 2, low + TAP_CONTACT_INSET, centre + LICON / 2, high - TAP_CONTACT_INSET)
    rail_contact(layout, centre, "VDD", template)

    # via1 from each rail to its met2 strap, on a widened rail pad
    for x, (y1, y2) in ((vss, VIA_RAIL), (vdd, (height - VIA_RAIL[1], height - VIA_RAIL[0]))):
        pad_low = 0 if y1 < height / 2 else y1 - 0.03
        pad_high = y2 + 0.03 if y1 < height / 2 else height
        layout.paint("metal1", x - M1_VIA_HALF_X, pad_low, x + M1_VIA_HALF_X, pad_high)
        layout.paint("via1", x - VIA_HALF, y1, x + VIA_HALF, y2)
        layout.paint("metal2", x - VIA_HALF, y1 - 0.03, x + VIA_HALF, y2 + 0.03)
    return layout


def strap_columns(template):
    return template.first_track, template.first_track + template.vertical_pitch


def _pins(layout, route, template, bits, ports, origin=(0.0, 0.0), prefix="", spines=None):
    """Pin stubs and labels of every bit, drawn in the top cell so that each
    label sits on metal of that cell, and the spines through every bit."""
    x0, y0 = origin
    height = bits * template.bit_pitch
    spines = spines or {}
    for port in spines:
        x1, _, x2, _ = route.pins[port]
        box = (x0 + template.tap_width + x1, y0 + template.spine_margin,
               x0 + template.tap_width + x2, y0 + height - template.spine_margin)
        layout.paint("metal2", *box)
        layout.label(f"{prefix}{port}", "metal2", *box, use=spines[port], direction=ports[port])
    for bit in range(bits):
        y = y0 + bit * template.bit_pitch
        for port in ports:
            if port in spines:
                continue
            x1, y1, x2, y2 = route.pins[port]
            if bit % 2 == 1:
                y1, y2 = template.bit_pitch - y2, template.bit_pitch - y1
            box = (x0 + template.tap_width + x1, y + y1, x0 + template.tap_width + x2, y + y2)
            layout.paint("metal2", *box)
            layout.label(f"{prefix}{port}[{bit}]", "metal2", *box, direction=ports[port])


def _straps(layout, template, columns, height):
    vss, vdd = strap_columns(template)
    for offset in columns:
        for net, x in (("VSS", vss), ("VDD", vdd)):
            box = (offset + x - template.strap_width / 2, 0, offset + x + template.strap_width / 2, height)
            layout.paint("metal2", *box)
            layout.label(net, "metal2", *box, use="ground" if net == "VSS" else "power")


def slice_layout(name, leaf, route, template, bits, ports, spines=None):
    layout = Layout(name)
    width = 2 * template.tap_width + route.width
    height = bits * template.bit_pitch
    right = template.tap_width + route.width
    for bit in range(bits):
        y = bit * template.bit_pitch
        mirrored = bit % 2 == 1
        layout.place(TAP, f"tap_left_{bit}", 0, y, mirrored)
        layout.place(leaf, f"bit_{bit}", template.tap_width, y, mirrored)
        layout.place(TAP, f"tap_right_{bit}", right, y, mirrored)
    _pins(layout, route, template, bits, ports, spines=spines)
    _straps(layout, template, (0, right), height)
    return layout, width, height


def array_layout(name, slice_name, route, template, bits, ports, width, height, spines=None):
    """Two by two slices, abutted side by side and stacked, to hold the
    slice's abutment to DRC and LVS."""
    layout = Layout(name)
    right = template.tap_width + route.width
    origins = [(0.0, 0.0), (width, 0.0), (0.0, height), (width, height)]
    for index, origin in enumerate(origins):
        layout.place(slice_name, f"slice_{index}", *origin)
        _pins(layout, route, template, bits, ports, origin, prefix=f"s{index}_", spines=spines)
    _straps(layout, template, (0, right, width, width + right), 2 * height)
    return layout
