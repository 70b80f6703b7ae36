from abode_tiles import devices as dv
from abode_tiles import tech
from abode_tiles.devices import Rect
from abode_tiles.devices import via_stack
from abode_tiles.place import Tracks, block_promise, cross, expose, place, route
from abode_tiles.primitives import cell_table, pair_cc

NAME = "place_pairs"
ROUTED = ["da", "db", "ga", "gb", "ba"]
GAP = 1.0               # between the two pair rings
TRACK_W = 0.30
TRACK_PITCH = 0.60
CLEARANCE = 0.60        # block ring to anything inside it


def nets(side):
    names = {port: f"{port}{side}" for port in pair_cc.PORTS}
    names.update(s="tail", vss="vss")
    return names


PORTS = ["tail"] + [f"{port}{side}" for side in (1, 2) for port in ROUTED + ["bb"]] + ["vss"]
DECLARATION = {"rings": [("ptap", "vss")] * 3, "split": [("ba1", "bb1"), ("ba2", "bb2")]}


def layout(drawer):
    # pairs, mirrored about a vertical axis
    library = cell_table()
    left = place(drawer, "pair_cc", 0, 0, name="XP1", nets=nets(1), cells=library)
    axis = left.bbox.x2 + GAP / 2
    right = place(drawer, "pair_cc", 2 * axis, 0, mirror=True, rotation=180, name="XP2", nets=nets(2),
                  cells=library)

    # vertical Metal3 tracks outside each pair
    order = ["s"] + ROUTED
    columns = [Tracks(tech.METAL3, "vertical", TRACK_W,
                      {port: left.bbox.x1 - 1.0 - n * TRACK_PITCH for n, port in enumerate(order)}),
               Tracks(tech.METAL3, "vertical", TRACK_W,
                      {port: right.bbox.x2 + 1.0 + n * TRACK_PITCH for n, port in enumerate(order)})]
    bottom = left.bbox.y1 - 1.0
    tail = Tracks(tech.METAL4, "horizontal", TRACK_W, {"tail": bottom})
    for placed, tracks in zip((left, right), columns):
        for port in order:
            pin = placed.pin(port)
            route(drawer, pin, tracks, port)
            end = bottom if port == "s" else bottom + 0.8
            tracks.draw(drawer, port, end, pin.rect.cy)
            if port != "s":
                tracks.pin(drawer, port, end, pin.net)
        cross(drawer, tail, "tail", tracks, "s")
        expose(drawer, placed.pin("bb"))
    tail.draw(drawer, "tail", columns[0]["s"], columns[1]["s"])
    tail.pin(drawer, "tail", axis, "tail")

    # block ring, tied to both pair rings on Metal1
    inside = left.bbox.union(right.bbox)
    inside = inside.union(Rect(columns[0][order[-1]] - TRACK_W, bottom - TRACK_W,
                               columns[1][order[-1]] + TRACK_W, inside.y2))
    outer = inside.grown(CLEARANCE + dv.TAP_WIDTH)
    dv.ring(drawer, "ptap", outer)
    half = dv.TAP_WIDTH / 2
    sides = Tracks(tech.METAL1, "vertical", dv.TAP_WIDTH, {"left": outer.x1 + half, "right": outer.x2 - half})
    route(drawer, left.pin("vss"), sides, "left")
    route(drawer, right.pin("vss"), sides, "right")

    # vss up to TopMetal1 at a corner
    landings = via_stack(drawer, outer.x1 + half, outer.y1 + half, tech.METAL1, tech.TOPMETAL1)
    dv.pin(drawer, tech.TOPMETAL1, landings[tech.TOPMETAL1], "vss")

    ring = {"kind": "ptap", "net": "vss", "outer": [outer.x1, outer.y1, outer.x2, outer.y2]}
    return block_promise([left, right], rings=[ring])


def schematic():
    pair = pair_cc.schematic()
    lines = [f".subckt {NAME} {' '.join(PORTS)}"]
    for instance, side in (("XP1", 1), ("XP2", 2)):
        lines.append(f"{instance} {' '.join(nets(side)[port] for port in pair_cc.PORTS)} pair_cc")
    return pair + "\n".join(lines + [".ends", ""])


CELLS = {NAME: (layout, schematic, PORTS, DECLARATION)}
