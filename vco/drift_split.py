"""Temperature drift at a fixed code and tuning voltage, split into its parts with the model."""

import sys

import numpy as np

from vco import agreement, model
from vco.curves import session_at
from vco.frequency_runs import session_from_environment

CODE, VTUNE = 7, 0.9
TEMPERATURES = (-40.0, 27.0, 125.0)
PARTS = (("varactor C-V", ("varactor",)), ("pair, tail and buffer", ("pair",)), ("bank", ("bank",)))


def solved(tank):
    solution = model.oscillation(tank, [CODE], [VTUNE])
    return float(solution.frequency[0, 0]), float(solution.amplitude[0, 0])


def main():
    session = session_from_environment()
    tanks = {}
    for temp in TEMPERATURES:
        print(f"blocks at {temp:g} C and {session.vdd:g} V", flush=True)
        tanks[temp] = agreement.characterise(session_at(session, session.vdd, temp))
    cold, room, hot = (tanks[temp] for temp in TEMPERATURES)
    f_cold, a_cold = solved(cold)
    f_room, _ = solved(room)
    f_hot, a_hot = solved(hot)
    print(f"model at code {CODE}, {VTUNE} V: {f_cold / 1e6:.1f} MHz at -40 C (A {a_cold:.3f} V), {f_room / 1e6:.1f} MHz at 27 C, "
          f"{f_hot / 1e6:.1f} MHz at 125 C (A {a_hot:.3f} V)")

    # each block's data moved from cold to hot alone, the amplitude held at the cold one
    parts = {}
    for name, keys in PARTS:
        mixed = model.TankBlocks({**cold.measured, **{key: hot.measured[key] for key in keys}})
        parts[name] = float(model.frequency_at(mixed, CODE, VTUNE, a_cold)) - f_cold
    fixed_hot = float(model.frequency_at(hot, CODE, VTUNE, a_cold))
    parts["amplitude"] = f_hot - fixed_hot
    parts["interaction"] = (f_hot - f_cold) - sum(parts.values())

    print("part of the change from -40 to 125 C")
    for name, shift in parts.items():
        print(f"  {name:<24} {shift / 1e6:+8.2f} MHz  {100 * shift / f_room:+7.3f} %")
    spread = max(f_cold, f_room, f_hot) - min(f_cold, f_room, f_hot)
    print(f"model_drift_pct = {100 * spread / f_room:.4f}")
    print(f"varactor_share_pct = {100 * parts['varactor C-V'] / (f_hot - f_cold):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
