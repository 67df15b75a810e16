"""Oscillator model from block benches."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline, RectBivariateSpline

CODES = np.arange(16)
TUNING = np.linspace(0.0, 1.8, 121)
SOLVE_AMPLITUDES = np.linspace(0.10, 0.80, 281)
STARTUP_CASE = (15, 1.5)


# start-up and frequency, in the half-circuit frame of Analysis of the Effects of Elements Parasite on
# Cross-Coupled Oscillator in Millimeter Wave Band, one device and L_half a side

def gate_resistance(sheet, finger_width, length, fingers, both_ends=True):
    """R_G = Rsh*Wf/(3*L*Nf), a quarter of it with both gate ends contacted (Section 2-2-1)."""
    one_end = sheet * finger_width / (3 * length * fingers)
    return one_end / 4 if both_ends else one_end


def gate_term(r_g, cgs, cgd, w):
    """R_G*(Cgs + 2*Cgd)^2 * w^2 (Section 3-2)"""
    return r_g * (cgs + 2 * cgd) ** 2 * w ** 2


def tank_frequency(l_half, cgs, cgd, cdb, cl):
    """w = 1/sqrt(L_half*(Cgs + 4*Cgd + Cdb + CL)), in rad/s (Section 3-3)."""
    return 1 / math.sqrt(l_half * (cgs + 4 * cgd + cdb + cl))


def inductor_quality(quality, quality_frequency, w):
    """Q of the series-R inductor, proportional to frequency."""
    return quality * w / (2 * math.pi * quality_frequency)


def inductor_loss(l_half, quality, w):
    """1/(Q*L_half*w)"""
    return 1 / (quality * l_half * w)


def net_conductance(gm, gds, r_g, cgs, cgd, w):
    """gm - 1/ro - R_G*(Cgs + 2*Cgd)^2 * w^2"""
    return gm - gds - gate_term(r_g, cgs, cgd, w)


def startup_ratio(gm, gds, r_g, cgs, cgd, w, tank_loss):
    """(gm - 1/ro - R_G term)/G_tank, the start-up condition gm = 1/ro + 1/(Q*L*w) + R_G*(Cgs+2Cgd)^2*w^2
    written as a margin over the whole tank loss."""
    return net_conductance(gm, gds, r_g, cgs, cgd, w) / tank_loss


def minimum_inductance(gm, gds, r_g, cgs, cgd, cx, quality, ratio=1.0, other_loss=0.0):
    """L_min of a pair for a tank quality, from C_x*(gm - 1/ro)*L - C_x^1.5*sqrt(L)/Q - R_G*(Cgs + 2*Cgd)^2 = 0.

    The tank loss is ratio*(1 + other_loss) times the inductor's, so Q is taken as Q/(ratio*(1 + other_loss)).
    The root is the closed form of Section 3-4, with (gm - 1/ro) inside the square root, where the
    derivation puts it.
    """
    q = quality / (ratio * (1 + other_loss))
    g = gm - gds
    if g <= 0:
        raise ValueError("the pair has no net gain, so no inductance can start it")
    a = cgs + 2 * cgd
    root = cx ** 1.5 / q + math.sqrt(cx ** 3 / q ** 2 + 4 * r_g * cx * a ** 2 * g)
    return root ** 2 / (4 * cx ** 2 * g ** 2)


# large-signal tank

def inductor_admittance(l_half, r_half, w):
    """Y_L = 1/(R + j*w*L_half) of one half of the tank inductor."""
    return 1 / (r_half + 1j * w * l_half)


def through_wire(admittance, resistance):
    """A block's admittance seen through its series wiring resistance, Y/(1 + R*Y)."""
    return admittance / (1 + resistance * admittance)


def at_frequency(admittance, drive_w, w):
    """G + j*w*C of a block measured as G + j*B at drive_w, with C = B/drive_w held."""
    return admittance.real + 1j * w * admittance.imag / drive_w


def loaded_q(capacitance, conductance, w):
    """Q_L = w*C/G of the tank at resonance, with every loss in G."""
    return w * capacitance / conductance


# block data, interpolated

def code_weights(measured_codes, code):
    """Lagrange weights of the measured codes at a code, for a block whose bias follows the code."""
    code = np.asarray(code, float)
    weights = []
    for index, here in enumerate(measured_codes):
        weight = np.ones_like(code)
        for other in measured_codes[:index] + measured_codes[index + 1:]:
            weight = weight * (code - other) / (here - other)
        weights.append(weight)
    return weights


def by_bits(at_code, code):
    """A bank code's value from codes 0, 1, 2, 4 and 8, whose steps over code 0 add bit by bit."""
    base = at_code(0)
    return base + sum(((code >> bit) & 1) * (at_code(1 << bit) - base) for bit in range(4))


class TankBlocks:
    """Side admittances of the blocks over amplitude, code and tuning voltage."""

    def __init__(self, measured):
        self.measured = measured
        self.inductor = measured["inductor"]
        self.pairs = dict(sorted(measured["pair"].items()))
        self.bank = measured["bank"]
        self.varactor = measured["varactor"]
        self.wiring = measured["wiring"]
        self.drive_w = 2 * np.pi * measured["drive_frequency"]

        # The tail current follows the band code, so the pair is measured at a few codes and
        # interpolated between them.
        if not self.pairs:
            raise ValueError("the pair bench was run at no code")
        self._pair, self._buffer = [], []
        for pair in self.pairs.values():
            amplitudes = np.array(pair.amplitudes)
            if not (amplitudes[0] <= SOLVE_AMPLITUDES[0] and SOLVE_AMPLITUDES[-1] <= amplitudes[-1]):
                raise ValueError("the pair bench does not cover the amplitudes that the model solves over")
            self._pair.append(CubicSpline(amplitudes, np.array(pair.pair_admittance)))
            self._buffer.append(CubicSpline(amplitudes, np.array(pair.buffer_admittance)))

        # Each bit is made of LSB units with their own bias, so the bits add.
        bank_amplitudes = np.array(self.bank.amplitudes)
        fit = {code: np.polyfit(bank_amplitudes, np.array(values), len(bank_amplitudes) - 1)
               for code, values in self.bank.admittance.items()}
        self._bank_fit = fit
        missing = {0, 1, 2, 4, 8} - fit.keys()
        if missing:
            raise ValueError(f"the bank bench lacks codes {sorted(missing)}")

        tuning = np.array(self.varactor.tuning)
        varactor_amplitudes = np.array(self.varactor.amplitudes)
        order = min(3, len(varactor_amplitudes) - 1)
        grid = self.varactor.admittance
        self._varactor = [RectBivariateSpline(tuning, varactor_amplitudes, part, kx=3, ky=order)
                          for part in (grid.real, grid.imag)]
        sensitivity = self.varactor.gate_sensitivity
        self._gate = [RectBivariateSpline(tuning, varactor_amplitudes, part, kx=3, ky=order)
                      for part in (sensitivity.real, sensitivity.imag)]
        self._presets = {name: RectBivariateSpline(tuning, varactor_amplitudes, getattr(self.varactor, name), kx=3, ky=order)
                         for name in ("gate_bias", "tune_node", "gate_start", "tune_start")}
        self._varactor_small = CubicSpline(tuning, np.array(self.varactor.small_signal))
        self.wire_capacitance = sum(value for node, value in self.wiring.wire_capacitance.values() if node == "tankp")
        resistance = {name: value for name, (_, _, value) in self.wiring.wire_resistance.items()}
        self.wire = {block: resistance[f"rwire_{block}_p"] for block in ("pair", "bank", "varactor")}

    def _across_codes(self, splines, code, amplitude):
        weights = code_weights(list(self.pairs), code)
        return sum(weight * spline(amplitude) for weight, spline in zip(weights, splines))

    def pair_at(self, code, amplitude):
        return self._across_codes(self._pair, code, amplitude)

    def buffer_at(self, code, amplitude):
        return self._across_codes(self._buffer, code, amplitude)

    def pair_for(self, code):
        """The pair's own bench at a code it was measured at."""
        if code not in self.pairs:
            raise KeyError(f"the pair was measured at codes {sorted(self.pairs)}, not at {code}")
        return self.pairs[code]

    def tail_current_at(self, code):
        """Current of one pair device at a code, from the codes measured."""
        weights = code_weights(list(self.pairs), code)
        return float(sum(weight * pair.tail_current for weight, pair in zip(weights, self.pairs.values())))

    def bank_at(self, code, amplitude):
        return by_bits(lambda measured: np.polyval(self._bank_fit[measured], amplitude), np.asarray(code))

    def bank_small(self, code):
        return by_bits(self.bank.small_signal.__getitem__, code)

    def _spline(self, splines, vtune, amplitude):
        vtune, amplitude = np.broadcast_arrays(np.asarray(vtune, float), np.asarray(amplitude, float))
        real = splines[0].ev(vtune.ravel(), amplitude.ravel()).reshape(vtune.shape)
        imag = splines[1].ev(vtune.ravel(), amplitude.ravel()).reshape(vtune.shape)
        return real + 1j * imag

    def varactor_at(self, vtune, amplitude):
        # hold the amplitude inside the measured range, where the spline is a fit
        amplitude = np.clip(amplitude, self.varactor.amplitudes[0], self.varactor.amplitudes[-1])
        return self._spline(self._varactor, vtune, amplitude)

    def gate_sensitivity_at(self, vtune, amplitude):
        amplitude = np.clip(amplitude, self.varactor.amplitudes[0], self.varactor.amplitudes[-1])
        return self._spline(self._gate, vtune, amplitude)

    def preset(self, vtune, amplitude):
        amplitude = float(np.clip(amplitude, self.varactor.amplitudes[0], self.varactor.amplitudes[-1]))
        return {name: float(spline.ev(vtune, amplitude)) for name, spline in self._presets.items()}

    def varactor_small(self, vtune):
        return self._varactor_small(vtune)


# oscillation

@dataclass
class Solution:
    frequency: np.ndarray
    amplitude: np.ndarray
    capacitance: np.ndarray
    conductance: np.ndarray


@dataclass
class Measured:
    """Block admittances at the drive frequency on one grid of code, tuning voltage and amplitude."""

    pair: np.ndarray
    bank: np.ndarray
    varactor: np.ndarray
    buffer: np.ndarray


def measured_on(tank, code, vtune, amplitude):
    return Measured(tank.pair_at(code, amplitude), tank.bank_at(code, amplitude), tank.varactor_at(vtune, amplitude),
                    tank.buffer_at(code, amplitude))


def block_sum(tank, measured, w, with_pair=True):
    """Every block's side admittance at w, through its wiring, with vco_top's wiring capacitance."""
    drive = tank.drive_w
    total = (through_wire(at_frequency(measured.bank, drive, w), tank.wire["bank"])
             + through_wire(at_frequency(measured.varactor, drive, w), tank.wire["varactor"])
             + at_frequency(measured.buffer, drive, w) + 1j * w * tank.wire_capacitance)
    if with_pair:
        total = total + through_wire(at_frequency(measured.pair, drive, w), tank.wire["pair"])
    return total


def resonance(tank, measured):
    """w at which the side's susceptance vanishes: w^2 = 1/(L*C) - (R/L)^2 for the series-R inductor,
    repeated because the wiring makes C depend slightly on w."""
    l_half, r_half = tank.inductor.l_half, tank.inductor.r_half
    w = tank.drive_w
    for _ in range(3):
        capacitance = block_sum(tank, measured, w).imag / w
        w = np.sqrt(1 / (l_half * capacitance) - (r_half / l_half) ** 2)
    return w, capacitance


def oscillation(tank, codes, vtunes, amplitudes=SOLVE_AMPLITUDES):
    """Frequency and amplitude where G_pair(A) + G_tank(A) = 0, on a grid of codes and tuning voltages."""
    code = np.asarray(codes)[:, None, None]
    vtune = np.asarray(vtunes, float)[None, :, None]
    amplitude = np.asarray(amplitudes)[None, None, :]
    measured = measured_on(tank, code, vtune, amplitude)
    w, capacitance = resonance(tank, measured)
    inductor = inductor_admittance(tank.inductor.l_half, tank.inductor.r_half, w).real
    loss = inductor + block_sum(tank, measured, w, with_pair=False).real
    conductance = loss + through_wire(at_frequency(measured.pair, tank.drive_w, w), tank.wire["pair"]).real

    # amplitude at the first sign change of the net conductance, negative below it
    # A point whose net conductance is positive even at the smallest amplitude does not oscillate,
    # and its figures are nan.
    negative = conductance < 0
    if negative[..., -1].any():
        raise ValueError(f"the amplitude exceeds {amplitudes[-1]} V at some code and tuning voltage")
    starts = negative[..., 0]
    index = np.maximum(np.argmax(~negative, axis=-1), 1)[..., None]
    g0, g1 = np.take_along_axis(conductance, index - 1, -1), np.take_along_axis(conductance, index, -1)
    fraction = g0 / (g0 - g1)

    def between(values):
        values = np.broadcast_to(values, conductance.shape)
        low, high = np.take_along_axis(values, index - 1, -1), np.take_along_axis(values, index, -1)
        return np.where(starts, (low + fraction * (high - low))[..., 0], np.nan)

    return Solution(between(w) / (2 * np.pi), between(amplitude), between(capacitance), between(loss))


def frequency_at(tank, code, vtune, amplitude):
    """Resonance of one code and tuning voltage with every block held at the given amplitude, in Hz."""
    measured = measured_on(tank, np.asarray(code), np.asarray(vtune, float), np.asarray(amplitude, float))
    return resonance(tank, measured)[0] / (2 * np.pi)


def kvco(frequency, vtunes):
    """Kvco = df/dvtune, in Hz/V."""
    return np.gradient(frequency, vtunes, axis=-1)


# start-up from small-signal values

@dataclass
class StartUp:
    ratio: float
    frequency: float
    r_gate: float
    tank_loss: float
    capacitance: float
    l_min: float


def startup(tank, code=STARTUP_CASE[0], vtune=STARTUP_CASE[1], quality=10.0, margin=2.5):
    """Margin of the start-up condition and the least inductance that keeps the margin, at one code and tuning voltage."""
    pair, wiring = tank.pair_for(code), tank.wiring
    r_g = gate_resistance(pair.poly_sheet, wiring.pair_finger_width, wiring.pair_length, wiring.pair_fingers)

    # CL: every other block at small signal, with vco_top's wiring
    drive = tank.drive_w
    others = tank.bank_small(code) + tank.varactor_small(vtune) + pair.buffer_small_signal
    cl = others.imag / drive + tank.wire_capacitance
    w = tank_frequency(tank.inductor.l_half, pair.cgs, pair.cgd, pair.cdb, cl)

    # the whole tank loss at that resonance
    inductor = inductor_admittance(tank.inductor.l_half, tank.inductor.r_half, w).real
    blocks = (through_wire(at_frequency(tank.bank_small(code), drive, w), tank.wire["bank"])
              + through_wire(at_frequency(tank.varactor_small(vtune), drive, w), tank.wire["varactor"])
              + at_frequency(pair.buffer_small_signal, drive, w)).real
    loss = inductor + blocks
    ratio = startup_ratio(pair.gm, pair.gds, r_g, pair.cgs, pair.cgd, w, loss)

    # least inductance for the margin at this Q, the other losses held at their share
    cx = pair.cgs + 4 * pair.cgd + pair.cdb + cl
    l_min = minimum_inductance(pair.gm, pair.gds, r_g, pair.cgs, pair.cgd, cx, quality, margin, blocks / inductor)
    return StartUp(float(ratio), float(w / (2 * np.pi)), r_g, float(loss), float(cx), float(l_min))
