"""Kit models and corners for the project's own ngspice runs."""

import argparse
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "vco.limits.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def combined_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's models can't be found")
    library = Path(pdk_root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not library.is_file():
        raise RuntimeError(f"the kit's model library is missing: {library}")
    return library


def lock(path=LIMITS):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def corners(path=LIMITS):
    """The lock's corners by name, in its order."""
    table = lock(path)
    if not table.get("corner"):
        raise ValueError(f"{path} has no corners")
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  entry.get("res", "typ"), entry.get("cap", "typ"))
            for entry in table["corner"]}


def names(path=LIMITS):
    return list(corners(path))


def row_corners(row, path=LIMITS):
    """The corners at which the lock holds a row: its own list, else every corner."""
    table = lock(path)
    every = names(path)
    for spec in table.get("spec", []):
        if spec["name"] == row:
            held = list(spec.get("corners", every))
            unknown = [name for name in held if name not in every]
            if unknown:
                raise ValueError(f"row {row} names corners that the lock lacks: {', '.join(unknown)}")
            return held
    raise ValueError(f"the lock has no row {row!r}")


def corner(name):
    known = corners()
    if name not in known:
        raise KeyError(f"unknown corner {name!r}; the corners are {', '.join(known)}")
    return known[name]


def header(name, mismatch=False):
    """Model, temperature and supply lines for one corner of the lock."""
    chosen = corner(name)
    library = combined_library()
    lines = [f".lib {library} {chosen.process}{'_mm' if mismatch else ''}"]

    # swap the passive corner in after the section, whose own .param lines it overrides
    continuous = library.parent / "continuous"
    if chosen.res != "typ":
        lines.append(f".include {continuous / f'parameters_res_{chosen.res}.spice'}")
    if chosen.cap != "typ":
        lines.append(f".include {continuous / f'parameters_cap_{chosen.cap}.spice'}")

    lines += [f".temp {chosen.temp:g}", f".param vdd={chosen.vdd:g}"]
    return "\n".join(lines) + "\n"


def absolute_include(line, folder):
    """An .include line with its relative path resolved against the deck's folder."""
    include = re.match(r"(?i)^\.include\s+(\S+)", line.strip())
    return f".include {(Path(folder) / include[1]).resolve()}" if include else line


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


def prepare_folder(folder):
    """Make a run folder whose .spiceinit holds ngspice to one thread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print the lock's corners, for the Makefile and scripts.")
    wanted = parser.add_mutually_exclusive_group(required=True)
    wanted.add_argument("--list", action="store_true", help="every corner of the lock")
    wanted.add_argument("--row", help="the corners at which the lock holds this row")
    options = parser.parse_args(arguments)
    try:
        chosen = row_corners(options.row) if options.row else names()
    except (ValueError, OSError) as error:
        print(f"error: kit: {error}", file=sys.stderr)
        return 1
    print(" ".join(chosen))
    return 0


if __name__ == "__main__":
    sys.exit(main())
