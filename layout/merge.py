"""Parallel fingers of an extracted cell merged into one instance each."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
MERGED = ROOT / "build" / "merged"
MOS_MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def device_key(words):
    """Model, nets and sizes of a MOS card, with drain and source in a fixed order."""
    drain, gate, source, bulk, model = words[1:6]
    sizes = dict(word.split("=", 1) for word in words[6:])
    for name in ("m", "mult"):
        if name in sizes:
            raise ValueError(f"{words[0]} already has {name}={sizes[name]}")

    # A MOS is symmetric, so a finger drawn the other way round joins its twins.
    if source < drain:
        drain, source = source, drain
        sizes = {SWAPPED.get(name, name): value for name, value in sizes.items()}
    return model, drain, gate, source, bulk, tuple(sorted(sizes.items()))


def merge(text):
    """The netlist with every set of identical parallel MOS fingers written once, with m and mult."""
    lines, counts, first = [], Counter(), {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][0] in "Xx" and words[5] in MOS_MODELS:
            key = device_key(words)
            if key not in counts:
                first[key] = len(lines)
                lines.append(None)
            counts[key] += 1
            continue
        if "+" == line[:1]:
            raise ValueError("continuation lines are not expected in an extracted netlist")
        lines.append(line)

    # write each merged device where its first finger stood
    # The kit's cards divide the mismatch sigma by sqrt(l*w*mult) and use mult nowhere else, so
    # mult=count gives the merged device the mismatch of its whole area rather than of one finger.
    for number, (key, count) in enumerate(counts.items()):
        model, drain, gate, source, bulk, sizes = key
        values = " ".join(f"{name}={value}" for name, value in sizes)
        lines[first[key]] = f"XM{number} {drain} {gate} {source} {bulk} {model} {values} m={count} mult={count}"
    return "\n".join(lines) + "\n", sum(counts.values()), len(counts)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of extracted cells, for faster whole-macro runs.")
    parser.add_argument("cells", nargs="+")
    options = parser.parse_args(arguments)
    MERGED.mkdir(parents=True, exist_ok=True)
    for cell in options.cells:
        source = EXTRACTED / f"{cell}.spice"
        if not source.is_file():
            raise SystemExit(f"error: {source} is missing; run signoff extract on the cell first")
        text, fingers, devices = merge(source.read_text())
        (MERGED / f"{cell}.spice").write_text(text)
        print(f"{cell}: {fingers} MOS fingers merged into {devices} instances", flush=True)


if __name__ == "__main__":
    sys.exit(main())
