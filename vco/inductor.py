"""Least inductor Q for which negative_conductance still holds at ss_hot."""

import re
import subprocess
import sys

import numpy as np

from vco import kit

CORNER = "ss_hot"
LIMIT = 2.5
QUALITIES = (6.0, 6.5, 7.0, 7.5, 8.0, 8.5, 9.0, 9.5, 10.0)
# top-metal spiral's series resistance, per kelvin
SPIRAL_TC1 = 3.5e-3
LINE = re.compile(r"^negr \S+ code=(\d+) tank_q=([\d.]+) vtune=([\d.]+): (.*)$")


def ratios(qualities, config="signoff/vco.toml"):
    """Least gm_ratio over the row's codes and tuning voltages at each tank Q."""
    values = ",".join(f"{quality:g}" for quality in qualities)
    done = subprocess.run(["signoff", "sim", config, "negr", "--corner", CORNER, "--at", f"tank_q={values}",
                           "--out", str(kit.ROOT / "build" / "inductor")],
                          cwd=kit.ROOT, capture_output=True, text=True)
    least = {}
    for line in done.stdout.splitlines():
        match = LINE.match(line)
        if match:
            figures = dict(item.split("=") for item in match[4].split(", "))
            quality = float(match[2])
            least[quality] = min(least.get(quality, np.inf), float(figures["gm_ratio"]))
    if sorted(least) != sorted(qualities):
        raise RuntimeError(f"negr gave ratios at {sorted(least)} of {list(qualities)}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return least


def main():
    print(f"negr at {CORNER} over tank Q {QUALITIES[0]:g} to {QUALITIES[-1]:g}", flush=True)
    least = ratios(QUALITIES)
    for quality in QUALITIES:
        print(f"  Q {quality:4.1f}  least gm_ratio {least[quality]:.3f}", flush=True)

    # interpolate the crossing of the limit, then confirm it
    qualities = np.array(QUALITIES)
    values = np.array([least[quality] for quality in QUALITIES])
    if values[0] >= LIMIT or values[-1] < LIMIT:
        raise RuntimeError(f"the limit {LIMIT} is not crossed between Q {QUALITIES[0]:g} and {QUALITIES[-1]:g}")
    crossing = float(np.interp(LIMIT, values, qualities))
    check = ratios([round(crossing + 0.05, 2)])
    print(f"least Q = {crossing:.2f}  (at Q {crossing + 0.05:.2f} the least ratio is {next(iter(check.values())):.3f})")
    print(f"Q at 27 C for a spiral with tc1 {SPIRAL_TC1:g}/K = {crossing * (1 + SPIRAL_TC1 * (125 - 27)):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
