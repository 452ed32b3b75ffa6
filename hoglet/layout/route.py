"""The block's wiring, over the cells: met3 tracks across each row, met4 between rows.

Every cell brings its nets up as met2 straps that run the whole height inside its ring, and the
cells of a row share that height, so a met3 track anywhere in the row's band crosses every strap
of the row. A net gets one track in each row where it has straps, from its leftmost strap to its
rightmost (left-edge packing onto the band's tracks), with a via2 on each strap; a net in more than
one row joins its tracks with one met4 vertical. The arrays and cells use met1 and met2 only, so
the tracks pass over them freely. A port's vertical runs on to the block's top edge, where its pin
and label sit on met4.
"""
from __future__ import annotations

import bisect
from dataclasses import dataclass

from hoglet.layout.draw import DrawError, Drawing
from hoglet.layout.matched import Pin

TRACK_NM = 360          # met3: via3 0.2 with 0.06 each side (0.09 along the track), via2 with 0.065
TRACK_SPACE_NM = 300    # m3.2
PITCH_NM = TRACK_NM + TRACK_SPACE_NM
VERTICAL_NM = 400       # met4 (m4.3 round via3)
VERTICAL_PITCH_NM = 700  # m4.2 0.3 between verticals
CUT_NM = 200            # via2 and via3
END_NM = 200            # track end beyond a cut's centre
MIN_TRACK_NM = 700      # m3.6: 0.24 um2 at the track's width
STRAP_END_NM = 200      # via2 to a strap's end (via2.4a 0.085 beyond the cut)
PIN_NM = 1000           # a port's met4 pin at the top edge
TOP = -1                # the top edge, as a row above the first


@dataclass(frozen=True)
class Row:
    name: str
    pins: tuple[Pin, ...]


@dataclass(frozen=True)
class Track:
    net: str
    row: int
    index: int
    x0: int
    x1: int
    y: int


@dataclass(frozen=True)
class Vertical:
    net: str
    x: int
    rows: tuple[int, ...]


@dataclass(frozen=True)
class Routing:
    tracks: tuple[Track, ...]
    verticals: tuple[Vertical, ...]
    used: tuple[int, ...]        # tracks used in each row
    capacity: tuple[int, ...]    # tracks each row's band holds


class RoutingError(DrawError):
    """A row whose band cannot hold its tracks; `need` gives the tracks each row asked for."""

    def __init__(self, message: str, need: tuple[int, ...]):
        super().__init__(message)
        self.need = need


def band(row: Row) -> tuple[int, int]:
    """The y span every strap of the row covers, less room for a via2 at either end."""
    if not row.pins:
        raise DrawError(f"row {row.name} has no strap")
    return max(p.y0 for p in row.pins) + STRAP_END_NM, min(p.y1 for p in row.pins) - STRAP_END_NM


def capacity(y0: int, y1: int) -> int:
    return max(0, (y1 - y0 - TRACK_NM) // PITCH_NM + 1)


def band_height_nm(tracks: int) -> int:
    """The band a row needs for this many tracks."""
    return TRACK_NM + (tracks - 1) * PITCH_NM


def assign(spans: dict[str, tuple[int, int]]) -> dict[str, int]:
    """Left-edge packing: nets by left end, each on the lowest track free past its left end."""
    ends: list[int] = []
    out = {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda kv: (kv[1][0], kv[1][1], kv[0])):
        if x1 <= x0:
            raise DrawError(f"net {net}: empty span {x0}..{x1}")
        for i, end in enumerate(ends):
            if end + TRACK_SPACE_NM <= x0:
                ends[i] = x1
                out[net] = i
                break
        else:
            ends.append(x1)
            out[net] = len(ends) - 1
    return out


def centre(p: Pin) -> int:
    return (p.x0 + p.x1) // 2 // 5 * 5


def place_verticals(rows: list[Row], ports: tuple[str, ...] = ()) -> dict[str, Vertical]:
    """One met4 vertical for each net with straps in more than one row, and for each port, which
    it carries on to the top edge: at the median of the net's straps, moved to the nearest x clear
    of every vertical whose rows overlap its own."""
    where: dict[str, list[tuple[int, int]]] = {}
    for r, row in enumerate(rows):
        for p in row.pins:
            where.setdefault(p.net, []).append((r, centre(p)))
    out: dict[str, Vertical] = {}
    for net in sorted(where, key=lambda n: (n not in ports, -len({r for r, _ in where[n]}), n)):
        spots = where[net]
        rows_of = tuple(sorted({r for r, _ in spots} | ({TOP} if net in ports else set())))
        if len(rows_of) < 2:
            continue
        xs = sorted(x for _, x in spots)
        want = xs[len(xs) // 2]
        taken = sorted(v.x for v in out.values() if v.rows[0] <= rows_of[-1] and rows_of[0] <= v.rows[-1])
        x, step = want, 0
        while _near(taken, x):
            step += 1
            x = want + (step + 1) // 2 * (1 if step % 2 else -1) * 100
        out[net] = Vertical(net, x, rows_of)
    return out


def _near(taken: list[int], x: int) -> bool:
    """Whether a vertical at x comes within VERTICAL_PITCH_NM of one in the sorted list."""
    k = bisect.bisect_left(taken, x - VERTICAL_PITCH_NM + 1)
    return k < len(taken) and taken[k] < x + VERTICAL_PITCH_NM


def plan(rows: list[Row], ports: tuple[str, ...]) -> Routing:
    verticals = place_verticals(rows, ports)
    for net in ports:
        if net not in verticals:
            raise DrawError(f"port {net} has no strap in any row")

    tracks, used, caps = [], [], []
    for r, row in enumerate(rows):
        y0, y1 = band(row)
        spans: dict[str, tuple[int, int]] = {}
        for p in row.pins:
            x0, x1 = spans.get(p.net, (centre(p), centre(p)))
            spans[p.net] = (min(x0, centre(p)), max(x1, centre(p)))
        for net, (x0, x1) in list(spans.items()):
            if net in verticals:
                x0, x1 = min(x0, verticals[net].x), max(x1, verticals[net].x)
            x0, x1 = x0 - END_NM, x1 + END_NM
            spans[net] = (x0, max(x1, x0 + MIN_TRACK_NM))
        # a lone strap of a net that leaves no row needs no track
        lone = {n for n in spans if n not in verticals and sum(p.net == n for p in row.pins) < 2}
        for n in lone:
            del spans[n]
        index = assign(spans)
        used.append(max(index.values(), default=-1) + 1)
        caps.append(capacity(y0, y1))
        for net, i in index.items():
            tracks.append(Track(net, r, i, *spans[net], y0 + TRACK_NM // 2 + i * PITCH_NM))
    short = [f"{rows[r].name} needs {used[r]} tracks and holds {caps[r]}" for r in range(len(rows)) if used[r] > caps[r]]
    if short:
        raise RoutingError("routing: " + "; ".join(short), tuple(used))
    return Routing(tuple(tracks), tuple(verticals[n] for n in sorted(verticals)), tuple(used), tuple(caps))


def draw(d: Drawing, rows: list[Row], routing: Routing, ports: tuple[str, ...], top_y: int) -> None:
    """Tracks, via2 on every strap they serve, verticals with their via3, and the ports' pins on
    met4 at the top edge, top_y."""
    half, cut = TRACK_NM // 2, CUT_NM // 2
    by = {(t.net, t.row): t for t in routing.tracks}
    for t in routing.tracks:
        d.rect("met3", t.x0, t.y - half, t.x1, t.y + half)
    for r, row in enumerate(rows):
        for p in row.pins:
            t = by.get((p.net, r))
            if t is None:
                continue
            cx = centre(p)
            d.rect("via2", cx - cut, t.y - cut, cx + cut, t.y + cut)
    for v in routing.verticals:
        ys = [by[(v.net, r)].y for r in v.rows if r != TOP]
        y1 = top_y if TOP in v.rows else max(ys) + half
        d.rect("met4", v.x - VERTICAL_NM // 2, min(ys) - half, v.x + VERTICAL_NM // 2, y1)
        for y in ys:
            d.rect("via3", v.x - cut, y - cut, v.x + cut, y + cut)
        if TOP in v.rows:
            d.rect("met4_pin", v.x - VERTICAL_NM // 2, top_y - PIN_NM, v.x + VERTICAL_NM // 2, top_y)
            d.label("met4_label", v.net, v.x, top_y - PIN_NM // 2)
    for t in routing.tracks:
        if t.net not in ports:
            d.label("met3_label", t.net, (t.x0 + t.x1) // 2 // 5 * 5, t.y)
