import pya

HEIGHT = 10.08
RAIL_HALF = 0.31
PSD_MARGIN = 0.16
RING_METAL = 0.26          # Metal1 over the middle of the 0.50 um substrate-tie Activ
PITCH, OFFSET, WIRE = 0.42, 0.21, 0.16
SPACE, SPACE_WIDE, WIDE = 0.18, 0.22, 0.30

layout = pya.Layout()
layout.technology_name = "sg13g2"
dbu = layout.dbu
npn = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})


def region(layer, datatype):
    return pya.Region(npn.begin_shapes_rec(layout.find_layer(layer, datatype))).merged()


def um(value):
    return int(round(value / dbu))


# COLUMN METAL
activ = region(1, 0)
ring = pya.Region([p for p in activ.each() if p.holes() > 0])
trim = um((0.50 - RING_METAL) / 2)
metal = (region(8, 0) + ring.sized(-trim)).merged()
psd = region(14, 0).bbox()


def free_tracks(centre):
    shift = pya.Trans(0, um(centre))
    placed = metal.transformed(shift)
    width = psd.width()
    placed += pya.Region(pya.Box(psd.left - width, -um(10), psd.right + width, um(RAIL_HALF)))
    placed += pya.Region(pya.Box(psd.left - width, um(HEIGHT - RAIL_HALF), psd.right + width, um(HEIGHT + 10)))
    wide = placed.sized(-um(WIDE / 2)).sized(um(WIDE / 2))
    free = []
    for track in range(round(HEIGHT / PITCH)):
        y = OFFSET + track * PITCH
        wire = pya.Region(pya.Box(psd.left, um(y - WIRE / 2), psd.right, um(y + WIRE / 2)))
        if not (wire & placed).is_empty():
            continue
        if not wire.separation_check(placed, um(SPACE)).is_empty():
            continue
        if not wire.separation_check(wide, um(SPACE_WIDE)).is_empty():
            continue
        free.append(track)
    return free


low = PSD_MARGIN - psd.bottom * dbu
high = HEIGHT - PSD_MARGIN - psd.top * dbu
counts = []
step = 0
while low + step * 0.01 <= high + 1e-9:
    centre = round(low + step * 0.01, 3)
    counts.append((centre, free_tracks(centre)))
    step += 1

fewest = min(len(f) for _, f in counts)
most = max(len(f) for _, f in counts)
print("column centre from %.2f to %.2f um, ring Metal1 %.2f um wide" % (low, high, RING_METAL))
print("free Metal1 tracks over the column: at least %d, at most %d" % (fewest, most))
start = None
for index, (centre, free) in enumerate(counts + [(None, [])]):
    if len(free) == most and start is None:
        start = (centre, free)
    if len(free) != most and start is not None:
        print("  %d free for centres %.2f to %.2f um, first %s" % (most, start[0], counts[index - 1][0], start[1]))
        start = None
