# ----------------------------------------------------------------------------
# buffer.py    Gilrung output buffer layout from kit PCells
# ----------------------------------------------------------------------------

# Run from the project root as
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/buffer.py
# The kit's PCell library SG13_dev is only registered inside klayout itself.

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit_shapes import Drawing, new_cell, LAYERS, snap, um  # noqa: E402

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

INPUT_WIDTH         = 40.0      # um, xinput_n and xinput_p each
INPUT_LENGTH        = 1.0       # um
INPUT_FINGERS       = 4
MIRROR_WIDTH        = 32.0      # um, xmirror_in and xmirror_out each
MIRROR_LENGTH       = 2.0       # um
MIRROR_FINGERS      = 4
TAIL_WIDTH          = 24.0      # um
TAIL_LENGTH         = 1.0       # um
TAIL_FINGERS        = 4
DRIVER_WIDTH        = 800.0     # um
DRIVER_LENGTH       = 0.5       # um
DRIVER_FINGERS      = 40
SOURCE_WIDTH        = 240.0     # um, in SOURCE_ROWS equal rows
SOURCE_LENGTH       = 1.0       # um
SOURCE_FINGERS      = 40
SOURCE_ROWS         = 2
CLAMP_FIRST_WIDTH   = 1.0       # um
CLAMP_FIRST_LENGTH  = 0.45      # um
CLAMP_FIRST_FINGERS = 1
CLAMP_OUT_WIDTH     = 40.0      # um
CLAMP_OUT_LENGTH    = 0.45      # um
CLAMP_OUT_FINGERS   = 4
NULL_WIDTH          = 2.0       # um, rppd
NULL_LENGTH         = 10.0      # um
MILLER_WIDTH        = 41.0      # um, cap_cmim
MILLER_LENGTH       = 41.0      # um

# Pair and mirror rows: A drains on mirror, B drains on first, D a dummy
PAIR_PATTERN        = "DABBAABBAD"
MIRROR_PATTERN      = "DABBAABBAD"

FINGER_GAP          = 0.5       # um, Activ to Activ in the matched rows
TAP_GAP             = 1.0       # um, tap to device Activ
WELL_MARGIN         = 0.8       # um, NWell beyond tap and device Activ
WELL_GAP            = 3.4       # um, between wells on different nets
ROW_GAP             = 2.5       # um, Activ to Activ between rows
SOURCE_GAP          = 1.6       # um, between the source rows
BAND_GAP            = 0.5       # um, between Metal2 bands over a device
CAP_GAP             = 0.9       # um, driver row to the out tab
TAB_WIDTH           = 3.6       # um, Metal5 out tab beside the cap

OUTPUT = Path(__file__).resolve().parent.parent / "build" / "gds" / "gilrung_buffer.gds"

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Every MOS is placed upright, its fingers vertical, with the strips of
# Metal1 that the PCell draws on each source and drain. Metal2 bands run
# across the device, and each strip reaches its own net's band through Via1.

def mos(draw, kind, width, length, fingers, x, y):
    cell = draw.pcell(kind, {"w": um(width), "l": um(length), "ng": str(fingers)}, db.DCplxTrans(x, y))
    height = width / fingers
    strips = [box for box in draw.shapes(cell, db.DCplxTrans(x, y), "Metal1")
              if box.width() < 0.2 and box.height() > height - 0.01]
    polys = [box for box in draw.shapes(cell, db.DCplxTrans(x, y), "GatPoly") if box.height() > height]
    if len(strips) != fingers + 1 or len(polys) != fingers:
        raise RuntimeError(f"{kind} {width}u/{fingers}: {len(strips)} strips, {len(polys)} fingers")
    activ = db.Region(cell.begin_shapes_rec(draw.layout.layer(*LAYERS["Activ"]))).bbox()
    draw.devices += 1
    return {"strips": strips, "polys": polys, "activ": activ.to_dtype(draw.layout.dbu).moved(x, y),
            "bottom": y, "top": y + height}


def bands(device, count):
    """Equal Metal2 band spans over a device, bottom first."""
    low, high = device["bottom"] + 0.3, device["top"] - 0.3
    size = (high - low - (count - 1) * BAND_GAP) / count
    return [(snap(low + index * (size + BAND_GAP)), snap(low + index * (size + BAND_GAP) + size))
            for index in range(count)]


def strip_via(draw, strip, span):
    centre = strip.center().x
    draw.box("Metal1", centre - 0.125, span[0], centre + 0.125, span[1])
    draw.cuts("Via1", centre - 0.125, span[0], centre + 0.125, span[1], 0.03)


def gate_bar(draw, device, polys, side):
    """Poly bar with contacts and Metal1 beyond the fingers on one side."""
    if side == "top":
        low, high = device["top"] + 0.18, device["top"] + 0.60
    else:
        low, high = device["bottom"] - 0.60, device["bottom"] - 0.18
    start, end = polys[0].left, polys[-1].right
    draw.box("GatPoly", start, low, end, high)
    draw.cuts("Cont", start, low, end, high)
    return draw.box("Metal1", start - 0.05, low + 0.08, end + 0.05, high - 0.08)


def tap(draw, kind, x, y, height, spans):
    cell = draw.pcell(kind, {"w": "1u", "l": um(height)}, db.DCplxTrans(x, y))
    metal = draw.shapes(cell, db.DCplxTrans(x, y), "Metal1")[0]
    for span in spans:
        draw.cuts("Via1", metal.left, span[0], metal.right, span[1])
    return metal


def lane(draw, x0, x1, spans):
    """Metal3 lane across the given Metal2 spans, with Via2 at each."""
    low = min(span[0] for span in spans)
    high = max(span[1] for span in spans)
    draw.box("Metal3", x0, low, x1, high)
    for span in spans:
        draw.cuts("Via2", x0, span[0], x1, span[1])


def gate_tap(draw, x0, x1, bar):
    """Metal1 gate bar up to Metal3 at one spot."""
    span = (bar.bottom - 0.06, bar.top + 0.06)
    draw.box("Metal2", x0, span[0], x1, span[1])
    draw.cuts("Via1", x0, bar.bottom, x1, bar.top, 0.03)
    draw.cuts("Via2", x0, span[0], x1, span[1], 0.06)
    return span


# ----------------------------------------------------------------------------
# Matched rows
# ----------------------------------------------------------------------------
# Each finger of the pair and the mirror is a PCell of its own, so that the
# dummies at the ends can sit wholly on one net. The fingers share one
# orientation, source on the left strip. Bands from the bottom: the sources'
# net, mirror, first.

def matched_row(draw, kind, width, length, fingers, pattern, x, y, source_net):
    if pattern.count("A") != fingers or pattern.count("B") != fingers:
        raise ValueError(f"pattern {pattern} does not hold {fingers} fingers of each device")
    height = width / fingers
    row = []
    for letter in pattern:
        device = mos(draw, kind, height, length, 1, x, y)
        device["letter"] = letter
        row.append(device)
        x = device["activ"].right + FINGER_GAP
    spans = bands(row[0], 3)
    drains = {"A": spans[1], "B": spans[2], "D": spans[0]}
    for device in row:
        source, drain = device["strips"]
        strip_via(draw, source, spans[0])
        strip_via(draw, drain, drains[device["letter"]])

    # dummy gates on their own source strip
    for device in row:
        if device["letter"] != "D":
            continue
        pad = gate_bar(draw, device, device["polys"], "bottom")
        source = device["strips"][0]
        draw.box("Metal1", source.left, pad.bottom, pad.right, pad.top)
        draw.box("Metal1", source.left, pad.bottom, source.right, device["bottom"] + 0.3)
    return row, dict(zip((source_net, "mirror", "first"), spans))


def pad_bar(draw, row, letters, side):
    """Gate pads of the chosen fingers joined by one Metal1 bar."""
    chosen = [device for device in row if device["letter"] in letters]
    pads = [gate_bar(draw, device, device["polys"], side) for device in chosen]
    return draw.box("Metal1", pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)


# ----------------------------------------------------------------------------
# Multi-finger devices
# ----------------------------------------------------------------------------
# Sources on the even strips, drains on the odd ones

def finger_row(draw, kind, width, length, fingers, x, y, order, gate_side):
    device = mos(draw, kind, width, length, fingers, x, y)
    spans = dict(zip(order, bands(device, 2)))
    for index, strip in enumerate(device["strips"]):
        strip_via(draw, strip, spans["drain"] if index % 2 else spans["source"])
    device["spans"] = spans
    device["gate"] = gate_bar(draw, device, device["polys"], gate_side)
    return device


def band_box(draw, span, x0, x1):
    return draw.box("Metal2", x0, span[0], x1, span[1])


# ----------------------------------------------------------------------------
# Buffer
# ----------------------------------------------------------------------------

def build():
    draw = Drawing(*new_cell("gilrung_buffer"))
    draw.devices = 0
    device_x = TAP_GAP + 1.0

    # tail in its own well on vdd
    tail = finger_row(draw, "pmosHV", TAIL_WIDTH, TAIL_LENGTH, TAIL_FINGERS,
                      device_x, 0.0, ("drain", "source"), "top")
    tail_height = TAIL_WIDTH / TAIL_FINGERS
    tail_tap = tap(draw, "ntap1", 0.0, 0.0, tail_height, [tail["spans"]["source"]])
    tail_well = (-WELL_MARGIN, tail["activ"].right + WELL_MARGIN)
    draw.box("NWell", tail_well[0], -1.0, tail_well[1], tail_height + 1.2)
    band_box(draw, tail["spans"]["source"], tail_tap.left, tail["strips"][-1].right + 0.1)

    # input pair in one well on tail
    pair_height = INPUT_WIDTH / INPUT_FINGERS
    pair_well = tail_well[1] + WELL_GAP
    left_tap_x = pair_well + WELL_MARGIN
    pair, pair_spans = matched_row(draw, "pmosHV", INPUT_WIDTH, INPUT_LENGTH, INPUT_FINGERS, PAIR_PATTERN,
                                   left_tap_x + 1.0 + TAP_GAP, 0.0, "tail")
    right_tap_x = pair[-1]["activ"].right + TAP_GAP
    for x in (left_tap_x, right_tap_x):
        tap(draw, "ntap1", x, 0.0, pair_height, [pair_spans["tail"]])
    pair_right = right_tap_x + 1.0 + WELL_MARGIN
    draw.box("NWell", pair_well, -1.0, pair_right, pair_height + 1.0)

    # One implant over the row, because the PCells' own leave gaps under the
    # 0.31 um pSD space between single fingers.
    draw.box("pSD", pair[0]["activ"].left - 0.18, -0.4, pair[-1]["activ"].right + 0.18, pair_height + 0.4)
    inp = pad_bar(draw, pair, "B", "bottom")
    inn = pad_bar(draw, pair, "A", "top")

    # mirror row
    y_mirror = pair_height + ROW_GAP
    mirror_height = MIRROR_WIDTH / MIRROR_FINGERS
    mirror, mirror_spans = matched_row(draw, "nmosHV", MIRROR_WIDTH, MIRROR_LENGTH, MIRROR_FINGERS, MIRROR_PATTERN,
                                       device_x, y_mirror, "vss")
    mirror_right = mirror[-1]["activ"].right + TAP_GAP
    for x in (0.0, mirror_right):
        tap(draw, "ptap1", x, y_mirror, mirror_height, [mirror_spans["vss"]])
    mirror_bar = pad_bar(draw, mirror, "AB", "top")
    for device in mirror:
        if device["letter"] == "A":
            drain = device["strips"][1]
            draw.box("Metal1", drain.left, device["top"] - 0.3, drain.right, mirror_bar.top)
            draw.box("Metal1", min(drain.left, mirror_bar.right), mirror_bar.bottom, drain.right, mirror_bar.top)

    # driver row
    y_driver = y_mirror + mirror_height + ROW_GAP
    driver_height = DRIVER_WIDTH / DRIVER_FINGERS
    driver = finger_row(draw, "nmosHV", DRIVER_WIDTH, DRIVER_LENGTH, DRIVER_FINGERS,
                        device_x, y_driver, ("source", "drain"), "bottom")
    driver_right = driver["activ"].right + TAP_GAP
    for x in (0.0, driver_right):
        tap(draw, "ptap1", x, y_driver, driver_height, [driver["spans"]["source"]])
    column_right = driver_right + 1.0

    # source rows in one well on vdd, gate bars facing each other
    y_source = y_driver + driver_height + 2.0
    source_height = SOURCE_WIDTH / SOURCE_FINGERS
    if SOURCE_FINGERS % SOURCE_ROWS:
        raise ValueError("the source rows need equal finger counts")
    source_fingers = SOURCE_FINGERS // SOURCE_ROWS
    source_row_width = SOURCE_WIDTH / SOURCE_ROWS
    lower = finger_row(draw, "pmosHV", source_row_width, SOURCE_LENGTH, source_fingers,
                       device_x, y_source, ("drain", "source"), "top")
    upper = finger_row(draw, "pmosHV", source_row_width, SOURCE_LENGTH, source_fingers,
                       device_x, y_source + source_height + SOURCE_GAP, ("source", "drain"), "bottom")
    vbp = draw.box("Metal1", lower["gate"].left, lower["gate"].bottom, lower["gate"].right, upper["gate"].top)
    source_tap_x = lower["activ"].right + TAP_GAP
    source_top = upper["top"]
    for x in (0.0, source_tap_x):
        tap(draw, "ntap1", x, y_source, source_top - y_source,
            [lower["spans"]["source"], upper["spans"]["source"]])
    draw.box("NWell", -WELL_MARGIN, y_source - 1.0, source_tap_x + 1.0 + WELL_MARGIN, source_top + 1.0)
    for row in (lower, upper):
        band_box(draw, row["spans"]["source"], 0.0, source_tap_x + 1.0)

    # ------------------------------------------------------------------------
    # Metal2 bands
    # ------------------------------------------------------------------------

    pair_left, pair_end = left_tap_x, right_tap_x + 1.0
    band_box(draw, tail["spans"]["drain"], tail["strips"][0].left - 0.1, pair_left + 1.0)
    band_box(draw, pair_spans["tail"], pair_left, pair_end)
    band_box(draw, pair_spans["mirror"], pair[0]["strips"][0].left - 0.1, pair[-1]["strips"][-1].right + 0.1)
    for name in ("vss", "mirror", "first"):
        band_box(draw, mirror_spans[name], 0.0, mirror_right + 1.0)
    band_box(draw, driver["spans"]["source"], 0.0, column_right)

    # ------------------------------------------------------------------------
    # Cap, nulling resistor and clamps
    # ------------------------------------------------------------------------
    # The cap's top plate (TopMetal1) is comp and its bottom plate (Metal5)
    # out. The tab on its left side takes the out bands of the driver and
    # the source rows up to Metal5.

    tab = (column_right + CAP_GAP, column_right + CAP_GAP + TAB_WIDTH)
    cap_x = tab[1] + 0.6
    cap_y = y_driver - 2.0
    draw.pcell("cmim", {"w": um(MILLER_WIDTH), "l": um(MILLER_LENGTH)}, db.DCplxTrans(cap_x, cap_y))
    draw.devices += 1
    plate = (cap_y - 0.6, cap_y + MILLER_LENGTH + 0.6)
    draw.box("Metal5", tab[0], plate[0], cap_x, plate[1])
    out_spans = [driver["spans"]["drain"], lower["spans"]["drain"], upper["spans"]["drain"]]
    band_box(draw, driver["spans"]["drain"], driver["strips"][0].left - 0.1, tab[1])
    for row in (lower, upper):
        band_box(draw, row["spans"]["drain"], row["strips"][0].left - 0.1, tab[1])
    for span in out_spans:
        draw.stack("Metal2", "Metal5", tab[0], span[0], tab[1], span[1])

    # nulling resistor below the cap, first at its lower end on the pair's band
    first_span = pair_spans["first"]
    null_x = cap_x + 2.0
    null_y = first_span[0] + 0.5
    draw.pcell("rppd", {"w": um(NULL_WIDTH), "l": um(NULL_LENGTH), "b": "0"}, db.DCplxTrans(null_x, null_y))
    draw.devices += 1
    low_pad = (null_y - 0.43, null_y - 0.13)
    high_pad = (null_y + NULL_LENGTH + 0.13, null_y + NULL_LENGTH + 0.43)
    draw.cuts("Via1", null_x + 0.02, low_pad[0], null_x + NULL_WIDTH - 0.02, low_pad[1], 0.03)
    comp = (high_pad[0], plate[0] - 0.6)
    draw.stack("Metal1", "TopMetal1", null_x, comp[0], null_x + NULL_WIDTH, comp[1])
    draw.box("TopMetal1", null_x, comp[0], null_x + NULL_WIDTH, cap_y + 2.0)

    # sleep clamps, first under the first band and out on its own
    clamp_x = null_x + NULL_WIDTH + 2.0
    clamp_first = mos(draw, "nmosHV", CLAMP_FIRST_WIDTH, CLAMP_FIRST_LENGTH, CLAMP_FIRST_FINGERS,
                      clamp_x, first_span[0] + 0.6)
    clamp_out = finger_row(draw, "nmosHV", CLAMP_OUT_WIDTH, CLAMP_OUT_LENGTH, CLAMP_OUT_FINGERS,
                           clamp_first["activ"].right + 2.0, 0.0, ("source", "drain"), "top")
    clamp_tap_x = clamp_out["activ"].right + TAP_GAP
    clamp_vss = clamp_out["spans"]["source"]
    tap(draw, "ptap1", clamp_tap_x, 0.0, mirror_spans["vss"][1] + 0.3, [clamp_vss, mirror_spans["vss"]])
    band_box(draw, clamp_vss, clamp_x - 0.1, clamp_tap_x + 1.0)
    band_box(draw, mirror_spans["vss"], mirror_right, clamp_tap_x + 1.0)
    band_box(draw, first_span, pair[0]["strips"][0].left - 0.1, clamp_first["strips"][1].right + 0.1)
    clamp_drain = clamp_out["spans"]["drain"]
    out_riser = (clamp_out["strips"][0].left - 0.1, clamp_out["strips"][-1].right + 0.1)
    draw.stack("Metal2", "Metal5", out_riser[0], clamp_drain[0], out_riser[1], clamp_drain[1])
    draw.box("Metal5", out_riser[0], clamp_drain[0], out_riser[1], plate[0] + 1.0)

    source, drain = clamp_first["strips"]
    strip_via(draw, drain, (drain.bottom + 0.03, drain.top - 0.03))
    draw.box("Metal1", source.left, clamp_vss[0], source.right, source.top)
    strip_via(draw, source, clamp_vss)
    first_pad = gate_bar(draw, clamp_first, clamp_first["polys"], "top")
    sleep = draw.box("Metal1", first_pad.left, first_pad.bottom, first_pad.right, clamp_out["gate"].top)
    draw.box("Metal1", first_pad.left, clamp_out["gate"].bottom, clamp_out["gate"].right, clamp_out["gate"].top)

    # ------------------------------------------------------------------------
    # Metal3 lanes
    # ------------------------------------------------------------------------

    lane(draw, 1.2, 2.8, [tail["spans"]["source"], lower["spans"]["source"], upper["spans"]["source"]])
    bias_low = gate_tap(draw, 4.0, 5.2, tail["gate"])
    bias_high = gate_tap(draw, 4.0, 5.2, vbp)
    draw.box("Metal3", 4.0, bias_low[0], 5.2, bias_high[1])
    for x in (8.0, mirror_right - 1.5):
        lane(draw, x, x + 1.2, [mirror_spans["vss"], driver["spans"]["source"]])
    mirror_lane = pair[7]["strips"][0].left
    lane(draw, mirror_lane, mirror_lane + 1.2, [pair_spans["mirror"], mirror_spans["mirror"]])
    first_lane = pair[3]["strips"][0].left
    first_high = gate_tap(draw, first_lane, first_lane + 2.0, driver["gate"])
    lane(draw, first_lane, first_lane + 2.0, [first_span, mirror_spans["first"], first_high])
    for x in (12.0, 24.0):
        lane(draw, x, x + 2.0, out_spans)

    # ------------------------------------------------------------------------
    # Thick oxide and labels
    # ------------------------------------------------------------------------

    draw.box("ThickGateOx", -1.2, -1.2, column_right + 0.4, source_top + 1.2)
    draw.box("ThickGateOx", clamp_x - 0.6, -1.2, clamp_tap_x - 0.5, clamp_out["top"] + 1.0)

    draw.label("Metal1", "inp", inp.center().x, inp.center().y)
    draw.label("Metal1", "inn", inn.center().x, inn.center().y)
    draw.label("Metal1", "vbp", vbp.center().x, vbp.center().y)
    draw.label("Metal1", "sleep", sleep.center().x, sleep.center().y)
    draw.label("Metal1", "comp", null_x + NULL_WIDTH / 2, sum(high_pad) / 2)
    middle = driver["activ"].center().x
    draw.label("Metal2", "out", middle, sum(driver["spans"]["drain"]) / 2)
    draw.label("Metal2", "vss", middle, sum(driver["spans"]["source"]) / 2)
    draw.label("Metal2", "vdd", lower["activ"].center().x, sum(lower["spans"]["source"]) / 2)
    draw.label("Metal2", "tail", pair_left + 1.0, sum(pair_spans["tail"]) / 2)
    draw.label("Metal2", "mirror", pair_left + 5.0, sum(pair_spans["mirror"]) / 2)
    draw.label("Metal2", "first", pair_left + 5.0, sum(first_span) / 2)
    return draw.layout, draw.top, draw.devices


def main():
    layout, top, devices = build()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box = top.dbbox()
    print(f"gilrung_buffer: {box.width():.2f} um x {box.height():.2f} um, {devices} PCell devices -> {OUTPUT}")


main()
