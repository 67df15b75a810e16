"""Kit models and corners for the project's own ngspice runs."""

import os
import re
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


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  entry.get("res", "typ"), entry.get("cap", "typ"))
            for entry in table["corner"]}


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
