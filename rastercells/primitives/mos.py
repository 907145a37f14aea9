"""Thick-oxide MOS transistor with fingers, contacts and a body tap.

The diffusion runs along x and the gates cross it along y. Source and drain
columns alternate, starting and ending with a source. Sources meet on a met1
bus below the diffusion and drains on a met1 bus above the gate bar, which
joins the gates in poly and carries the gate contact at its left end. The body
tap is a strip below the source bus.
"""

import numbers

import gdstk

from rastercells import tech
from rastercells.draw import Drawn, cut_count, cuts, label, rect
from rastercells.netlist import Subcircuit

BODIES = ("tap", "source")

# Width of the source and drain buses, and length of the gate pad.
BUS_WIDTH = 0.30
GATE_PAD_LENGTH = 0.45


def cell_name(device, w, l, fingers=1, body="tap"):
    return f"{device}_w{_text(w)}_l{_text(l)}_f{fingers}_{body}"


def mos(device, w, l, fingers=1, body="tap", kit=tech.KIT, labels=True):
    """Draw a thick-oxide MOS device and return it with its netlist and met1 pins."""
    entry = check(device, w, l, fingers, body, kit)
    plan = _plan(device, w, l, fingers, body)
    name = cell_name(device, w, l, fingers, body)

    cell = gdstk.Cell(name)
    for layer_name, box in plan["shapes"]:
        rect(cell, layer_name, *box)
    for layer_name, box, size, spacing, enclosure in plan["cuts"]:
        cuts(cell, layer_name, box, size, spacing, enclosure)

    pins = {terminal: [("met1", box)] for terminal, box in plan["pins"].items()}
    if labels:
        for terminal, box in plan["pins"].items():
            label(cell, "met1", terminal, box)

    ports = ["D", "G", "S", "B"] if body == "tap" else ["D", "G", "S"]
    bulk = "B" if body == "tap" else "S"
    netlist = Subcircuit(name, ports)
    netlist.add("M1", entry["model"], ["D", "G", "S", bulk], W=w, L=l, m=fingers)
    return Drawn(cell, netlist, pins)


def footprint(device, w, l, fingers=1, body="tap", kit=tech.KIT):
    """The bounding box of everything the device draws, in its own coordinates."""
    check(device, w, l, fingers, body, kit)
    return _bounds([box for _, box in _plan(device, w, l, fingers, body)["shapes"]])


def island(device, w, l, fingers=1, body="tap", kit=tech.KIT):
    """The box that an isolating n-well must stay out of around an nfet.

    It keeps the thick-oxide n+ diff and p+ tap spacings to n-well and the
    thick-oxide poly spacing to n-well, and holds every shape of the device.
    The n-well ring around it must also cover the island with hvi, so that the
    device's hvi and the ring's merge instead of needing the hvi spacing.
    """
    entry = check(device, w, l, fingers, body, kit)
    if entry["polarity"] != "n":
        raise tech.TechError(f"device {device!r} draws its own n-well and sits in no p-well island")
    plan = _plan(device, w, l, fingers, body)
    return _bounds([
        _grow(plan["diff"], tech.HV_NDIFF_NWELL_SPACING),
        _grow(plan["tap"], tech.HV_PTAP_NWELL_SPACING),
        _grow(plan["poly"], tech.HV_POLY_NWELL_SPACING),
        footprint(device, w, l, fingers, body, kit),
    ])


def junctions(device, w, l, fingers=1, body="tap", kit=tech.KIT):
    """Area in um2 and perimeter in um of the drawn source and drain diffusion.

    The perimeter leaves out the edges under the gates, as the kit's models
    count them. It is what a netlist's as, ad, ps and pd would carry.
    """
    check(device, w, l, fingers, body, kit)
    plan = _plan(device, w, l, fingers, body)
    diff = plan["diff"]
    gates = sorted(box[0] for layer_name, box in plan["shapes"] if layer_name == "poly" and box[3] - box[1] > w)
    edges = [diff[0]]
    for left in gates:
        edges += [left, tech.snap(left + l)]
    edges.append(diff[2])
    widths = [tech.snap(edges[index + 1] - edges[index]) for index in range(0, len(edges), 2)]
    last = len(widths) - 1
    result = {"source": {"area": 0.0, "perimeter": 0.0}, "drain": {"area": 0.0, "perimeter": 0.0}}
    for index, width in enumerate(widths):
        terminal = result["source" if index % 2 == 0 else "drain"]
        terminal["area"] = round(terminal["area"] + width * w, 6)
        outer = (index == 0) + (index == last)
        terminal["perimeter"] = round(terminal["perimeter"] + 2 * width + outer * w, 6)
    return result


def check(device, w, l, fingers, body, kit):
    """Check the arguments against the kit and return the device table entry."""
    entry = tech.device(device, kit)
    if "polarity" not in entry:
        raise tech.TechError(f"device {device!r} is not a transistor")
    for argument, value, limit in (
        ("w", w, tech.CHANNEL_WIDTH_MIN),
        ("l", l, tech.HV_GATE_LENGTH_MIN),
    ):
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise tech.TechError(f"{argument} = {value!r} is not a number of um")
        if value < limit - 1e-9:
            raise tech.TechError(f"{argument} = {value} um is below the {device} minimum of {limit} um")
        if abs(tech.snap(value) - value) > 1e-9:
            raise tech.TechError(f"{argument} = {value} um is off the {tech.GRID} um grid")
    if isinstance(fingers, bool) or not isinstance(fingers, numbers.Integral) or fingers < 1:
        raise tech.TechError(f"fingers = {fingers!r} is not a whole number of at least 1")
    if body not in BODIES:
        raise tech.TechError(f"body = {body!r} is not one of {', '.join(BODIES)}")
    return entry


def _plan(device, w, l, fingers, body):
    polarity = tech.DEVICES[device]["polarity"]
    shapes = []
    arrays = []

    # diffusion and gates
    pitch = tech.snap(l + 2 * tech.LICON_GATE_SPACING + tech.LICON_SIZE)
    end = max(tech.DIFF_POLY_EXTENSION, tech.LICON_GATE_SPACING + tech.LICON_SIZE + tech.DIFF_LICON_ENCLOSURE)
    diff = _box(0, 0, 2 * end + fingers * l + (fingers - 1) * (pitch - l), w)
    gates = [tech.snap(end + index * pitch) for index in range(fingers)]
    columns = [tech.snap(end - tech.LICON_GATE_SPACING - tech.LICON_SIZE + index * pitch) for index in range(fingers + 1)]

    # source and drain contacts
    licon_rows = _positions(0, w, tech.LICON_SIZE, tech.LICON_SPACING, tech.DIFF_LICON_ENCLOSURE_ADJACENT)
    li_bottom = licon_rows[0] - tech.LI_LICON_ENCLOSURE
    li_top = licon_rows[-1] + tech.LICON_SIZE + tech.LI_LICON_ENCLOSURE
    li_bottom, li_top = _stretch(li_bottom, li_top, tech.LICON_SIZE, tech.LI_AREA)
    mcon_rows = _positions(li_bottom, li_top, tech.MCON_SIZE, tech.MCON_SPACING, 0)
    column_bottom = tech.snap(mcon_rows[0] - tech.MET1_MCON_ENCLOSURE_ADJACENT)
    column_top = tech.snap(mcon_rows[-1] + tech.MCON_SIZE + tech.MET1_MCON_ENCLOSURE_ADJACENT)
    for x in columns:
        strip = _box(x, 0, x + tech.LICON_SIZE, w)
        arrays.append(("licon", strip, tech.LICON_SIZE, tech.LICON_SPACING, (0, tech.DIFF_LICON_ENCLOSURE_ADJACENT)))
        li = _box(x, li_bottom, x + tech.LICON_SIZE, li_top)
        shapes.append(("li", li))
        arrays.append(("mcon", li, tech.MCON_SIZE, tech.MCON_SPACING, 0))

    # gate bar
    bar_left = 0
    bar_right = tech.snap(max(gates[-1] + l, GATE_PAD_LENGTH))
    bar_bottom = tech.snap(w + tech.HV_POLY_DIFF_SPACING)
    bar_top = tech.snap(bar_bottom + tech.LICON_SIZE + 2 * tech.POLY_LICON_ENCLOSURE_ADJACENT)
    bar = _box(bar_left, bar_bottom, bar_right, bar_top)
    poly_bottom = -tech.HV_POLY_ENDCAP
    for x in gates:
        shapes.append(("poly", _box(x, poly_bottom, x + l, bar_top)))
    shapes.append(("poly", bar))
    bar_licons = _box(bar_left, bar_bottom + tech.POLY_LICON_ENCLOSURE_ADJACENT, bar_right, bar_top - tech.POLY_LICON_ENCLOSURE_ADJACENT)
    arrays.append(("licon", bar, tech.LICON_SIZE, tech.LICON_SPACING, tech.POLY_LICON_ENCLOSURE_ADJACENT))
    shapes.append(("li", bar_licons))
    bar_columns = _positions(bar_left, bar_right, tech.LICON_SIZE, tech.LICON_SPACING, tech.POLY_LICON_ENCLOSURE_ADJACENT)
    npc = _box(bar_columns[0], bar_licons[1], bar_columns[-1] + tech.LICON_SIZE, bar_licons[3])
    shapes.append(("npc", _grow(npc, tech.NPC_POLY_LICON_ENCLOSURE)))

    # gate pad
    gate_pad = _box(bar_left, bar_licons[1] - tech.MET1_MCON_ENCLOSURE_ADJACENT, bar_left + GATE_PAD_LENGTH, bar_licons[3] + tech.MET1_MCON_ENCLOSURE_ADJACENT)
    arrays.append(("mcon", _box(gate_pad[0], bar_licons[1], gate_pad[2], bar_licons[3]), tech.MCON_SIZE, tech.MCON_SPACING, (tech.MET1_MCON_ENCLOSURE_ADJACENT, 0)))
    shapes.append(("met1", gate_pad))

    # drain bus
    metal_half = tech.MET1_MCON_ENCLOSURE
    drains = columns[1::2]
    sources = columns[0::2]
    drain_bottom = tech.snap(gate_pad[3] + tech.MET1_SPACING)
    drain_bus = _box(drains[0] - metal_half, drain_bottom, drains[-1] + tech.LICON_SIZE + metal_half, drain_bottom + BUS_WIDTH)
    shapes.append(("met1", drain_bus))
    for x in drains:
        shapes.append(("met1", _box(x - metal_half, column_bottom, x + tech.LICON_SIZE + metal_half, drain_bus[3])))

    # source bus
    source_top = tech.snap(column_bottom - tech.MET1_SPACING)
    source_bus = _box(sources[0] - metal_half, source_top - BUS_WIDTH, sources[-1] + tech.LICON_SIZE + metal_half, source_top)
    shapes.append(("met1", source_bus))
    for x in sources:
        shapes.append(("met1", _box(x - metal_half, source_bus[1], x + tech.LICON_SIZE + metal_half, column_top)))

    # body tap
    tap_spacing = tech.HV_NDIFF_PTAP_SPACING if polarity == "n" else tech.HV_DIFF_TAP_SPACING
    tap_top = tech.snap(min(-tap_spacing, source_bus[1] - tech.MET1_SPACING))
    tap_height = tech.LICON_SIZE + 2 * tech.DIFF_LICON_ENCLOSURE_ADJACENT
    tap = _box(diff[0], tap_top - tap_height, diff[2], tap_top)
    reach = tech.snap(diff[3] - (tap[3] - tech.DIFF_LICON_ENCLOSURE_ADJACENT - tech.LICON_SIZE / 2))
    if reach >= tech.LATCHUP_TAP_DISTANCE:
        raise tech.TechError(
            f"w = {w} um puts diffusion {reach} um from the body tap contacts, beyond the "
            f"{tech.LATCHUP_TAP_DISTANCE} um latch-up distance; use more fingers"
        )
    tap_licons = _box(tap[0], tap[1] + tech.DIFF_LICON_ENCLOSURE_ADJACENT, tap[2], tap[3] - tech.DIFF_LICON_ENCLOSURE_ADJACENT)
    shapes.append(("tap", tap))
    arrays.append(("licon", tap, tech.LICON_SIZE, tech.LICON_SPACING, (tech.TAP_LICON_ENCLOSURE, tech.DIFF_LICON_ENCLOSURE_ADJACENT)))
    inset = tech.TAP_LICON_ENCLOSURE - tech.LI_LICON_ENCLOSURE
    tap_li = _box(tap[0] + inset, tap_licons[1], tap[2] - inset, tap_licons[3])
    shapes.append(("li", tap_li))
    arrays.append(("mcon", tap_li, tech.MCON_SIZE, tech.MCON_SPACING, (tech.MET1_MCON_ENCLOSURE, 0)))
    tap_metal = _box(tap_li[0], tap[1], tap_li[2], tap[3])
    if body == "source":
        strap = _box(tap_metal[0], tap_metal[1], tap_metal[2], source_bus[3])
        shapes.append(("met1", strap))
        pins = {"D": drain_bus, "G": gate_pad, "S": strap}
    else:
        shapes.append(("met1", tap_metal))
        pins = {"D": drain_bus, "G": gate_pad, "S": source_bus, "B": tap_metal}

    # implants, thick oxide and well
    shapes.append(("diff", diff))
    implant, body_implant = ("nsdm", "psdm") if polarity == "n" else ("psdm", "nsdm")
    shapes.append((implant, _grow(diff, tech.IMPLANT_DIFF_ENCLOSURE)))
    shapes.append((body_implant, _grow(tap, tech.IMPLANT_TAP_ENCLOSURE)))
    poly = _bounds([bar] + [_box(x, poly_bottom, x + l, bar_top) for x in gates])
    if polarity == "p":
        well = _bounds([
            _grow(diff, tech.HV_NWELL_PDIFF_ENCLOSURE),
            _grow(tap, tech.HV_NWELL_NTAP_ENCLOSURE),
            _grow(poly, tech.HV_NWELL_POLY_ENCLOSURE),
        ])
        shapes.append(("nwell", well))
        # An n-well under hvi must lie wholly inside it, so the marker is the well.
        shapes.append(("hvi", well))
    else:
        shapes.append(("hvi", _grow(_bounds([diff, tap, poly]), tech.HVI_DIFF_ENCLOSURE)))

    return {"shapes": shapes, "cuts": arrays, "pins": pins, "diff": diff, "tap": tap, "poly": poly}


def _positions(low, high, size, spacing, enclosure):
    """Lower edges of a centred row of cuts, as draw.cuts places them."""
    count = cut_count(high - low, size, spacing, enclosure)
    if count < 1:
        raise tech.TechError(f"{high - low:.3f} um holds no {size} um cut")
    span = count * size + (count - 1) * spacing
    start = low + int((high - low - span) / 2 / tech.GRID + 1e-6) * tech.GRID
    return [tech.snap(start + index * (size + spacing)) for index in range(count)]


def _stretch(low, high, width, area):
    """Lengthen a strip about its centre until it is strictly above a minimum area."""
    need = tech.snap(area / width + tech.GRID)
    missing = need - (high - low)
    if missing <= 0:
        return tech.snap(low), tech.snap(high)
    half = tech.snap(int(missing / 2 / tech.GRID + 0.999) * tech.GRID)
    return tech.snap(low - half), tech.snap(high + half)


def _box(x0, y0, x1, y1):
    return (tech.snap(x0), tech.snap(y0), tech.snap(x1), tech.snap(y1))


def _grow(box, margin):
    return _box(box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def _bounds(boxes):
    return _box(min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def _text(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")
