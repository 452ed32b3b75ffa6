"""The typed design description: devices and matched arrays that render SPICE with each kit's
device names. The topology is kit-free; sizes come from the sizing tool."""
from __future__ import annotations

import math
from dataclasses import dataclass


class DesignError(ValueError):
    """A description or sizes file the tool refuses; the message names the key."""


DEVICE_NAMES = {
    "sky130": {"nmos": "sky130_fd_pr__nfet_01v8", "pmos": "sky130_fd_pr__pfet_01v8"},
    "sg13g2": {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"},
}


def _fmt(x: float) -> str:
    return f"{x:.6g}"


@dataclass(frozen=True)
class Mos:
    name: str       # instance name without the leading X, e.g. "MP"
    kind: str       # "nmos" or "pmos"
    d: str
    g: str
    s: str
    b: str
    w_um: float     # total width over all fingers
    l_um: float
    nf: int

    def __post_init__(self) -> None:
        if self.kind not in ("nmos", "pmos"):
            raise DesignError(f"{self.name}: kind {self.kind!r} is neither nmos nor pmos")
        for key in ("w_um", "l_um"):
            v = getattr(self, key)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
                raise DesignError(f"{self.name}: {key} = {v!r} is not a positive size")
        if isinstance(self.nf, bool) or not isinstance(self.nf, int) or self.nf < 1:
            raise DesignError(f"{self.name}: nf = {self.nf!r} is not a whole number of fingers")

    def spice(self, kit: str) -> str:
        try:
            model = DEVICE_NAMES[kit][self.kind]
        except KeyError:
            raise DesignError(f"kit '{kit}' has no device names in Hoglet") from None
        nodes = f"{self.d} {self.g} {self.s} {self.b}"
        if kit == "sky130":
            return f"X{self.name} {nodes} {model} W={_fmt(self.w_um)} L={_fmt(self.l_um)} nf={self.nf}"
        return f"X{self.name} {nodes} {model} w={_fmt(self.w_um)}u l={_fmt(self.l_um)}u ng={self.nf}"


@dataclass(frozen=True)
class Matched:
    """Matched devices drawn as one common-centroid array: the first is the output device, the
    others its twins. They share size, gate and body, and nothing else."""
    cell: str
    devices: tuple[Mos, ...]
    ports: tuple[str, ...]
    rows: int
    note: str

    def __post_init__(self) -> None:
        first = self.devices[0] if self.devices else None
        if not 2 <= len(self.devices) <= 3:
            raise DesignError(f"{self.cell}: {len(self.devices)} devices; an array holds two or three")
        for m in self.devices[1:]:
            if (m.kind, m.w_um, m.l_um, m.nf) != (first.kind, first.w_um, first.l_um, first.nf):
                raise DesignError(f"{self.cell}: {first.name} and {m.name} are not the same device")
            if m.g != first.g or m.b != first.b:
                raise DesignError(f"{self.cell}: {first.name} and {m.name} do not share gate and body")
        if first.nf % 2:
            raise DesignError(f"{self.cell}: nf = {first.nf} is odd; units are two fingers about a shared drain")
        own = [net for m in self.devices for net in (m.d, m.s)]
        if len(set(own)) != len(own) or {first.g, first.b} & set(own):
            raise DesignError(f"{self.cell}: devices share a source or drain net")
        nets = {first.g, first.b, *own}
        if set(self.ports) != nets:
            raise DesignError(f"{self.cell}: ports {self.ports} are not the nets {sorted(nets)}")

    @property
    def a(self) -> Mos:
        return self.devices[0]

    @property
    def units_per_device(self) -> int:
        return self.a.nf // 2

    def spice(self, kit: str, generator: str, notes: tuple[str, ...] = ()) -> str:
        lines = [f"* {self.cell}: written by {generator}; do not edit",
                 *(f"* {line}" for line in self.note.strip().splitlines()),
                 *(f"* {line}" for line in notes),
                 f".subckt {self.cell} {' '.join(self.ports)}",
                 *(m.spice(kit) for m in self.devices), f".ends {self.cell}", ""]
        return "\n".join(lines)


ARRAYS = {
    "cp_psrc": (("MP", "MPR"), "MP, the up current source, with MPR, its twin in the replica stack."),
    "cp_nsrc": (("MN", "MNR", "MNI"), "MN, the down current source, with MNR, its twin in the replica "
                                      "stack, and MNI, the input diode's."),
}


def source_arrays(devices: tuple[Mos, ...], rows: dict[str, int]) -> dict[str, Matched]:
    """The pump's matched source arrays, cp_psrc and cp_nsrc, from its devices."""
    by_name = {m.name: m for m in devices}
    out = {}
    for cell, (names, note) in ARRAYS.items():
        try:
            devs = tuple(by_name[n] for n in names)
        except KeyError as e:
            raise DesignError(f"{cell}: the pump has no device {e.args[0]}") from None
        ports = tuple(dict.fromkeys([devs[0].b, devs[0].g, *(n for m in devs for n in (m.s, m.d))]))
        out[cell] = Matched(cell, devs, ports, rows[cell], note)
    return out
