"""The model bench: block runs at one corner, the charge model built from them, a filter run at each setting."""
import glob
import json
from dataclasses import replace
import os
import re
import subprocess
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, os.path.join(ROOT, "model"))

import lewsc_model as model  # noqa: E402
import post  # noqa: E402
from measure import (MeasureError, clock_instants, print_figures, read_lines, read_times, sample,  # noqa: E402
                     table_rows, tone_phasor)

# Polynomial order of the OTA's input against its output, over the swing that the fit uses. The
# outputs swing +-0.3 V differential at the 0.6 Vpp distortion tone.
TRANSFER_ORDER = 5
TRANSFER_SWING = 0.4

# white noise level and flicker corner are fitted over this band of the input-referred density
NOISE_BAND = (100.0, 1e6)

# Each phase is high for half a period less the non-overlap gaps and the delayed-phase skew
# (5 to 20 ns each, lewsc_clkgen), so we give the amplifiers 450 ns.
SETTLE_S = 450e-9

FIT_DELAY = 6e-6

MISMATCH_DRAWS = 200
MISMATCH_SEED = 7

AGREEMENT_FREQUENCY = 25e3
THD_AMPLITUDE = 0.3
THD_FREQUENCY = 2.5e3

# the 100 kHz corner (fsel = 1), whose poles decay by 0.64 a period
FSEL_AGREEMENT_FREQUENCY = 100e3
FSEL_TONE_AMPLITUDE = 0.15
FSEL_THD_FREQUENCY = 10e3
FSEL_NOISE_BAND = (100.0, 100e3)
FSEL_DC_LEVEL = 0.3

STABILITY = re.compile(r"^normal mode, phase ([12]) ota ([12]) differential: unity gain (\S+) Hz")


# Decks

def spice_init(folder):
    """ngspice's start-up file for our own runs: one thread and the kit's compiled models."""
    models = sorted(glob.glob(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi")))
    if not models:
        raise MeasureError("no compiled device models under $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in models)]
    with open(os.path.join(folder, ".spiceinit"), "w") as file:
        file.write("\n".join(lines) + "\n")


def template_lines(path, build):
    """A bench file's lines after its title, with the bench's own include files (filter.inc,
    fixture.inc) written in place. Includes of built cells (build/) and the .param vdd line go;
    other includes are made absolute."""
    body = []
    for line in read_lines(path)[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            included = os.path.normpath(os.path.join(os.path.dirname(path), words[1]))
            if os.path.commonpath([included, build]) == build:
                continue
            if os.path.dirname(included) == BENCHES:
                body.extend(template_lines(included, build))
                continue
            line = f".include {included}"
        elif re.match(r"^\.param\s+vdd\s*=", line):
            continue
        body.append(line)
    return body


def write_deck(template, folder, header, netlist):
    """The template with the corner's models and cells ahead of it.

    Cells come from signoff's netlist, so the template's own cell includes (build/) and its vdd go;
    the bench's include files are written in place, and other includes are made absolute.
    """
    path = os.path.join(BENCHES, template)
    body = template_lines(path, os.path.join(ROOT, "build"))
    deck = os.path.join(folder, template)
    with open(deck, "w") as file:
        file.write("\n".join([read_lines(path)[0], f".include {header}", f".include {netlist}", *body]) + "\n")
    return deck


def start(deck, folder):
    log = os.path.splitext(deck)[0] + ".log"
    with open(log, "w") as output:
        return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=output, stderr=subprocess.STDOUT), log


def finish(process, log):
    status = process.wait()
    text = read_lines(log)
    errors = [line for line in text if re.match(r"^\s*(error|fatal)\b", line, re.I)]
    if status != 0 or errors:
        raise MeasureError(f"{os.path.basename(log)}: ngspice exit {status}{': ' + errors[0] if errors else ''}")
    return text


# Block results

def read_table(path, names):
    """Columns of a wrdata table with a header line, by name; the first column is the scale."""
    lines = read_lines(path)
    header = lines[0].split() if lines else []
    missing = [name for name in names if name not in header]
    if not header or missing:
        raise MeasureError(f"{path}: no column {', '.join(missing) or 'header'}")
    table = table_rows(path, lines, header)
    if len(table) < 5 or not np.isfinite(table).all():
        raise MeasureError(f"{path}: {len(table)} rows, or a value that is not finite")
    return {"scale": table[:, 0], **{name: table[:, header.index(name)] for name in names}}


def transfer_fit(vod, vid):
    """Coefficients a1 .. aN of vid = a0 + a1 vod + ... over the swing, without the offset a0."""
    inside = np.abs(vod) <= TRANSFER_SWING
    if inside.sum() < 4 * TRANSFER_ORDER or vod[inside].min() > -0.9 * TRANSFER_SWING \
            or vod[inside].max() < 0.9 * TRANSFER_SWING:
        raise MeasureError(f"the OTA sweep does not cover +-{TRANSFER_SWING} V at the output")
    coefficients = np.polynomial.polynomial.polyfit(vod[inside], vid[inside], TRANSFER_ORDER)
    if not coefficients[1] > 0:
        raise MeasureError(f"the OTA's gain has the wrong sign or none (slope {coefficients[1]:g})")
    return tuple(coefficients[1:])


def noise_fit(frequency, density):
    """White level (V^2/Hz) and flicker corner (Hz) of S = white (1 + corner / f), in relative error."""
    inside = (frequency >= NOISE_BAND[0]) & (frequency <= NOISE_BAND[1])
    if inside.sum() < 10:
        raise MeasureError(f"the noise record does not cover {NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz")
    f, power = frequency[inside], density[inside] ** 2
    rows = np.column_stack([1 / power, 1 / (f * power)])
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones(len(f)), rcond=None)
    if not white > 0 or flicker < 0:
        raise MeasureError(f"the noise density fits no white level and flicker corner ({white:g}, {flicker:g})")
    return white, flicker / white


def unity_gains(lines):
    """Unity-gain frequencies of the differential loops, normal mode: OTA1 integrating on phi2,
    OTA2 integrating on phi1, and OTA1 holding on phi1."""
    found = {}
    for line in lines:
        match = STABILITY.match(line.strip())
        if match:
            try:
                found[(int(match[1]), int(match[2]))] = float(match[3])
            except ValueError:
                raise MeasureError(f"stability: unreadable unity gain in '{line.strip()}'")
    needed = [(2, 1), (1, 2), (1, 1)]
    missing = [key for key in needed if key not in found]
    if missing:
        raise MeasureError(f"stability: no normal-mode unity gain for (phase, ota) {missing}")
    if not all(found[key] > 0 for key in needed):
        raise MeasureError("stability: a unity-gain frequency is not positive")
    return tuple(found[key] for key in needed)


def biquad_wiring(path):
    """Estimated wiring of lewsc_biquad on the virtual grounds, right plates and outputs, per side."""
    values = {}
    for line in read_lines(path):
        match = re.match(r"^xw\w+\s+(\S+)\s+vss\s+cparasitic\s+c=([\d.]+)f\s*$", line.strip(), re.I)
        if match:
            values[match[1]] = float(match[2]) * 1e-15
    missing = [net for net in ("g1p", "g2p", "r1p", "r2p", "rf1p", "rf2p", "o1p", "outp") if net not in values]
    if missing:
        raise MeasureError(f"{path}: no wiring estimate on {', '.join(missing)}")
    return values


def fixture_load(path):
    """The ADC's sampling capacitance on each output, as the bench fixture puts it there."""
    loads = {}
    for line in read_lines(path):
        match = re.match(r"^cload([pn])\s+out[pn]\s+0\s+([\d.]+)p\s*$", line.strip(), re.I)
        if match:
            loads[match[1].lower()] = float(match[2]) * 1e-12
    if sorted(loads) != ["n", "p"] or loads["p"] != loads["n"] or not loads["p"] > 0:
        raise MeasureError(f"{path}: no equal output loads cloadp and cloadn in pF")
    return loads["p"]


def current_limits(values, setting):
    """Largest current that an output sources and sinks, the smaller of the two overdrives each.

    Each overdrive must find one output sourcing and the other sinking.
    """
    sourcing, sinking = [], []
    for drive in ("rising", "falling"):
        pair = [values[f"{drive}_{side}_{setting}"] for side in ("p", "n")]
        if not min(pair) < 0 < max(pair):
            raise MeasureError(f"{drive} overdrive at {setting}: outputs give {pair[0]:g} and {pair[1]:g} A, "
                               f"not one sourcing and one sinking")
        sourcing.append(max(pair))
        sinking.append(-min(pair))
    return min(sourcing), min(sinking)


BLOCK_KEYS = ["vcmi", "input_f", "unit_f", "gm_fs0", "output_f_fs0", "vcmi_fs1", "input_f_fs1", "gm_fs1",
              "output_f_fs1"] + [f"{drive}_{side}_{setting}" for drive in ("rising", "falling")
                                 for side in ("p", "n") for setting in ("fs0", "fs1")]


def parameters(folder, stability, wiring, temperature):
    values = read_times(os.path.join(folder, "model_blocks.values"), ["vcmi", "input_f", "unit_f"])
    for name in ("input_f", "unit_f"):
        if not values[name] > 0:
            raise MeasureError(f"{name} = {values[name]:g} is not a capacitance")
    dc = read_table(os.path.join(folder, "model_ota_dc.txt"), ["vod", "vid"])
    noise = read_table(os.path.join(folder, "model_ota_noise.txt"), ["inoise_spectrum"])
    switch = read_table(os.path.join(folder, "model_switch.txt"), ["ron_ohm"])
    if not (switch["ron_ohm"] > 0).all():
        raise MeasureError("the switch record holds a resistance that is not positive")

    fu1, fu2, _ = unity_gains(stability)
    white, corner = noise_fit(noise["scale"], noise["inoise_spectrum"])
    return model.Parameters(
        unit_f=values["unit_f"],
        settle_s=SETTLE_S,
        inverse=transfer_fit(dc["vod"], dc["vid"]),
        tau_s=(1 / (2 * np.pi * fu1), 1 / (2 * np.pi * fu2)),
        ron_volts=tuple(switch["scale"]),
        ron_ohms=tuple(switch["ron_ohm"]),
        vcmi=values["vcmi"],
        virtual_f=(values["input_f"] + wiring["g1p"], values["input_f"] + wiring["g2p"]),
        plate_f=(wiring["r1p"], wiring["r2p"]),
        noise_v2hz=white,
        flicker_hz=corner,
        temperature_k=temperature + 273.15,
    )


def fsel_parameters(base, folder, stability, wiring, load):
    """Parameters at fsel = 1: the banks, the OTA at its raised bias, and the time constants.

    Each loop's time constant at fsel = 0 comes from its unity gain, as in parameters(). At fsel = 1
    it is scaled by load / (beta gm) of a one-pole OTA, with the banks' loads and feedback factors
    from the model and the transconductance from the block runs.
    """
    values = read_times(os.path.join(folder, "model_blocks.values"), BLOCK_KEYS)
    for name in ("input_f_fs1", "output_f_fs0", "output_f_fs1", "gm_fs0", "gm_fs1"):
        if not values[name] > 0:
            raise MeasureError(f"{name} = {values[name]:g} is not positive")
    dc = read_table(os.path.join(folder, "model_ota_dc_fs1.txt"), ["vod", "vid"])
    noise = read_table(os.path.join(folder, "model_ota_noise_fs1.txt"), ["inoise_spectrum"])
    source, sink = current_limits(values, "fs1")
    white, corner = noise_fit(noise["scale"], noise["inoise_spectrum"])
    _, _, fu_hold = unity_gains(stability)

    def outputs(setting):
        own = values[f"output_f_{setting}"]
        return own + wiring["o1p"], own + wiring["outp"] + load

    reference = replace(base, output_f=outputs("fs0"), hold_tau_s=1 / (2 * np.pi * fu_hold))
    banks = replace(
        reference, fsel=1,
        inverse=transfer_fit(dc["vod"], dc["vid"]),
        vcmi=values["vcmi_fs1"],
        virtual_f=(values["input_f_fs1"] + wiring["g1p"], values["input_f_fs1"] + wiring["g2p"]),
        bank_plate_f=(wiring["rf1p"], wiring["rf2p"]),
        output_f=outputs("fs1"),
        noise_v2hz=white,
        flicker_hz=corner,
        source_a=(source, source),
        sink_a=(sink, sink))

    before, after = model.loop_loads(model.Biquad(reference)), model.loop_loads(model.Biquad(banks))
    scale = {name: (after[name][1][0] / after[name][0][0]) / (before[name][1][0] / before[name][0][0])
             * values["gm_fs0"] / values["gm_fs1"] for name in before}
    return replace(banks, tau_s=(base.tau_s[0] * scale["integrator1"], base.tau_s[1] * scale["integrator2"]),
                   hold_tau_s=reference.hold_tau_s * scale["hold1"])


# Transistor tone

def filter_gain(folder):
    """Gain of the sampled differential output at the tone, from its fitted steady state."""
    path = os.path.join(folder, "model_filter.txt")
    table = read_table(path, ["v(outp)", "v(outn)"])
    times = read_times(os.path.join(folder, "model_filter.times"),
                       ["clock_period", "sample_offset", "tone_from", "tone_to", "tone_amplitude", "tone_freq"])
    # the first samples are left out, as in the response bench
    instants = clock_instants(times["clock_period"], times["sample_offset"], times["tone_from"] + FIT_DELAY,
                              times["tone_to"])
    time = table["scale"]
    difference = sample(time, table["v(outp)"], instants) - sample(time, table["v(outn)"], instants)
    phasor = tone_phasor(difference, times["clock_period"], times["tone_freq"])
    return abs(phasor) / times["tone_amplitude"], times["tone_freq"]


# Figures

def figures(parameters_, transistor_gain, frequency):
    biquad = model.Biquad(parameters_)
    model_gain_db = model.response_db(biquad, frequency)
    transistor_db = 20 * np.log10(transistor_gain)
    _, f0, q = model.poles(biquad)

    quiet_ota = model.Biquad(replace(parameters_, noise_v2hz=0.0))
    total = model.integrated_noise(biquad)
    ktc = model.integrated_noise(quiet_ota)

    generator = np.random.default_rng(MISMATCH_SEED)
    gains = []
    for _ in range(MISMATCH_DRAWS):
        caps = model.capacitors(parameters_, model.mismatch_draws(generator))
        system = model.linear_system(model.Biquad(parameters_, caps))
        gains.append(abs(model.transfer(system, "vin", [0.0], parameters_.clock_hz)[0]))
    nominal_dc = abs(model.transfer(model.linear_system(biquad), "vin", [0.0], parameters_.clock_hz)[0])

    return {
        "noise_uvrms": total * 1e6,
        "noise_ktc_uvrms": ktc * 1e6,
        "noise_ota_uvrms": np.sqrt(max(total ** 2 - ktc ** 2, 0.0)) * 1e6,
        "thd_dbc": model.thd_dbc(biquad, THD_AMPLITUDE, THD_FREQUENCY),
        "agreement_db": abs(model_gain_db - transistor_db),
        "model_gain_25k_db": model_gain_db,
        "filter_gain_25k_db": transistor_db,
        "model_f0_khz": f0 / 1e3,
        "model_q": q,
        "model_dc_gain_error_pct": 100 * (nominal_dc - 1),
        "model_dc_gain_sigma_pct": 100 * np.std(gains, ddof=1),
        "ota_gain_db": -20 * np.log10(parameters_.inverse[0]),
        "ota_noise_nv": np.sqrt(parameters_.noise_v2hz) * 1e9,
        "ota_flicker_khz": parameters_.flicker_hz / 1e3,
        "settle_tau1_ns": parameters_.tau_s[0] * 1e9,
        "settle_tau2_ns": parameters_.tau_s[1] * 1e9,
        "switch_ron_max_kohm": max(parameters_.ron_ohms[i] for i, v in enumerate(parameters_.ron_volts)
                                   if 0.3 <= v <= 0.9) / 1e3,
        "unit_ff": parameters_.unit_f * 1e15,
        "virtual_ground_ff": parameters_.virtual_f[0] * 1e15,
    }


def worst_ron(parameters_):
    return max(ohms for volts, ohms in zip(parameters_.ron_volts, parameters_.ron_ohms) if 0.3 <= volts <= 0.9)


def fsel_figures(parameters_, transistor_gain, frequency, limits):
    """Figures of the 100 kHz corner; limits holds the current limits measured at fsel = 0."""
    biquad = model.Biquad(parameters_)
    small_signal_db = model.response_db(biquad, frequency)
    # the transistor run's tone, where the OTAs may slew
    model_gain_db = model.tone_gain_db(model.Biquad(parameters_), FSEL_TONE_AMPLITUDE, frequency)
    transistor_db = 20 * np.log10(transistor_gain)
    _, f0, q = model.poles(biquad)

    quiet_ota = model.Biquad(replace(parameters_, noise_v2hz=0.0))
    total = model.integrated_noise(biquad, *FSEL_NOISE_BAND)
    ktc = model.integrated_noise(quiet_ota, *FSEL_NOISE_BAND)

    # the DC gain as the transistor bench takes it, at levels where the OTAs slew
    levels = model.Biquad(parameters_)
    gain = model.dc_gain(levels, FSEL_DC_LEVEL)
    loads = biquad.loads
    plates = model.plate_time_constants(biquad, worst_ron(parameters_))

    return {
        "fsel_agreement_db": abs(model_gain_db - transistor_db),
        "fsel_model_gain_100k_db": model_gain_db,
        "fsel_model_small_signal_100k_db": small_signal_db,
        "fsel_filter_gain_100k_db": transistor_db,
        "fsel_noise_uvrms": total * 1e6,
        "fsel_noise_ktc_uvrms": ktc * 1e6,
        "fsel_noise_ota_uvrms": np.sqrt(max(total ** 2 - ktc ** 2, 0.0)) * 1e6,
        "fsel_thd_dbc": model.thd_dbc(model.Biquad(parameters_), THD_AMPLITUDE, FSEL_THD_FREQUENCY),
        "fsel_model_f0_khz": f0 / 1e3,
        "fsel_model_q": q,
        "fsel_model_dc_gain_error_pct": 100 * (gain - 1),
        "fsel_slew_ns": levels.slewed_s * 1e9,
        "fsel_settle_tau1_ns": parameters_.tau_s[0] * 1e9,
        "fsel_settle_tau2_ns": parameters_.tau_s[1] * 1e9,
        "fsel_hold_tau1_ns": parameters_.hold_tau_s * 1e9,
        "fsel_feedback1": loads["integrator1"][0][0],
        "fsel_feedback2": loads["integrator2"][0][0],
        "fsel_switch_rc_ns": max(plates.values()) * 1e9,
        "ota_source_ua": limits[0] * 1e6,
        "ota_sink_ua": limits[1] * 1e6,
        "fsel_ota_source_ua": parameters_.source_a[0] * 1e6,
        "fsel_ota_sink_ua": parameters_.sink_a[0] * 1e6,
        "fsel_ota_gain_db": -20 * np.log10(parameters_.inverse[0]),
        "fsel_ota_noise_nv": np.sqrt(parameters_.noise_v2hz) * 1e9,
    }


def write_parameters(path, parameters_):
    with open(path, "w") as file:
        json.dump({name: (list(value) if isinstance(value, tuple) else value)
                   for name, value in vars(parameters_).items()}, file, indent=1)


def main(arguments):
    if arguments not in ([], ["fsel"]):
        print("usage: model.py [fsel]", file=sys.stderr)
        return 2
    fsel = arguments == ["fsel"]
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not (folder and header and netlist and temperature):
        print("model.py: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 2

    # Each setting is a bench of its own, so the phase-slip fault reruns only the 25 kHz filter run.
    # At fsel = 1 the filter run is the fsel deck, whose figures (post.py) the bench prints too.
    filter_deck = "fsel.sp" if fsel else "model_filter.sp"
    try:
        spice_init(folder)
        decks = [write_deck(name, folder, header, netlist)
                 for name in (filter_deck, "model_blocks.sp", "stability.sp")]

        # The block runs go beside the filter run. A failed run must not leave the filter run going
        # after the bench has given up.
        filter_run = start(decks[0], folder)
        try:
            finish(*start(decks[1], folder))
            stability = finish(*start(decks[2], folder))
            finish(*filter_run)
        except (MeasureError, OSError):
            process, _ = filter_run
            if process.poll() is None:
                process.kill()
                process.wait()
            raise

        wiring = biquad_wiring(os.path.join(ROOT, "spice/lewsc_biquad.spice"))
        parameters_ = parameters(folder, stability, wiring, float(temperature))
        if fsel:
            banks = fsel_parameters(parameters_, folder, stability, wiring,
                                    fixture_load(os.path.join(BENCHES, "fixture.inc")))
            limits = current_limits(read_times(os.path.join(folder, "model_blocks.values"), BLOCK_KEYS), "fs0")
            values = post.fsel(folder)
            tones = read_times(os.path.join(folder, "fsel.times"), ["tone_amplitude", "tone1_freq"])
            if abs(tones["tone1_freq"] - FSEL_AGREEMENT_FREQUENCY) > 1e-6 * FSEL_AGREEMENT_FREQUENCY \
                    or abs(tones["tone_amplitude"] - FSEL_TONE_AMPLITUDE) > 1e-6 * FSEL_TONE_AMPLITUDE:
                raise MeasureError(f"the fsel run's first tone is {tones['tone_amplitude']:g} V at "
                                   f"{tones['tone1_freq']:g} Hz, not {FSEL_TONE_AMPLITUDE:g} V at "
                                   f"{FSEL_AGREEMENT_FREQUENCY:g} Hz")
            with np.errstate(divide="raise", invalid="raise", over="raise"):
                values.update(fsel_figures(banks, values["tone_gain_100k"], tones["tone1_freq"], limits))
            write_parameters(os.path.join(folder, "model_parameters_fsel.json"), banks)
        else:
            transistor_gain, frequency = filter_gain(folder)
            if abs(frequency - AGREEMENT_FREQUENCY) > 1e-6 * AGREEMENT_FREQUENCY:
                raise MeasureError(f"the filter run's tone is at {frequency:g} Hz, not {AGREEMENT_FREQUENCY:g}")
            with np.errstate(divide="raise", invalid="raise", over="raise"):
                values = figures(parameters_, transistor_gain, frequency)

            # the corner's parameters, for the datasheet's curves
            write_parameters(os.path.join(folder, "model_parameters.json"), parameters_)
        print_figures(values)
    except (MeasureError, FloatingPointError, ValueError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
