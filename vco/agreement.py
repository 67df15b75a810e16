"""Model bench: block benches, the model, and the transistors beside it."""

import dataclasses
import json
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from vco import blocks, leeson, measure, model
from vco.frequency_runs import deck_body, session_from_environment
from vco.raw import read_raw

COMPARED = ((0, 0.9), (7, 0.9), (15, 0.9))
PRINTED_ONLY = (7, 1.2)
KVCO_RANGE = (0.3, 1.5)
RUN_NS = 25
CYCLES = 20
VARACTOR = "xdut.xvaractor"
CARRIER_HZ = 2.44e9
CARRIER_VTUNE = 1.2
NOISE_CORNER = "tt"
REFERENCE_STEP = 1.02
PAIR_CODES = (0, 7, 15)


def worst_error(errors_pct):
    """The largest model error in size, kept with its sign."""
    if not errors_pct:
        raise ValueError("no compared points")
    return max(errors_pct, key=abs)


def characterise(session):
    """Every block bench of the model at the session's corner and sample."""
    started = time.perf_counter()
    measured = {"wiring": blocks.top_wiring(), "drive_frequency": blocks.DRIVE_FREQUENCY}
    print("block benches", flush=True)
    measured["inductor"] = blocks.inductor_bench(session)
    print(f"  inductor half {measured['inductor'].l_half * 1e9:.4f} nH, {measured['inductor'].r_half:.3f} ohm", flush=True)
    measured["pair"] = {}
    for code in PAIR_CODES:
        pair = measured["pair"][code] = blocks.pair_bench(session, measured["wiring"], code=code)
        print(f"  pair on its tail at code {code}: {pair.tail_current * 1e3:.3f} mA a device, gm {pair.gm * 1e3:.2f} mS, "
              f"ro {1 / pair.gds:.0f} ohm, Cgs {pair.cgs * 1e15:.1f} fF, Cgd {pair.cgd * 1e15:.1f} fF, Cdb {pair.cdb * 1e15:.1f} fF",
              flush=True)
    measured["bank"] = blocks.bank_bench(session)
    print(f"  bank codes {', '.join(map(str, measured['bank'].codes))}", flush=True)
    measured["varactor"] = blocks.varactor_bench(session)
    print(f"  varactor charge balance within {measured['varactor'].residual_mv.max():.3f} mV", flush=True)
    print(f"  {time.perf_counter() - started:.1f} s", flush=True)
    return model.TankBlocks(measured)


@dataclass
class Transistor:
    frequency: float
    drift_mv_per_us: dict
    seconds: float


def preset_lines(preset):
    """Varactor gate, gate-bias and tune nodes at the charge that the model's balance gives once the tank swings."""
    return [f".ic v({VARACTOR}.gbias)={preset['gate_bias']:.6f} v({VARACTOR}.tune)={preset['tune_start']:.6f}",
            f".ic v({VARACTOR}.gatep)={preset['gate_start']:.6f} v({VARACTOR}.gaten)={preset['gate_start']:.6f}"]


def transistor_run(session, name, code, vtune, preset):
    """Frequency of the whole macro over its last 20 cycles, and the drift of the varactor's bias nodes there."""
    nodes = ("gbias", "gatep", "gaten", "tune")
    control = [".control", "set num_threads=1", "set filetype=binary",
               f"alterparam code={code}", f"alterparam vtune={vtune}", f"alterparam vdd={session.vdd}", "reset",
               f"option temp={session.temp}", f"tran 5p {RUN_NS}n 0 10p", f"write {name}.raw", ".endc"]
    lines = [deck_body(), *preset_lines(preset), f".save {' '.join(f'v({VARACTOR}.{node})' for node in nodes)}", *control]
    started = time.perf_counter()
    blocks.simulate(session, name, lines, preamble=False)
    seconds = time.perf_counter() - started

    waves = read_raw(Path(session.folder) / f"{name}.raw")
    time_axis = waves.time
    diff = waves.voltage("outp") - waves.voltage("outn")
    frequency = measure.frequency_ghz(time_axis, diff, CYCLES) * 1e9

    # drift of each bias node, the gates in common mode, from the means of two halves of the measured cycles
    crossings = measure.rising_crossings(time_axis, diff)
    first, middle, last = crossings[-1 - CYCLES], crossings[-1 - CYCLES // 2], crossings[-1]
    levels = {"gbias": waves.voltage(f"{VARACTOR}.gbias"), "tune": waves.voltage(f"{VARACTOR}.tune"),
              "gates": (waves.voltage(f"{VARACTOR}.gatep") + waves.voltage(f"{VARACTOR}.gaten")) / 2}

    def window_mean(values, start, stop):
        inside = (time_axis >= start) & (time_axis <= stop)
        return np.trapezoid(values[inside], time_axis[inside]) / (time_axis[inside][-1] - time_axis[inside][0])

    drift = {name: float((window_mean(values, middle, last) - window_mean(values, first, middle)) / ((last - first) / 2)) * 1e-3
             for name, values in levels.items()}
    return Transistor(frequency, drift, seconds)


def noise_point(session, tank, curves):
    """The model's carrier, loss, Q and sensitivities at the code and tuning voltage that give 2.44 GHz,
    of the codes that reach it the one nearest 1.2 V, the centre of the plan."""
    inside = (model.TUNING >= KVCO_RANGE[0]) & (model.TUNING <= KVCO_RANGE[1])
    crossings = {}
    for code in model.CODES:
        frequency = curves.frequency[code][inside]
        if np.all(np.isfinite(frequency)) and frequency.min() < CARRIER_HZ < frequency.max():
            crossings[int(code)] = float(np.interp(CARRIER_HZ, frequency[::-1], model.TUNING[inside][::-1]))
    if not crossings:
        raise ValueError(f"no code reaches {CARRIER_HZ / 1e9} GHz between 0.3 and 1.5 V")
    code = min(crossings, key=lambda candidate: abs(crossings[candidate] - CARRIER_VTUNE))
    vtune = crossings[code]
    solution = model.oscillation(tank, [code], [vtune - 0.005, vtune, vtune + 0.005])
    f0, amplitude = float(solution.frequency[0, 1]), float(solution.amplitude[0, 1])
    loss, capacitance = float(solution.conductance[0, 1]), float(solution.capacitance[0, 1])
    kvco_tune = float((solution.frequency[0, 2] - solution.frequency[0, 0]) / 0.01)

    # gate bias sensitivity: df/dVg = -(f/2)*(dC/dVg)/C, one side's varactor path against the side's C
    dc_dvg = float(tank.gate_sensitivity_at(vtune, amplitude).imag) / tank.drive_w
    kvco_gate = -f0 / 2 * dc_dvg / capacitance

    # df/dI_tail from the pair bench at the carrier's code, and again at a 2% larger reference
    here = blocks.pair_bench(session, tank.wiring, code=code)
    stepped = blocks.pair_bench(session, tank.wiring, reference=100e-6 * REFERENCE_STEP, code=code)
    base, moved = (model.oscillation(model.TankBlocks({**tank.measured, "pair": {code: pair}}), [code], [vtune])
                   for pair in (here, stepped))
    dfdi = float((moved.frequency[0, 0] - base.frequency[0, 0]) / (2 * (stepped.tail_current - here.tail_current)))

    print(f"  carrier {f0 / 1e9:.4f} GHz at code {code}, {vtune:.3f} V: A {amplitude:.3f} V a side, "
          f"Q_L {model.loaded_q(capacitance, loss, 2 * np.pi * f0):.2f}, Kvco {kvco_tune / 1e6:.1f} MHz/V, "
          f"gate {kvco_gate / 1e6:.1f} MHz/V, df/dI_tail {dfdi / 1e9:.2f} MHz/mA", flush=True)
    return leeson.NoisePoint(code=code, vtune=round(vtune, 4), f0_hz=f0, amplitude_side_peak_v=amplitude,
                             r_parallel_diff_ohm=2 / loss, q_loaded=model.loaded_q(capacitance, loss, 2 * np.pi * f0),
                             tail_current_a=2 * here.tail_current, kvco_tune_hz_per_v=kvco_tune,
                             kvco_gate_hz_per_v=kvco_gate, dfdi_tail_hz_per_a=dfdi)


def main():
    session = session_from_environment()
    tank = characterise(session)

    # the model over every code and 121 tuning points
    started = time.perf_counter()
    curves = model.oscillation(tank, model.CODES, model.TUNING)
    model_seconds = time.perf_counter() - started
    print(f"model: 16 codes at 121 tuning points in {model_seconds:.3f} s", flush=True)

    slope = model.kvco(curves.frequency, model.TUNING)
    inside = (model.TUNING >= KVCO_RANGE[0] - 1e-9) & (model.TUNING <= KVCO_RANGE[1] + 1e-9)
    silent = np.isnan(curves.frequency[:, inside])
    if silent.any():
        print(f"model: {silent.sum()} of {silent.size} points from 0.3 to 1.5 V do not oscillate", flush=True)
    start = model.startup(tank)
    code7 = model.oscillation(tank, [7], [0.9])
    print(f"gm_ratio = {start.ratio:.4f}")
    print(f"l_min_nh = {2 * start.l_min * 1e9:.4f}")
    print(f"amplitude_v = {float(code7.amplitude[0, 0]):.4f}")
    if not silent.all():
        steepest = np.unravel_index(np.nanargmax(np.abs(slope[:, inside])), slope[:, inside].shape)
        print(f"kvco_mhz_per_v = {slope[:, inside][steepest] / 1e6:.2f}")
        print(f"kvco_code = {steepest[0]}")
        print(f"kvco_at_v = {model.TUNING[inside][steepest[1]]:.3f}")

    # transistors at the compared points, preset to the model's varactor balance
    print("transistors, preset to the varactor's charge balance", flush=True)
    rows = []
    for code, vtune in (*COMPARED, PRINTED_ONLY):
        solution = model.oscillation(tank, [code], [vtune])
        frequency, amplitude = float(solution.frequency[0, 0]), float(solution.amplitude[0, 0])
        if np.isnan(frequency):
            print(f"  code {code:2d}  vtune {vtune:.1f} V  the model does not oscillate, so no transistor run is preset", flush=True)
            rows.append((code, vtune, frequency, None, np.nan))
            continue
        run = transistor_run(session, f"code{code}_{vtune:.1f}", code, vtune, tank.preset(vtune, amplitude))
        error = 100 * (frequency - run.frequency) / run.frequency
        rows.append((code, vtune, frequency, run, error))
        drift = "  ".join(f"{node} {value:+7.2f}" for node, value in run.drift_mv_per_us.items())
        print(f"  code {code:2d}  vtune {vtune:.1f} V  model {frequency / 1e6:9.3f} MHz  transistors {run.frequency / 1e6:9.3f} MHz"
              f"  error {error:+6.3f} %  A {amplitude:.3f} V  drift mV/us: {drift}", flush=True)

    # a point that the model leaves silent has no error, so the figure is left unprinted and its row fails
    compared = [row[4] for row in rows if (row[0], row[1]) in COMPARED]
    if not np.isnan(compared).any():
        print(f"freq_error_pct = {abs(worst_error(compared)):.4f}")
    if not np.isnan(rows[-1][4]):
        print(f"freq_error_code7_1v2_pct = {rows[-1][4]:.4f}")
    runs = [row[3].seconds for row in rows if row[3] is not None]
    if runs:
        ratio = model_seconds / (np.mean(runs) * model.CODES.size * model.TUNING.size)
        print(f"model_time_ratio = {ratio:.3g}")

    # the Leeson estimate at the typical corner only, where its row is
    if os.environ.get("SIGNOFF_CORNER", NOISE_CORNER) == NOISE_CORNER:
        print("Leeson estimate", flush=True)
        point = noise_point(session, tank, curves)
        (Path(session.folder) / "noise_point.json").write_text(json.dumps(dataclasses.asdict(point), indent=1) + "\n")
        leeson.estimate(session, point)
    return 0


if __name__ == "__main__":
    sys.exit(main())
