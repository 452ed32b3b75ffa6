"""The block's one routing channel, between the PMOS row above and the NMOS row below.

Every net runs on its own horizontal met3 track; nets whose spans do not overlap share a track
(left-edge packing). A pin of the upper row drops to its track on met2; a pin of the lower row
steps up through via2 and via3 at its pin edge and climbs on met4, so the two rows' verticals
never meet and any pin order is routable.
"""
from __future__ import annotations

from dataclasses import dataclass

from hoglet.layout.draw import DrawError, Drawing
from hoglet.layout.matched import Pin

TRACK_NM = 400          # met3: via3 0.2 with 0.09 round it, via2 with 0.065
TRACK_SPACE_NM = 300    # m3.2
VERTICAL_NM = 400       # met2 (via2.4a) and met4 (m4.3) verticals
CUT_NM = 200            # via2 and via3
MIN_TRACK_NM = 700      # m3.6: 0.24 um2 at the track's width
FIRST_TRACK_NM = 500    # lower pin edge to the first track's centre (its pads lie below the edge)
PAD_NM = 650            # a lower pin's met3 pad runs this far below its edge (m3.6, 0.24 um2)


@dataclass(frozen=True)
class Track:
    net: str
    index: int
    x0: int
    x1: int


@dataclass(frozen=True)
class Channel:
    tracks: tuple[Track, ...]
    count: int            # tracks stacked
    height_nm: int        # lower pin edge to upper pin edge


def assign(spans: dict[str, tuple[int, int]]) -> tuple[Track, ...]:
    """Left-edge packing: nets by left end, each on the lowest track free past its left end."""
    ends: list[int] = []
    out = []
    for net, (x0, x1) in sorted(spans.items(), key=lambda kv: (kv[1][0], kv[1][1], kv[0])):
        if x1 <= x0:
            raise DrawError(f"net {net}: empty span {x0}..{x1}")
        for i, end in enumerate(ends):
            if end + TRACK_SPACE_NM <= x0:
                ends[i] = x1
                out.append(Track(net, i, x0, x1))
                break
        else:
            ends.append(x1)
            out.append(Track(net, len(ends) - 1, x0, x1))
    return tuple(out)


def spans(upper: list[Pin], lower: list[Pin], ports: dict[str, int]) -> dict[str, tuple[int, int]]:
    """Each net's extent over its pins; a port's runs on to the block edge given."""
    out: dict[str, tuple[int, int]] = {}
    for p in [*upper, *lower]:
        x0, x1 = out.get(p.net, (p.x0, p.x1))
        out[p.net] = (min(x0, p.x0), max(x1, p.x1))
    for net, edge in ports.items():
        if net not in out:
            raise DrawError(f"port {net} has no pin in either row")
        x0, x1 = out[net]
        out[net] = (min(x0, edge), max(x1, edge))
    return {net: (x0, max(x1, x0 + MIN_TRACK_NM)) for net, (x0, x1) in out.items()}


def channel_height_nm(count: int) -> int:
    return FIRST_TRACK_NM + (count - 1) * (TRACK_NM + TRACK_SPACE_NM) + TRACK_NM // 2 + TRACK_SPACE_NM


def track_y(lower_y: int, index: int) -> int:
    return lower_y + FIRST_TRACK_NM + index * (TRACK_NM + TRACK_SPACE_NM)


def plan(upper: list[Pin], lower: list[Pin], ports: dict[str, int]) -> Channel:
    tracks = assign(spans(upper, lower, ports))
    count = max(t.index for t in tracks) + 1
    return Channel(tracks, count, channel_height_nm(count))


def draw(d: Drawing, ch: Channel, upper: list[Pin], upper_y: int, lower: list[Pin], lower_y: int,
         ports: dict[str, int]) -> None:
    """The channel's tracks, verticals and cuts; each port's label at its block-edge end."""
    if upper_y - lower_y != ch.height_nm:
        raise DrawError(f"channel is {upper_y - lower_y} nm high; its {ch.count} tracks need {ch.height_nm} nm")
    by_net = {t.net: t for t in ch.tracks}
    half, cut = TRACK_NM // 2, CUT_NM // 2
    for t in ch.tracks:
        y = track_y(lower_y, t.index)
        d.rect("met3", t.x0, y - half, t.x1, y + half)
    for p in upper:
        y = track_y(lower_y, by_net[p.net].index)
        cx = (p.x0 + p.x1) // 2
        d.rect("met2", cx - VERTICAL_NM // 2, y - half, cx + VERTICAL_NM // 2, upper_y)
        d.rect("via2", cx - cut, y - cut, cx + cut, y + cut)
    for p in lower:
        y = track_y(lower_y, by_net[p.net].index)
        cx = (p.x0 + p.x1) // 2
        py = lower_y - half
        d.rect("via2", cx - cut, py - cut, cx + cut, py + cut)
        d.rect("met3", cx - half, lower_y - PAD_NM, cx + half, lower_y)
        d.rect("via3", cx - cut, py - cut, cx + cut, py + cut)
        d.rect("met4", cx - VERTICAL_NM // 2, lower_y - TRACK_NM, cx + VERTICAL_NM // 2, y + half)
        d.rect("via3", cx - cut, y - cut, cx + cut, y + cut)
    for t in ch.tracks:
        if t.net not in ports:
            d.label("met3_label", t.net, (t.x0 + t.x1) // 2, track_y(lower_y, t.index))
    for net, edge in ports.items():
        t = by_net[net]
        y = track_y(lower_y, t.index)
        x = t.x0 if edge <= t.x0 else t.x1 - TRACK_NM
        d.rect("met3_pin", x, y - half, x + TRACK_NM, y + half)
        d.label("met3_label", net, x + half, y)
