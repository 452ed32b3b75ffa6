"""The process kits Hoglet draws on, and the check that a named kit is on this machine."""
from __future__ import annotations

import os
from pathlib import Path

# Hoglet's kit name -> folder under PDK_ROOT.
KITS: dict[str, str] = {"sky130": "sky130A", "sg13g2": "ihp-sg13g2"}


class KitError(ValueError):
    """A kit that is not known to Hoglet or not installed on this machine."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_path(name: str) -> Path:
    """The kit's folder under PDK_ROOT; stops with a message naming the kit when it is not here."""
    if name not in KITS:
        raise KitError(f"kit '{name}' is not on this machine (Hoglet knows {', '.join(sorted(KITS))})")
    path = pdk_root() / KITS[name]
    if not path.is_dir():
        raise KitError(f"kit '{name}' is not installed: {path} is missing")
    return path


def layout_rules(name: str):
    """The kit's layer and rule module for the layout generator."""
    kit_path(name)
    if name == "sky130":
        from hoglet.kits import sky130
        return sky130
    raise KitError(f"kit '{name}' has no layout rules in Hoglet yet")
