# --------------------------------------------------------------------------------------
# model.py                   Behavioural model of the regulator
# --------------------------------------------------------------------------------------
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from lean.results import ResultError

LOAD_REST = 10e-6               # offset and trim condition
LOAD_LOW, LOAD_HIGH = 1e-6, 200e-6
BAND = (10.0, 10e3)             # noise band, Hz
TRIM_SPAN = 31                  # codes from -16 to +15


# ---- block results at one corner -------------------------------------------------------
@dataclass
class Blocks:
    vdd: float
    vref: float
    passes: dict = field(default_factory=dict)      # VIN -> gate, load, output conductance
    amplifiers: dict = field(default_factory=dict)  # VIN -> gate, input
    trim: dict = field(default_factory=dict)        # code -> input at rest
    rest_inputs: dict = field(default_factory=dict)  # VIN -> input at rest, code 0
    o1_gain: tuple = ()                             # frequency, |v(O1) / input|
    input_noise: tuple = ()                         # frequency, V/sqrt(Hz) at the input

    def add_pass(self, vin, gate, load, load_high, step):
        gate, load, load_high = (np.asarray(x, float) for x in (gate, load, load_high))
        if len(gate) < 10 or not (len(gate) == len(load) == len(load_high)):
            raise ResultError(f"lean_pass at {vin} V: {len(gate)} gate points")
        if np.any(np.diff(load) >= 0):
            raise ResultError(f"lean_pass at {vin} V: load current is not falling with the gate")
        self.passes[vin] = (gate, load, (load - load_high) / step)

    def add_ea(self, vin, gate, amplifier_input):
        gate, amplifier_input = monotonic(gate, amplifier_input, self.gate_span(vin), f"lean_ea at {vin} V")
        self.amplifiers[vin] = (gate, amplifier_input)

    def save(self, path):
        def plain(value):
            if isinstance(value, np.ndarray):
                return value.tolist()
            if isinstance(value, (tuple, list)):
                return [plain(item) for item in value]
            return value
        record = {
            "vdd": self.vdd, "vref": self.vref,
            "passes": {str(vin): plain(curve) for vin, curve in self.passes.items()},
            "amplifiers": {str(vin): plain(curve) for vin, curve in self.amplifiers.items()},
            "trim": {str(code): value for code, value in self.trim.items()},
            "rest_inputs": {str(vin): value for vin, value in self.rest_inputs.items()},
            "o1_gain": plain(self.o1_gain), "input_noise": plain(self.input_noise),
        }
        Path(path).write_text(json.dumps(record))

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ResultError(f"{path}: no block record")
        try:
            record = json.loads(path.read_text())
            blocks = cls(vdd=float(record["vdd"]), vref=float(record["vref"]))
            blocks.passes = {float(vin): tuple(np.array(x) for x in curve) for vin, curve in record["passes"].items()}
            blocks.amplifiers = {float(vin): tuple(np.array(x) for x in curve)
                                 for vin, curve in record["amplifiers"].items()}
            blocks.trim = {int(code): float(value) for code, value in record["trim"].items()}
            blocks.rest_inputs = {float(vin): float(value) for vin, value in record["rest_inputs"].items()}
            blocks.o1_gain = tuple(np.array(x) for x in record["o1_gain"])
            blocks.input_noise = tuple(np.array(x) for x in record["input_noise"])
        except (ValueError, KeyError, TypeError) as error:
            raise ResultError(f"{path}: garbled block record ({error})") from None
        return blocks

    def pass_curve(self, vin):
        if vin not in self.passes:
            raise ResultError(f"no lean_pass result at VIN {vin} V")
        return self.passes[vin]

    def gate(self, load, vin):
        """G at which lean_pass delivers the load, VOUT at VREF."""
        gate, current, _ = self.pass_curve(vin)
        load = np.asarray(load, float)
        if np.any(load > current[0]) or np.any(load < current[-1]):
            raise ResultError(f"lean_pass at {vin} V: load outside {current[-1]:.3g} to {current[0]:.3g} A")
        return np.interp(load, current[::-1], gate[::-1])

    def gate_span(self, vin, margin=10e-3):
        # When hot, G at no load sits within a few mV of VIN, which stage 2's pull-up cannot
        # reach: the upper end then stops halfway from there to VIN.
        zero = float(self.gate(0.0, vin))
        return float(self.gate(1.05 * LOAD_HIGH, vin)) - margin, min(zero + margin, (zero + vin) / 2)


# ---- the model ---------------------------------------------------------------------------
@dataclass
class Model:
    vin_rest: float              # corner's VIN
    offset: float                # VOUT - VREF at 10 uA, code 0, V
    trim_step: float             # VOUT per code, V
    ea_gain: float               # lean_ea, dG / dVSNS
    line_sensitivity: float      # VOUT - VREF per volt of VIN at 10 uA
    white_noise: float           # input-referred floor, V^2/Hz
    flicker_corner: float        # Hz
    crossover: float             # loop unity crossing, Hz
    blocks: Blocks

    # offset, trim, load and line terms of VOUT - VREF
    def error(self, load, vin, code):
        load = np.asarray(load, float)
        return (self.offset + code * self.trim_step
                + self.load_term(load, vin)
                + self.line_sensitivity * (vin - self.vin_rest))

    def load_term(self, load, vin):
        """G falls by the integral of dI / g_mP from rest; lean_ea's input moves that over A."""
        blocks = self.blocks
        return (blocks.gate(load, vin) - blocks.gate(LOAD_REST, vin)) / self.ea_gain

    def pass_transconductance(self, load, vin):
        gate, current, _ = self.blocks.pass_curve(vin)
        slope = -np.gradient(current, gate)
        return np.interp(load, current[::-1], slope[::-1])

    def output_conductance(self, load, vin):
        _, current, conductance = self.blocks.pass_curve(vin)
        return np.interp(load, current[::-1], conductance[::-1])

    def local_gain(self, load):
        """lean_ea's dG / dVSNS at the gate level of the load, at the corner's VIN."""
        gate, amplifier_input = self.blocks.amplifiers[self.vin_rest]
        slope = np.gradient(gate, amplifier_input)
        return np.interp(self.blocks.gate(load, self.vin_rest), gate, slope)

    def loop_gain(self, load):
        """DC loop gain with a current load, A g_mP / g_out, at the corner's VIN."""
        vin = self.vin_rest
        return self.local_gain(load) * self.pass_transconductance(load, vin) / self.output_conductance(load, vin)

    # noise: lean_ea's input noise, passed at unity up to the crossover
    def noise_density(self, frequency):
        frequency = np.asarray(frequency, float)
        return self.white_noise * (1 + self.flicker_corner / frequency) / (1 + (frequency / self.crossover) ** 2)

    def noise_rms(self, low=BAND[0], high=BAND[1]):
        fu = self.crossover
        white = fu * (math.atan(high / fu) - math.atan(low / fu))
        flicker = self.flicker_corner * (math.log(high / low)
                                         - 0.5 * math.log((1 + (high / fu) ** 2) / (1 + (low / fu) ** 2)))
        return math.sqrt(self.white_noise * (white + flicker))

    def figures(self, vin):
        low, high = self.error(np.array([LOAD_LOW, LOAD_HIGH]), vin, 0)
        vins = sorted(self.blocks.rest_inputs)
        line = self.error(LOAD_REST, vins[-1], 0) - self.error(LOAD_REST, vins[0], 0)
        return {
            "offset_mv": abs(self.offset) * 1e3,
            "offset_signed_mv": self.offset * 1e3,
            "trim_step_mv": self.trim_step * 1e3,
            "ea_gain_db": 20 * math.log10(self.ea_gain),
            "loop_gain_1u_db": 20 * math.log10(float(self.loop_gain(LOAD_LOW))),
            "loop_gain_200u_db": 20 * math.log10(float(self.loop_gain(LOAD_HIGH))),
            "gmp_1u_us": float(self.pass_transconductance(LOAD_LOW, vin)) * 1e6,
            "gmp_200u_us": float(self.pass_transconductance(LOAD_HIGH, vin)) * 1e6,
            "load_term_mv": abs(low - high) * 1e3,
            "line_term_mv": abs(float(line)) * 1e3,
            "crossover_hz": self.crossover,
            "white_nv": math.sqrt(self.white_noise) * 1e9,
            "flicker_corner_hz": self.flicker_corner,
            "noise_uv": self.noise_rms() * 1e6,
        }

    def as_dict(self):
        names = ("vin_rest", "offset", "trim_step", "ea_gain", "line_sensitivity",
                 "white_noise", "flicker_corner", "crossover")
        return {name: getattr(self, name) for name in names}


def monotonic(gate, amplifier_input, span, source):
    """lean_ea's transfer inside the span, checked to rise, as gate and input arrays."""
    gate, amplifier_input = np.asarray(gate, float), np.asarray(amplifier_input, float)
    if len(gate) != len(amplifier_input):
        raise ResultError(f"{source}: {len(gate)} gate against {len(amplifier_input)} input points")
    inside = (gate >= span[0]) & (gate <= span[1])
    if inside.sum() < 5:
        raise ResultError(f"{source}: {inside.sum()} points inside {span[0]:.3f} to {span[1]:.3f} V")
    first, last = np.nonzero(inside)[0][[0, -1]]
    gate, amplifier_input = gate[first:last + 1], amplifier_input[first:last + 1]
    if np.any(np.diff(gate) <= 0) or np.any(np.diff(amplifier_input) <= 0):
        raise ResultError(f"{source}: the output does not rise steadily with the input")
    return gate, amplifier_input


# ---- fitting -----------------------------------------------------------------------------
def amplifier_gain(gate, amplifier_input):
    """dG / dVSNS from a straight line through lean_ea's transfer."""
    slope = np.polyfit(gate, amplifier_input, 1)[0]
    if slope <= 0:
        raise ResultError("lean_ea's input falls as its output rises: no gain to fit")
    return 1 / slope


def unity_crossing(frequency, gain):
    """First frequency at which the gain falls through 1, interpolated in log-log."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, float)
    below = np.nonzero(gain < 1)[0]
    if len(below) == 0 or below[0] == 0:
        raise ResultError("O1's gain does not fall through 1 inside the ac sweep")
    k = below[0]
    fraction = math.log(gain[k - 1]) / (math.log(gain[k - 1]) - math.log(gain[k]))
    return float(math.exp(math.log(frequency[k - 1]) + fraction * math.log(frequency[k] / frequency[k - 1])))


def noise_fit(frequency, density, band):
    """White floor and 1/f corner of a V/sqrt(Hz) spectrum, fitted in log over the band."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if inside.sum() < 5 or np.any(density[inside] <= 0):
        raise ResultError("the noise spectrum has too few positive points in the band")
    f, power = frequency[inside], density[inside] ** 2

    def shape(f, log_white, log_corner):
        return log_white + np.log(1 + np.exp(log_corner) / f)

    # corner held between 1 mHz and 1 MHz, so a white spectrum gives 1 mHz, not 0
    start = (math.log(power.min()), math.log(band[0]))
    bounds = ([-np.inf, math.log(1e-3)], [np.inf, math.log(1e6)])
    (log_white, log_corner), _ = curve_fit(shape, f, np.log(power), p0=start, bounds=bounds)
    return math.exp(log_white), math.exp(log_corner)


def fit(blocks):
    vin = blocks.vdd
    if vin not in blocks.amplifiers:
        raise ResultError(f"no lean_ea result at the corner's VIN {vin} V")
    if set(blocks.trim) != {-16, 0, 15}:
        raise ResultError("lean_ea's trim runs at codes -16, 0 and +15 are missing")
    if not blocks.o1_gain or not blocks.input_noise:
        raise ResultError("lean_ea's ac or noise result is missing")

    # offset and trim at rest
    offset = blocks.trim[0]
    trim_step = (blocks.trim[15] - blocks.trim[-16]) / TRIM_SPAN

    # gain over the gate span of the load range
    gate, amplifier_input = blocks.amplifiers[vin]
    low, high = blocks.gate(LOAD_HIGH, vin), blocks.gate(0.0, vin)
    span = (gate >= low) & (gate <= high)
    ea_gain = amplifier_gain(gate[span], amplifier_input[span])

    # line: lean_ea's input at each VIN's rest gate
    vins = sorted(blocks.rest_inputs)
    if len(vins) < 2:
        raise ResultError("lean_ea at rest at fewer than two VINs: no line term")
    line_sensitivity = np.polyfit(vins, [blocks.rest_inputs[v] for v in vins], 1)[0]

    # lean_ea's input noise reaches VOUT at unity up to the crossover; above it, the
    # open-loop input referral rises with the falling first-stage gain and is not VOUT's
    crossover = unity_crossing(*blocks.o1_gain)
    white, corner = noise_fit(*blocks.input_noise, (BAND[0], min(crossover, BAND[1])))
    return Model(vin, offset, trim_step, ea_gain, float(line_sensitivity), white, corner, crossover, blocks)


def worst_difference(model_values, transistor_values):
    """Largest |model - transistors| over matched points."""
    model_values = np.asarray(model_values, float)
    transistor_values = np.asarray(transistor_values, float)
    if model_values.shape != transistor_values.shape or model_values.size == 0:
        raise ResultError(f"{model_values.size} model points against {transistor_values.size} transistor points")
    if not (np.all(np.isfinite(model_values)) and np.all(np.isfinite(transistor_values))):
        raise ResultError("a model or transistor value is not finite")
    return float(np.max(np.abs(model_values - transistor_values)))
