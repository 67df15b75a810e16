"""Block benches in tb/block, run at a corner of the lock.

Each deck names its leaf with a relative .include and leaves the corner out. This script writes
a copy into its own run folder with the corner's models, temperature and supply in front and the
leaf's path made absolute, runs ngspice on one thread, and prints the lines that the deck prints.
A deck that fails in ngspice, or prints nothing, is an error.
"""

import argparse
import re
import subprocess
import sys

from vco import kit

DECKS = kit.ROOT / "tb" / "block"
RUNS = kit.ROOT / "build" / "blocks"


def prepared(deck, corner):
    """The deck's text with the corner header after its title line and absolute includes."""
    title, _, body = deck.read_text().partition("\n")
    body = "\n".join(kit.absolute_include(line, deck.parent) for line in body.split("\n"))
    return f"{title}\n{kit.header(corner)}{body}"


def printed(log):
    """The 'name = value' lines of an ngspice log."""
    return [line.strip() for line in log.splitlines() if re.match(r"^\s*\w+\s+=\s+\S", line)]


def run(deck, corner):
    folder = kit.prepare_folder(RUNS / f"{deck.stem}_{corner}")
    (folder / "deck.spice").write_text(prepared(deck, corner))
    completed = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True)
    log = completed.stdout + completed.stderr
    (folder / "deck.log").write_text(log)
    values = printed(completed.stdout)
    if completed.returncode != 0 or re.search(r"^Error|error:", log, re.MULTILINE) or not values:
        raise RuntimeError(f"{deck.name} failed at {corner}, see {folder / 'deck.log'}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block benches of tb/block at corners of the lock.")
    parser.add_argument("decks", nargs="*", help="deck names without .spice (default: all)")
    parser.add_argument("--corner", nargs="+", default=["tt"])
    arguments = parser.parse_args(argv)
    names = arguments.decks or sorted(path.stem for path in DECKS.glob("*.spice"))
    for name in names:
        for corner in arguments.corner:
            print(f"{name} at {corner}")
            for line in run(DECKS / f"{name}.spice", corner):
                print(f"  {line}")
            sys.stdout.flush()


if __name__ == "__main__":
    main()
