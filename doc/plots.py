"""Datasheet plots of lewsc, drawn from the records that `signoff run` leaves in build/signoff/lewsc.

Generates doc/response_tt.png, doc/dcgain_tt.png, doc/wake_tt.png, doc/teststep_tt.png,
doc/model_response_tt.png, doc/model_noise_tt.png and doc/fsel_response_tt.png, all from the runs at
the typical corner with the extracted OTA, and doc/modechange_tt.png from the two runs of
`make modechange`. Usage: python3 doc/plots.py [RUN_FOLDER [MODECHANGE_FOLDER]] (defaults
build/signoff/lewsc/spec and build/modechange).
Needs matplotlib, which only this script uses.
"""
import glob
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, ROOT)
import json  # noqa: E402
from dataclasses import replace  # noqa: E402

import lewsc_model as model  # noqa: E402
from measure import clock_instants, crossings, period_averages, sample  # noqa: E402
from model import filter_gain  # noqa: E402
from post import OUTPUTS, fsel as post_fsel, load, output_samples, response  # noqa: E402
from tester.lewsc_tester import analyse, modes, project  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
CAPTION = "extracted OTA, tt (1.2 V, 27 C), signoff run"


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, name), dpi=90)
    plt.close(figure)


def response_plot(folder):
    record, times = load(folder, "response", OUTPUTS, ["tone1_from", "tone1_to", "tone2_from",
                                                        "tone2_to", "dc_high_from", "dc_low_to"])
    instants, difference, _ = output_samples(record, times, 0, record["time"][-1])
    figure, axis = plt.subplots(figsize=(7, 3))
    axis.plot(instants * 1e6, difference, ".", markersize=2)
    for start, stop, label in ((times["dc_high_from"], times["dc_low_to"], "DC levels"),
                               (times["tone1_from"], times["tone1_to"], "25 kHz"),
                               (times["tone2_from"], times["tone2_to"], "100 kHz")):
        axis.axvspan(start * 1e6, stop * 1e6, alpha=0.15)
        axis.text((start + stop) / 2 * 1e6, 0.17, label, ha="center", fontsize=8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("outp - outn (V)")
    axis.set_title(f"response bench, output sampled at the end of phase 2 ({CAPTION})", fontsize=8)
    save(figure, "response_tt.png")


def dcgain_plot(folder):
    record, times = load(folder, "dcgain", OUTPUTS, ["high_from", "high_to", "low_from", "low_to", "fit_delay"])
    instants, difference, _ = output_samples(record, times, 0, record["time"][-1])
    figure, axis = plt.subplots(figsize=(7, 3))
    axis.plot(instants * 1e6, difference, ".", markersize=2)
    for level in ("high", "low"):
        start, stop = times[level + "_from"] + times["fit_delay"], times[level + "_to"]
        axis.axvspan(start * 1e6, stop * 1e6, alpha=0.15)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("outp - outn (V)")
    axis.set_title(f"dcgain bench, shaped +-0.3 V steps, fit windows shaded ({CAPTION})", fontsize=8)
    save(figure, "dcgain_tt.png")


def wake_plot(folder):
    record, times = load(folder, "wake", [*OUTPUTS, "v(vocm)", "i_vdd", "i_dvdd"], ["en_rise"])
    time, period = record["time"], times["clock_period"]
    ends, current = period_averages(time, record["i_vdd"] + record["i_dvdd"], period,
                                    times["sample_offset"] + period, time[-1])
    instants, _, common = output_samples(record, times, 0, time[-1])
    vocm = np.interp(instants, time, record["v(vocm)"])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
    top.step(ends * 1e6, current * 1e6, where="post")
    top.set_ylabel("supply current,\nperiod average (uA)")
    bottom.plot(instants * 1e6, (common - vocm) * 1e3, ".", markersize=3)
    bottom.set_ylim(-50, 50)
    bottom.set_ylabel("output common mode\n- vocm (mV)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.axvline(times["en_rise"] * 1e6, linestyle="--", linewidth=0.8)
    top.set_title(f"wake bench, en rises at {times['en_rise'] * 1e6:g} us ({CAPTION})", fontsize=8)
    save(figure, "wake_tt.png")


def teststep_plot(folder):
    record, times = load(folder, "teststep", ["v(atest)", "v(polarity)"], ["settle_from", "ncycles"])
    instants = clock_instants(times["clock_period"], times["sample_offset"], 0, record["time"][-1])
    atest = sample(record["time"], record["v(atest)"], instants)
    figure, axis = plt.subplots(figsize=(7, 3))
    axis.plot(instants * 1e6, atest, ".", markersize=2, label="atest, sampled")

    # the tester's two-pole fit of each half-period, as teststep runs it
    polarity = record["v(polarity)"]
    toggles = crossings(record["time"], polarity, (polarity.min() + polarity.max()) / 2)
    toggles = toggles[toggles > times["settle_from"]]
    cycles = int(times["ncycles"])
    fitted = clock_instants(times["clock_period"], times["sample_offset"], toggles[0], toggles[2])
    values = sample(record["time"], record["v(atest)"], fitted)
    result = analyse(fitted, values, cycles, times["clock_period"], skip=6)
    for index, half in enumerate(result.half_periods):
        part = slice(index * cycles, (index + 1) * cycles)
        (level, even_amplitude, odd_amplitude), _ = project((half.a1, half.a2), values[part], 6)
        even, odd = modes(half.a1, half.a2, cycles)
        axis.plot(fitted[part][6:] * 1e6, (level + even_amplitude * even + odd_amplitude * odd)[6:],
                  linewidth=1, label="tester fit" if index == 0 else None)
    axis.plot(record["time"] * 1e6, 0.5 + 0.1 * record["v(polarity)"], linewidth=0.8,
              label="polarity (scaled)")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.legend(fontsize=8)
    axis.set_title(f"teststep bench, N = 40, tester: f0 {result.f0_khz:.2f} kHz, Q {result.q:.3f} ({CAPTION})",
                   fontsize=8)
    save(figure, "teststep_tt.png")


def model_at(folder, name="model_parameters.json"):
    with open(os.path.join(folder, name)) as file:
        values = json.load(file)
    return model.Biquad(model.Parameters(**{name: tuple(value) if isinstance(value, list) else value
                                            for name, value in values.items()}))


FREQUENCIES = np.geomspace(100, 500e3, 300)


def model_gains_db(biquad):
    return 20 * np.log10(np.abs(model.transfer(model.linear_system(biquad), "vin", FREQUENCIES, 1e6)))


def response_points(axis, root, label):
    """The response bench's DC, 25 kHz and 100 kHz readings at tt."""
    bench = response(os.path.join(root, "response", "tt"))
    dc = 20 * np.log10(bench["dc_gain"])
    axis.plot([10, 25e3, 100e3], [dc, dc + bench["gain_25k_db"], dc + bench["stop_100k_db"]], "s",
              fillstyle="none", label=label)


def finish_gain_plot(figure, axis, title, name, legend_size):
    axis.set_xlim(100, 500e3)
    axis.set_ylim(-50, 3)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.legend(fontsize=legend_size)
    axis.set_title(title, fontsize=8)
    save(figure, name)


def model_response_plot(root):
    biquad = model_at(os.path.join(root, "model", "tt"))
    tone_gain, tone = filter_gain(os.path.join(root, "model", "tt"))
    figure, axis = plt.subplots(figsize=(7, 3.2))
    axis.semilogx(FREQUENCIES, model_gains_db(biquad), label="model (block runs at tt)")
    axis.plot([tone], [20 * np.log10(tone_gain)], "o", label="transistors, model bench")
    response_points(axis, root, "transistors, response bench")
    finish_gain_plot(figure, axis, f"response of the sampled output, model against transistors ({CAPTION})",
                     "model_response_tt.png", 8)


def model_noise_plot(root):
    biquad = model_at(os.path.join(root, "model", "tt"))
    quiet = model.Biquad(replace(biquad.p, noise_v2hz=0.0))
    frequencies = np.geomspace(100, 500e3, 300)
    total = model.noise_density(biquad, frequencies)
    ktc = model.noise_density(quiet, frequencies)
    figure, axis = plt.subplots(figsize=(7, 3.2))
    axis.loglog(frequencies, np.sqrt(total) * 1e9, label="total")
    axis.loglog(frequencies, np.sqrt(ktc) * 1e9, "--", label="kT/C")
    axis.loglog(frequencies, np.sqrt(np.maximum(total - ktc, 1e-40)) * 1e9, ":", label="OTAs")
    axis.axvspan(100, 25e3, alpha=0.1)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential output noise (nV/rtHz)")
    axis.legend(fontsize=8)
    axis.set_title("output noise density, model estimate from .noise and kT/C, tt; integrated band shaded",
                   fontsize=8)
    save(figure, "model_noise_tt.png")


def fsel_response_plot(root):
    figure, axis = plt.subplots(figsize=(7, 3.2))
    settings = ((model_at(os.path.join(root, "model", "tt")), "fsel = 0"),
                (model_at(os.path.join(root, "fsel", "tt"), "model_parameters_fsel.json"), "fsel = 1"))
    for biquad, label in settings:
        axis.semilogx(FREQUENCIES, model_gains_db(biquad), label=f"model, {label}")
    response_points(axis, root, "transistors, response bench (fsel = 0)")
    fsel = post_fsel(os.path.join(root, "fsel", "tt"))
    dc = 20 * np.log10(fsel["dc_gain"])
    axis.plot([10, 100e3, 400e3], [dc, dc + fsel["gain_100k_db"], dc + fsel["stop_400k_db"]], "o",
              fillstyle="none", label="transistors, fsel bench (fsel = 1)")
    finish_gain_plot(figure, axis, f"both corners, model against transistors ({CAPTION})",
                     "fsel_response_tt.png", 7)


def modechange_plot(root):
    runs = {}
    for name in ("change", "reference"):
        # signoff names a run with --at after its setting (tt_t_change_100n)
        folders = sorted(glob.glob(os.path.join(root, name, "spec", "modechange", "tt*")))
        if len(folders) != 1:
            raise SystemExit(f"modechange: {len(folders)} run folders of the {name} run, not one")
        folder = folders[0]
        record, times = load(folder, "modechange", OUTPUTS, ["change"])
        runs[name] = (output_samples(record, times, 0, record["time"][-1]), times["change"])
    (instants, change, _), moment = runs["change"]
    (reference_instants, reference, _), _ = runs["reference"]
    if len(reference_instants) != len(instants) or np.any(np.abs(reference_instants - instants) > 1e-12):
        raise SystemExit("modechange: the two runs' clock samples differ")
    error = change - reference
    after = instants > moment
    outside = np.flatnonzero(after & (np.abs(error) > 1e-3))
    settled = instants[outside[-1] + 1] - moment if len(outside) else 0.0
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    top.plot(instants * 1e6, change, ".", markersize=2, label="fsel 1 to 0")
    top.plot(instants * 1e6, reference, "-", linewidth=0.8, label="fsel = 0 throughout")
    top.set_ylabel("outp - outn (V)")
    top.legend(fontsize=7)
    bottom.plot(instants * 1e6, error * 1e3, ".", markersize=2)
    bottom.axhspan(-1, 1, alpha=0.15)
    bottom.set_ylim(-60, 60)
    bottom.set_ylabel("difference (mV)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.axvline(moment * 1e6, linewidth=0.6, color="k")
    top.set_title(f"10 kHz tone, 0.3 Vpp, through a change of fsel from 1 to 0 at {moment * 1e6:g} us: within "
                  f"1 mV of the reference {settled * 1e6:.0f} us later\n(transistors, extracted OTA, tt, "
                  "make modechange)", fontsize=7)
    save(figure, "modechange_tt.png")
    return settled


def main(arguments):
    root = arguments[0] if arguments else os.path.join("build", "signoff", "lewsc", "spec")
    changes = arguments[1] if len(arguments) > 1 else os.path.join("build", "modechange")
    response_plot(os.path.join(root, "response", "tt"))
    dcgain_plot(os.path.join(root, "dcgain", "tt"))
    wake_plot(os.path.join(root, "wake", "tt"))
    teststep_plot(os.path.join(root, "teststep", "tt"))
    model_response_plot(root)
    model_noise_plot(root)
    fsel_response_plot(root)
    print(f"modechange: within 1 mV of the reference {modechange_plot(changes) * 1e6:.1f} us after the change")


if __name__ == "__main__":
    main(sys.argv[1:])
