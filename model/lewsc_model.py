"""Phase-by-phase charge model of the lewsc Fleischer-Laker biquad.

Integrator 1 (OTA1, capacitor CA) takes its charge on phi2 from K1 (input), K4 (the opposite output
of OTA2) and Cu, all sampled on phi1. Integrator 2 (OTA2, CB) takes its charge on phi1 from K5 (the
opposite output of OTA1) and K6 (its own output), which are emptied on phi2. With fsel = 1 a bank
of units joins each of K1, K4, K5 and K6. Voltages are counted from their references: signal plates
from vocm, virtual grounds from vcmi. Index 0 is the p half circuit and 1 the n half circuit.
"""
import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23

# unit capacitors of each half circuit, as lewsc_caps draws them
UNITS = {"ca": 36, "k1": 4, "k4": 4, "cu": 1, "cb": 27, "k5": 6, "k6": 6}

# charger banks of each half circuit, in parallel with their capacitor at fsel = 1
BANK_UNITS = {"k1": 11, "k4": 11, "k5": 33, "k6": 33}

# lewsc_tgate instances in parallel on each plate, so a plate's on-resistance is the gate's divided
# by its count. Right plates rf1 (K1 and K4 banks) and rf2 (K5 and K6 banks) are shared.
LEFT_GATES = {"k1": 1, "k4": 1, "k5": 1, "k6": 1, "k1bank": 2, "k4bank": 2, "k5bank": 4, "k6bank": 4}
RIGHT_GATES = {"r1": 1, "r2": 1, "rf1": 3, "rf2": 8}

# kit CMIM matching: 1% times 1/sqrt(area in um2), so 0.1% for a 10 x 10 um unit
UNIT_SIGMA = 0.01 / 10


@dataclass
class Parameters:
    unit_f: float = 150e-15                    # one 10 x 10 um cap_cmim unit
    clock_hz: float = 1e6
    settle_s: float = 0.47e-6                  # time each phase has to settle
    inverse: tuple = (0.0,)                    # OTA input for output vod: a1 vod + a2 vod^2 + ...
    tau_s: tuple = (0.0, 0.0)                  # settling time constants, integrator 1 and 2
    ron_volts: tuple = (0.0, 1.2)              # transmission-gate on-resistance against its voltage
    ron_ohms: tuple = (0.0, 0.0)
    vcmi: float = 0.35
    vocm: float = 0.6
    virtual_f: tuple = (0.0, 0.0)              # OTA input and wiring on g1 and g2, per side
    plate_f: tuple = (0.0, 0.0)                # right-plate wiring r1 and r2, per side
    noise_v2hz: float = 0.0                    # OTA input noise density, white part, differential
    flicker_hz: float = 0.0                    # OTA flicker corner
    temperature_k: float = 300.15
    unit_scale: dict = field(default_factory=dict)   # capacitor name to a factor on its value
    fsel: int = 0
    bank_plate_f: tuple = (0.0, 0.0)           # right-plate wiring rf1 and rf2, per side
    output_f: tuple = (0.0, 0.0)               # OTA1 and OTA2 outputs: the OTA, wiring and ADC, per side
    hold_tau_s: float = 0.0                    # OTA1 holding on phi1 while K5 takes its output
    source_a: tuple = (math.inf, math.inf)     # largest output current of OTA1 and OTA2, per side
    sink_a: tuple = (math.inf, math.inf)


def unit_counts(parameters):
    counts = dict(UNITS)
    if parameters.fsel:
        counts.update({f"{name}bank": units for name, units in BANK_UNITS.items()})
    return counts


def capacitors(parameters, draws=None):
    """Each capacitor of both half circuits in farads, the sum of its units.

    draws maps a capacitor's name to a (2, units) array of standard normal numbers, one per unit.
    With fsel = 1 the banks are listed as well (k1bank ...).
    """
    values = {}
    for name, units in unit_counts(parameters).items():
        scale = parameters.unit_scale.get(name, 1.0)
        if draws is None:
            values[name] = np.full(2, units * parameters.unit_f * scale)
        else:
            values[name] = parameters.unit_f * scale * (1 + UNIT_SIGMA * np.asarray(draws[name])).sum(axis=1)
    return values


def mismatch_draws(generator, fsel=0):
    # the banks draw after the others, so the 25 kHz draws stay as they were
    draws = {name: generator.standard_normal((2, units)) for name, units in UNITS.items()}
    if fsel:
        draws.update({f"{name}bank": generator.standard_normal((2, units)) for name, units in BANK_UNITS.items()})
    return draws


def drawn_poles(fsel, clock_hz=1e6):
    """Pole, f0 and Q of s = fclock ln(p) for the ideal phasing of the units drawn at either setting."""
    counts = unit_counts(Parameters(fsel=fsel))
    ratio = {name: (counts[name] + counts.get(f"{name}bank", 0)) / counts[reference]
             for name, reference in (("k1", "ca"), ("k4", "ca"), ("k5", "cb"), ("k6", "cb"))}

    # (1 + K6 - 1/z)(1 - 1/z) + K4 K5 / z = 0
    roots = np.roots([1 + ratio["k6"], -(2 + ratio["k6"] - ratio["k4"] * ratio["k5"]), 1])
    pole = roots[np.argmax(roots.imag)]
    if not pole.imag > 0:
        raise ValueError(f"the drawn units give no complex pole pair ({roots})")
    s = np.log(pole) * clock_hz
    return pole, abs(s) / (2 * np.pi), abs(s) / (-2 * s.real)


def remaining_error(error, tau, capacitance, current, time):
    """Output error left after time, for an OTA whose phase starts with the given error.

    The OTA slews at current into capacitance until the error is within the linear range
    current tau / capacitance, and then settles exponentially with tau. Returns the error and the
    time spent slewing.
    """
    if tau <= 0:
        return 0.0, 0.0
    linear = current * tau / capacitance
    size = abs(error)
    if size <= linear:
        return error * math.exp(-time / tau), 0.0
    slewing = (size - linear) * capacitance / current
    if slewing >= time:
        return math.copysign(size - current * time / capacitance, error), time
    return math.copysign(linear * math.exp(-(time - slewing) / tau), error), slewing


class Biquad:
    def __init__(self, parameters, caps=None, ideal=False):
        self.p = parameters
        self.drawn = caps if caps is not None else capacitors(parameters)
        missing = [name for name in unit_counts(parameters) if name not in self.drawn]
        if missing:
            raise ValueError(f"no value for {', '.join(missing)}")
        self.ideal = ideal
        self.period = 1 / parameters.clock_hz
        if ideal:
            self.left_over = (0.0, 0.0)
        else:
            self.left_over = tuple(np.exp(-parameters.settle_s / tau) if tau > 0 else 0.0
                                   for tau in parameters.tau_s)

        # each bank in parallel with its capacitor, its right plate's wiring with the others
        self.c = dict(self.drawn)
        self.plate = parameters.plate_f
        if parameters.fsel:
            for name in BANK_UNITS:
                self.c[name] = self.drawn[name] + self.drawn[f"{name}bank"]
            self.plate = tuple(a + b for a, b in zip(parameters.plate_f, parameters.bank_plate_f))

        # Slewing and the recharge of the reset plates enter only where the OTAs have a current
        # limit. Without one, every phase settles as a linear step, as the 25 kHz figures always have.
        currents = [*parameters.source_a, *parameters.sink_a]
        if len(currents) != 4 or any(not current > 0 for current in currents):
            raise ValueError(f"OTA current limits {parameters.source_a} and {parameters.sink_a} are not positive")
        self.limit_a = [min(source, sink) for source, sink in zip(parameters.source_a, parameters.sink_a)]
        self.limited = not ideal and any(math.isfinite(limit) for limit in self.limit_a)
        self.loads = loop_loads(self)
        self.slewed_s = 0.0

    # OTA input needed for a differential output
    def input_for(self, vod):
        if self.ideal:
            return 0.0
        total, power = 0.0, vod
        for coefficient in self.p.inverse:
            total += coefficient * power
            power *= vod
        return total

    def ron(self, volts):
        if self.ideal:
            return 0.0
        return float(np.interp(volts, self.p.ron_volts, self.p.ron_ohms))

    def settle(self, total_caps, total, output_caps, fixed, noise):
        """Outputs of one OTA whose virtual grounds hold the charges total, once settled.

        On each side: total = total_caps vg - output_caps v - fixed, where fixed sums C times the
        known plate voltage of every other capacitor on the node. The OTA sets vg_p - vg_n from its
        output, the CMFB holds the output common mode.
        """
        v = [(-fixed[s] - total[s]) / output_caps[s] for s in (0, 1)]
        for _ in range(6):
            error = noise - self.input_for(v[0] - v[1])
            vg = (error / 2, -error / 2)
            v_new = [(total_caps[s] * vg[s] - fixed[s] - total[s]) / output_caps[s] for s in (0, 1)]
            difference = v_new[0] - v_new[1]
            converged = abs(difference / 2 - v[0]) < 1e-15
            v = [difference / 2, -difference / 2]
            if converged:
                break
        return v

    def shortfall(self, error, tau, capacitance, ota):
        left, slewing = remaining_error(error, tau, capacitance, self.limit_a[ota], self.p.settle_s)
        self.slewed_s = max(self.slewed_s, slewing)
        return left

    def virtual_ground(self, total, total_caps, output_caps, fixed, v):
        return [(total[s] + fixed[s] + output_caps[s] * v[s]) / total_caps[s] for s in (0, 1)]

    # phi1: integrator 2 takes K5 and K6; K1, K4 and Cu sample on r1
    def phase1(self, state, vin, noise):
        c, p = self.c, self.p
        g1, g2, r2 = state["g1"], state["g2"], state["r2"]

        # OTA1 holds
        cp1 = p.virtual_f[0]
        v1 = self.settle([c["ca"][s] + cp1 for s in (0, 1)], g1, c["ca"], [0.0, 0.0], noise["vn1_phase1"])

        # K5 of the other half, reset to vocm, draws its charge from OTA1's output
        taken = list(v1)
        if self.limited:
            tau, load = p.hold_tau_s, self.loads["hold1"][1]
            taken = [v1[s] + self.shortfall(-c["k5"][1 - s] * v1[s] / load[s], tau, load[s], 0) for s in (0, 1)]

        # OTA2 integrates; K5 sees the opposite output of OTA1
        cp2, cr2 = p.virtual_f[1], self.plate[1]
        total = [g2[s] + r2[s] + noise["q2_phase1"][s] for s in (0, 1)]
        total_caps = [c["cb"][s] + cp2 + c["k5"][s] + c["k6"][s] + cr2 for s in (0, 1)]
        output_caps = [c["cb"][s] + c["k6"][s] for s in (0, 1)]
        fixed = [c["k5"][s] * taken[1 - s] for s in (0, 1)]
        final = self.settle(total_caps, total, output_caps, fixed, noise["vn2_phase1"])
        start = state["v2"]
        if self.limited:
            # K6 and K4 of the other half come back from vocm and take their charge from OTA2 as well
            tau, load = p.tau_s[1], self.loads["integrator2"][1]
            error = [start[s] - final[s] - (c["k6"][s] + c["k4"][1 - s]) * final[s] / load[s] for s in (0, 1)]
            v2 = [final[s] + self.shortfall(error[s], tau, load[s], 1) for s in (0, 1)]
        else:
            v2 = [final[s] + (start[s] - final[s]) * self.left_over[1] for s in (0, 1)]
        vg2 = self.virtual_ground(total, total_caps, output_caps, fixed, v2)
        g2_new = [c["cb"][s] * (vg2[s] - v2[s]) + cp2 * vg2[s] for s in (0, 1)]

        # r1 plates against vcmi: the charge that integrator 1 takes on phi2
        r1 = [-c["k1"][s] * vin[s] - c["k4"][s] * v2[1 - s] + noise["q1_phase1"][s] for s in (0, 1)]
        return {"g1": g1, "g2": g2_new, "r1": r1, "r2": r2, "v1": v1, "v2": v2}

    # phi2: integrator 1 takes K1, K4 and Cu; K5 and K6 are emptied
    def phase2(self, state, noise):
        c, p = self.c, self.p
        g1, g2, r1 = state["g1"], state["g2"], state["r1"]

        cp1, cr1 = p.virtual_f[0], self.plate[0]
        total = [g1[s] + r1[s] for s in (0, 1)]
        total_caps = [c["ca"][s] + cp1 + c["k1"][s] + c["k4"][s] + c["cu"][s] + cr1 for s in (0, 1)]
        output_caps = list(c["ca"])
        fixed = [0.0, 0.0]
        final = self.settle(total_caps, total, output_caps, fixed, noise["vn1_phase2"])
        start = state["v1"]
        if self.limited:
            tau, load = p.tau_s[0], self.loads["integrator1"][1]
            v1 = [final[s] + self.shortfall(start[s] - final[s], tau, load[s], 0) for s in (0, 1)]
        else:
            v1 = [final[s] + (start[s] - final[s]) * self.left_over[0] for s in (0, 1)]
        vg1 = self.virtual_ground(total, total_caps, output_caps, fixed, v1)
        g1_new = [c["ca"][s] * (vg1[s] - v1[s]) + cp1 * vg1[s] - noise["q1_phase2"][s] for s in (0, 1)]

        # OTA2 holds: this is the output that the ADC samples at the end of phi2
        cp2 = p.virtual_f[1]
        v2 = self.settle([c["cb"][s] + cp2 for s in (0, 1)], g2, c["cb"], [0.0, 0.0], noise["vn2_phase2"])
        r2 = list(noise["q2_phase2"])
        return {"g1": g1_new, "g2": g2, "r1": r1, "r2": r2, "v1": v1, "v2": v2}

    def cycle(self, state, vin, noise=None):
        noise = noise or QUIET
        return self.phase2(self.phase1(state, vin, noise), noise)


def loop_loads(biquad):
    """Feedback factor and effective load capacitance, per side, of each OTA where it settles.

    integrator1 is OTA1 on phi2 and integrator2 OTA2 on phi1, each with every capacitor on its
    virtual ground; hold1 is OTA1 on phi1, holding CA while K5 of the other half takes its output.
    A one-pole OTA settles with tau = load / (beta gm).
    """
    c, p = biquad.c, biquad.p
    loads = {}
    for name, feedback, inputs, outputs in (
            ("integrator1", ["ca"], ["k1", "k4", "cu"], []),
            ("integrator2", ["cb", "k6"], ["k5"], ["k4"]),
            ("hold1", ["ca"], [], ["k5"])):
        ota = 1 if name == "integrator2" else 0
        plate = biquad.plate[ota] if inputs else 0.0
        beta, load = np.zeros(2), np.zeros(2)
        for s in (0, 1):
            around = sum(c[key][s] for key in feedback)
            others = p.virtual_f[ota] + plate + sum(c[key][s] for key in inputs)
            beta[s] = around / (around + others)
            # left plates on this output belong to the other half's capacitors
            load[s] = p.output_f[ota] + sum(c[key][1 - s] for key in outputs) + around * (1 - beta[s])
        loads[name] = (beta, load)
    return loads


def plate_time_constants(biquad, ron_ohms):
    """Ron C of every switched plate of one half circuit, for a gate of ron_ohms and its parallel count."""
    c, p = biquad.drawn, biquad.p
    plates = {name: ron_ohms / LEFT_GATES[name] * c[name][0] for name in unit_counts(p) if name in LEFT_GATES}
    shared = {"r1": (["k1", "k4", "cu"], p.plate_f[0]), "r2": (["k5", "k6"], p.plate_f[1])}
    if p.fsel:
        shared.update(rf1=(["k1bank", "k4bank"], p.bank_plate_f[0]), rf2=(["k5bank", "k6bank"], p.bank_plate_f[1]))
    for plate, (names, wiring) in shared.items():
        plates[plate] = ron_ohms / RIGHT_GATES[plate] * (sum(c[name][0] for name in names) + wiring)
    return plates


QUIET = {"vn1_phase1": 0.0, "vn1_phase2": 0.0, "vn2_phase1": 0.0, "vn2_phase2": 0.0,
         "q1_phase1": (0.0, 0.0), "q1_phase2": (0.0, 0.0), "q2_phase1": (0.0, 0.0), "q2_phase2": (0.0, 0.0)}


def rest():
    return {"g1": [0.0, 0.0], "g2": [0.0, 0.0], "r1": [0.0, 0.0], "r2": [0.0, 0.0],
            "v1": [0.0, 0.0], "v2": [0.0, 0.0]}


# Linear analysis: the cycle as x[n] = M x[n-1] + B u[n], y[n] = C x[n]

STATE = [("g1", 0), ("g1", 1), ("g2", 0), ("g2", 1), ("v1", 0), ("v1", 1), ("v2", 0), ("v2", 1)]


def _vector(state):
    return np.array([state[name][side] for name, side in STATE])


def _state(vector):
    state = rest()
    for value, (name, side) in zip(vector, STATE):
        state[name][side] = value
    return state


def _inputs():
    """Named unit inputs: the differential input and every noise source."""
    inputs = {"vin": ("vin", None)}
    for name in ("vn1_phase1", "vn1_phase2", "vn2_phase1", "vn2_phase2"):
        inputs[name] = (name, None)
    for name in ("q1_phase1", "q1_phase2", "q2_phase1", "q2_phase2"):
        for side in (0, 1):
            inputs[f"{name}_{side}"] = (name, side)
    return inputs


def linear_system(biquad):
    """M, the input columns and C of the cycle, from its response to unit steps of each.

    The OTA's gain is taken as its slope at zero, so the cycle is exactly linear and one step each
    gives the matrices.
    """
    linear = Biquad(biquad.p, biquad.drawn, biquad.ideal)
    linear.limited = False
    linear.input_for = lambda vod: 0.0 if biquad.ideal else biquad.p.inverse[0] * vod
    size = len(STATE)
    matrix = np.zeros((size, size))
    for column in range(size):
        unit = np.zeros(size)
        unit[column] = 1.0
        matrix[:, column] = _vector(linear.cycle(_state(unit), [0.0, 0.0]))

    columns = {}
    for label, (name, side) in _inputs().items():
        noise = {key: (list(value) if isinstance(value, tuple) else value) for key, value in QUIET.items()}
        vin = [0.0, 0.0]
        if name == "vin":
            vin = [0.5, -0.5]
        elif side is None:
            noise[name] = 1.0
        else:
            noise[name][side] = 1.0
        columns[label] = _vector(linear.cycle(rest(), vin, noise))

    output = np.zeros(size)
    output[STATE.index(("v2", 0))] = 1.0
    output[STATE.index(("v2", 1))] = -1.0
    return matrix, columns, output


def transfer(system, label, frequencies, clock_hz):
    matrix, columns, output = system
    z_inverse = np.exp(-2j * np.pi * np.asarray(frequencies, dtype=float) / clock_hz)
    identity = np.eye(len(matrix))
    return np.array([output @ np.linalg.solve(identity - matrix * zi, columns[label]) for zi in z_inverse])


def response_db(biquad, frequency):
    system = linear_system(biquad)
    return float(20 * np.log10(abs(transfer(system, "vin", [frequency], biquad.p.clock_hz)[0])))


def poles(biquad):
    """The complex pole pair of the differential response, and the f0 and Q of its s-plane image."""
    matrix, _, _ = linear_system(biquad)
    eigen = np.linalg.eigvals(matrix)
    complex_poles = eigen[np.abs(eigen.imag) > 1e-9]
    if len(complex_poles) < 2:
        raise ValueError(f"no complex pole pair in {eigen}")
    pole = complex_poles[np.argmax(complex_poles.imag)]
    s = np.log(pole) * biquad.p.clock_hz
    return pole, abs(s) / (2 * np.pi), abs(s) / (-2 * s.real)


def ideal_transfer(frequencies, k1, k4, k5, k6, clock_hz):
    """z-domain transfer of the phasing with ideal amplifiers and switches.

    v1[n] = v1[n-1] + K1 x[n] - K4 v2[n] and (1 + K6) v2[n] = v2[n-1] + K5 v1[n-1].
    """
    z_inverse = np.exp(-2j * np.pi * np.asarray(frequencies, dtype=float) / clock_hz)
    return k1 * k5 * z_inverse / ((1 + k6 - z_inverse) * (1 - z_inverse) + k4 * k5 * z_inverse)


# Noise: an estimate from the OTA's .noise density and kT/C, since a clocked circuit has no .noise

def noise_density(biquad, frequencies):
    """One-sided differential output noise density in V^2/Hz at each frequency."""
    p, c = biquad.p, biquad.c
    system = linear_system(biquad)
    frequencies = np.asarray(frequencies, dtype=float)
    kt = BOLTZMANN * p.temperature_k
    density = np.zeros(len(frequencies))

    # kT/C: every switched capacitor freezes kT C of charge each time its switches open. A white
    # sequence of variance var has the one-sided density 2 var / fclock.
    integrator1 = [c["k1"][s] + c["k4"][s] + c["cu"][s] + biquad.plate[0] for s in (0, 1)]
    integrator2 = [c["k5"][s] + c["k6"][s] + biquad.plate[1] for s in (0, 1)]
    for name, caps in (("q1_phase1", integrator1), ("q1_phase2", integrator1),
                       ("q2_phase1", integrator2), ("q2_phase2", integrator2)):
        for side in (0, 1):
            gain = transfer(system, f"{name}_{side}", frequencies, p.clock_hz)
            density += np.abs(gain) ** 2 * 2 * kt * caps[side] / p.clock_hz

    # OTA: the white part is sampled at the end of each phase after a one-pole band of 1/(4 tau)
    # equivalent width, so it folds into the band. The flicker part lies in the band as it is, the
    # same on both phases of a cycle.
    for ota, tau in ((1, p.tau_s[0]), (2, p.tau_s[1])):
        first = transfer(system, f"vn{ota}_phase1", frequencies, p.clock_hz)
        second = transfer(system, f"vn{ota}_phase2", frequencies, p.clock_hz)
        sampled = p.noise_v2hz / (4 * tau) if tau > 0 else 0.0
        density += (np.abs(first) ** 2 + np.abs(second) ** 2) * 2 * sampled / p.clock_hz
        density += np.abs(first + second) ** 2 * p.noise_v2hz * p.flicker_hz / frequencies
    return density


def integrated_noise(biquad, low=100.0, high=25e3, points=400):
    frequencies = np.geomspace(low, high, points)
    density = noise_density(biquad, frequencies)
    return float(np.sqrt(np.trapezoid(density, frequencies)))


# Time-domain run for distortion: the input sampled through its switches at the end of phi1

def sampled_input(biquad, signal, time, side):
    """The input plate's voltage when its right-plate switch opens, lagging by its RC.

    With fsel = 1 the K1 bank lags by its own gates' RC, and the result is the mean of both plates
    weighted by their capacitance, which is what the integrator takes.
    """
    p = biquad.p
    sign = 1 if side == 0 else -1
    value = signal(time) / 2 * sign
    lag = (biquad.ron(p.vocm + value) + biquad.ron(p.vcmi)) * biquad.drawn["k1"][side]
    if not p.fsel:
        return signal(time - lag) / 2 * sign

    bank = biquad.drawn["k1bank"][side]
    bank_lag = (biquad.ron(p.vocm + value) / LEFT_GATES["k1bank"] + biquad.ron(p.vcmi) / RIGHT_GATES["rf1"]) * bank
    main = biquad.drawn["k1"][side]
    return (main * signal(time - lag) + bank * signal(time - bank_lag)) / (main + bank) / 2 * sign


def run(biquad, signal, cycles):
    """Differential output at the end of each phi2, for an input signal(t) in volts."""
    state = rest()
    outputs = np.zeros(cycles)
    sample_time = 0.5 * biquad.period
    for n in range(cycles):
        time = n * biquad.period + sample_time
        vin = [sampled_input(biquad, signal, time, side) for side in (0, 1)]
        state = biquad.cycle(state, vin)
        outputs[n] = state["v2"][0] - state["v2"][1]
    return outputs


def sine_record(biquad, amplitude, frequency, settle_periods, periods):
    """Whole periods of the output for a sine of the given peak amplitude, after settle_periods."""
    per_period = biquad.p.clock_hz / frequency
    if abs(per_period - round(per_period)) > 1e-9:
        raise ValueError(f"{frequency:g} Hz is no whole divisor of the clock")
    per_period = round(per_period)
    output = run(biquad, lambda t: amplitude * np.sin(2 * np.pi * frequency * t),
                 per_period * (settle_periods + periods))
    return output[per_period * settle_periods:], per_period


def tone_gain_db(biquad, amplitude, frequency, settle_periods=20, periods=10):
    """Gain of the time-domain run at a sine of the given peak amplitude, slewing included."""
    record, per_period = sine_record(biquad, amplitude, frequency, settle_periods, periods)
    tone = 2 * abs(np.mean(record * np.exp(-2j * np.pi * np.arange(len(record)) / per_period)))
    return float(20 * np.log10(tone / amplitude))


def thd_dbc(biquad, amplitude, frequency, settle_periods=2, periods=4, harmonics=5):
    """THD of a differential sine of the given peak amplitude, by DFT over whole periods."""
    record, per_period = sine_record(biquad, amplitude, frequency, settle_periods, periods)
    k = np.arange(len(record))
    tones = [abs(np.mean(record * np.exp(-2j * np.pi * order * k / per_period)))
             for order in range(1, harmonics + 1)]
    return float(10 * np.log10(sum(t * t for t in tones[1:]) / tones[0] ** 2))


def dc_gain(biquad, level=0.3, cycles=400):
    """Gain from two settled levels of opposite sign, as the transistor bench measures it."""
    high = run(biquad, lambda t: level, cycles)[-1]
    low = run(biquad, lambda t: -level, cycles)[-1]
    return (high - low) / (2 * level)
