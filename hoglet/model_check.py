"""The behavioural model against the extracted block: the iout and charge benches run on the model's
card of each corner (signoff sim of signoff/chargepump_sky130_model.toml) and are held to the
figures that the last sign-off run printed for the transistors, within doc/views.md's tolerances.
"""
from __future__ import annotations

import argparse
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from hoglet.model_card import CardError, figures

CONFIG = Path("signoff/chargepump_sky130_model.toml")
BENCHES = ("iout", "charge")


class CheckError(ValueError):
    """A comparison that cannot be made: a run or a figure is missing."""


@dataclass(frozen=True)
class Tolerance:
    figure: str
    limit: float
    unit: str  # "%" of the transistors' figure, else the figure's own unit

    @property
    def bench(self) -> str:
        return self.figure.split(".")[0]

    @property
    def name(self) -> str:
        return self.figure.split(".")[1]


def _each(bench: str, names: tuple[str, ...], limit: float, unit: str) -> tuple[Tolerance, ...]:
    return tuple(Tolerance(f"{bench}.{name}", limit, unit) for name in names)


TOLERANCES = (
    _each("iout", ("iup_mid_ua", "idn_mid_ua"), 1.0, "%")
    + _each("iout", ("mismatch_mid_pct", "mismatch_max_pct"), 0.1, "points")
    + _each("charge", ("qnet_lo_fc", "qnet_mid_fc", "qnet_hi_fc", "qnet_max_fc"), 0.3, "fC")
    + _each("charge", tuple(f"{kind}_{level}_pct" for kind in ("gup", "gdn") for level in ("lo", "mid", "hi"))
            + ("qgain_err_max_pct",), 2.0, "points")
    + _each("charge", ("idd_avg_ua",), 1.0, "%")
)


@dataclass(frozen=True)
class Row:
    corner: str
    tolerance: Tolerance
    transistors: float
    model: float

    @property
    def error(self) -> float:
        gap = abs(self.model - self.transistors)
        if self.tolerance.unit == "%":
            return 100 * gap / abs(self.transistors) if self.transistors else float("inf")
        return gap

    @property
    def margin(self) -> float:
        return self.tolerance.limit - self.error

    @property
    def ok(self) -> bool:
        return self.error <= self.tolerance.limit


def compare(corner: str, transistors: dict[str, dict[str, float]], model: dict[str, dict[str, float]],
            tolerances: tuple[Tolerance, ...] = TOLERANCES) -> list[Row]:
    """A row a figure; transistors and model are {bench: {figure: value}}."""
    rows = []
    for t in tolerances:
        for side, found in (("transistors", transistors), ("model", model)):
            if t.name not in found.get(t.bench, {}):
                raise CheckError(f"{corner}: the {side}' {t.bench} run printed no {t.name}")
        rows.append(Row(corner, t, transistors[t.bench][t.name], model[t.bench][t.name]))
    return rows


def worst(rows: list[Row]) -> dict[str, Row]:
    """The row of least margin for each tolerance (by its limit and unit), first found on a tie."""
    found: dict[str, Row] = {}
    for row in rows:
        key = f"{row.tolerance.limit:g} {row.tolerance.unit}"
        if key not in found or row.margin < found[key].margin:
            found[key] = row
    return found


def read_log(path: Path) -> tuple[dict[str, float], float | None]:
    """A run's figures and, where ngspice printed it, its analysis time in seconds."""
    try:
        text = path.read_text()
    except (FileNotFoundError, NotADirectoryError):
        raise CheckError(f"{path} is missing") from None
    except UnicodeDecodeError:
        raise CheckError(f"{path} is garbled") from None
    seconds = None
    for line in text.splitlines():
        if line.startswith("Total analysis time (seconds)"):
            try:
                seconds = float(line.split("=")[1])
            except (IndexError, ValueError):
                raise CheckError(f"{path}: garbled line {line.strip()!r}") from None
    found = figures(text)
    if not found:
        raise CheckError(f"{path} holds no figures")
    return found, seconds


def run_model(corner: str, bench: str, out: Path) -> tuple[Path, float]:
    """One bench on the corner's card; the log and the CPU seconds it took (signoff sim's own
    start and the kit's models included). signoff sim exits 1 where a row misses, so only the log
    tells whether the run worked."""
    folder = out / f"{corner}_{bench}"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    subprocess.run(["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--schematic", "--samples", "0",
                    "-D", f"card={corner}", "-j", "1", "--out", str(folder)],
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, check=False)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    return folder / "spec" / bench / corner / "run.log", cpu


def table(rows: list[Row]) -> list[str]:
    lines = ["| corner | figure | transistors | model | tolerance | verdict |", "|---|---|---|---|---|---|"]
    for r in rows:
        limit = f"{r.tolerance.limit:g} {r.tolerance.unit}"
        verdict = "met" if r.ok else f"MISSED by {-r.margin:.3g}"
        lines.append(f"| {r.corner} | {r.tolerance.figure} | {r.transistors:.6g} | {r.model:.6g} | {limit} | {verdict} |")
    return lines


def main(argv: list[str] | None = None) -> int:
    a = argparse.ArgumentParser(prog="python -m hoglet.model_check")
    a.add_argument("--spec", type=Path, default=Path("build/signoff/chargepump_sky130/spec"),
                   help="the sign-off run's spec folder, the transistors' figures")
    a.add_argument("--corners", default="tt")
    a.add_argument("--out", type=Path, default=Path("build/model"))
    args = a.parse_args(argv)
    rows: list[Row] = []
    try:
        if not (args.spec / "values.csv").is_file():
            raise CheckError(f"{args.spec / 'values.csv'} is missing: the sign-off did not run")
        for corner in args.corners.split(","):
            transistors, model = {}, {}
            for bench in BENCHES:
                transistors[bench], t_seconds = read_log(args.spec / bench / corner / "run.log")
                log, cpu = run_model(corner, bench, args.out)
                model[bench], m_seconds = read_log(log)
                timing = f"analysis {t_seconds:.1f} s against {m_seconds:.2f} s" if t_seconds and m_seconds else \
                    "no analysis time in the transistors' log"
                print(f"check-model: {corner} {bench}: model run {cpu:.1f} CPU-s with signoff sim; {timing}")
            rows += compare(corner, transistors, model)
    except (CheckError, CardError, OSError) as e:
        print(f"check-model: FAIL {e}")
        return 1
    print("\n".join(table(rows)))
    for key, row in worst(rows).items():
        print(f"check-model: largest error within {key}: {row.corner} {row.tolerance.figure}, "
              f"{row.error:.3g} of {row.tolerance.limit:g}")
    missed = [r for r in rows if not r.ok]
    print(f"check-model: {'FAIL' if missed else 'pass'} ({len(rows) - len(missed)} of {len(rows)} figures within tolerance)")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
