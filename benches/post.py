"""Figures of the lewsc benches from the records that their decks leave in $SIGNOFF_DIR."""
import os
import sys

import numpy as np

from roles import NetlistError, devices, ota_roles, read_netlist
from measure import (MeasureError, clock_instants, crossings, level_with_poles, mean_over, period_averages,
                     print_figures, read_record, read_times, sample, settled_from, settled_levels, time_above,
                     tone_amplitude, tone_phasor, whole_cycles, window_values)

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir)
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "model"))
from tester.lewsc_tester import TesterError, analyse  # noqa: E402
from lewsc_model import drawn_poles  # noqa: E402

OUTPUTS = ["v(outp)", "v(outn)"]

# The first samples after a step carry slewing and the OTAs' gain at large swings, which no linear
# two-pole fit describes. On a 130-us record of plain +-0.3 V steps at tt, fits over 40 us from 4 to
# 8 us differed from the waited gain by at most 0.007%. dcgain shapes its steps and gives its own
# delay, after the last part of each step, and its poles.
FIT_DELAY = 6e-6

# A level or tone that has waited this long is settled as it stands (14 envelope time constants of
# 9 us, about 1e-6 of a step left), so the benches also print its plain reading for comparison.
SETTLED_WAIT = 130e-6


def load(folder, bench, columns, keys):
    record = read_record(os.path.join(folder, bench + ".txt"), columns)
    times = read_times(os.path.join(folder, bench + ".times"),
                       ["clock_period", "sample_offset", *keys])
    return record, times


def output_samples(record, times, start, stop):
    """Sampled differential and common-mode output over [start, stop)."""
    instants = clock_instants(times["clock_period"], times["sample_offset"], start, stop)
    outp = sample(record["time"], record["v(outp)"], instants)
    outn = sample(record["time"], record["v(outn)"], instants)
    return instants, outp - outn, (outp + outn) / 2


def dc_gains(record, times, prefix, fit_delay=FIT_DELAY):
    """DC gain from the extrapolated levels, and from the last samples where they waited long."""
    segments = []
    for level in ("high", "low"):
        start, stop = times[f"{prefix}{level}_from"], times[f"{prefix}{level}_to"]
        segments.append(output_samples(record, times, start + fit_delay, stop)[1])
    high, low = settled_levels(segments)
    step = times[prefix + "step"]
    waited = min(times[prefix + "high_to"] - times[prefix + "high_from"],
                 times[prefix + "low_to"] - times[prefix + "low_from"])
    waited_gain = (segments[0][-1] - segments[1][-1]) / step if waited >= SETTLED_WAIT else None
    return (high - low) / step, waited_gain


def decibels(ratio, name):
    if not ratio > 0:
        raise MeasureError(f"{name}: ratio {ratio:g} has no decibel value")
    return 20 * np.log10(ratio)


def response(folder):
    windows = [f"dc_{level}_{edge}" for level in ("high", "low") for edge in ("from", "to")]
    tones = [f"{tone}_{key}" for tone in ("tone1", "tone2") for key in ("freq", "from", "to")]
    record, times = load(folder, "response", OUTPUTS, [*windows, "dc_step", *tones, "tone_amplitude"])
    period, amplitude = times["clock_period"], times["tone_amplitude"]

    gain, waited_gain = dc_gains(record, times, "dc_")
    figures = {"dc_gain": gain}
    for tone, name in (("tone1", "gain_25k_db"), ("tone2", "stop_100k_db")):
        frequency, start, stop = (times[f"{tone}_{key}"] for key in ("freq", "from", "to"))
        _, difference, _ = output_samples(record, times, start + FIT_DELAY, stop)
        figures[name] = decibels(abs(tone_phasor(difference, period, frequency)) / amplitude / gain, name)

        # plain reading over the whole periods that follow a long wait
        if waited_gain is not None and stop - start > SETTLED_WAIT:
            last = np.floor((stop - start - SETTLED_WAIT) * frequency + 1e-6) / frequency
            whole_cycles(last, frequency)
            _, difference, _ = output_samples(record, times, stop - last, stop)
            ratio = tone_amplitude(difference, period, frequency) / amplitude / waited_gain
            figures[name.replace("_db", "_waited_db")] = decibels(ratio, name)
    if waited_gain is not None:
        figures["dc_gain_waited"] = waited_gain
    return figures


def dcgain(folder):
    """DC gain from shaped steps, whose small remaining ringing is fitted with the known poles."""
    windows = [f"{level}_{edge}" for level in ("high", "low") for edge in ("from", "to")]
    record, times = load(folder, "dcgain", OUTPUTS, [*windows, "step", "fit_delay", "pole_re", "pole_im"])
    pole = complex(times["pole_re"], times["pole_im"])
    levels, lasts = [], []
    for level in ("high", "low"):
        start, stop = times[level + "_from"], times[level + "_to"]
        _, difference, _ = output_samples(record, times, start + times["fit_delay"], stop)
        levels.append(level_with_poles(difference, pole))
        lasts.append(difference[-1])

    gain = (levels[0] - levels[1]) / times["step"]
    figures = {"dc_gain": gain, "gain_error_pct": (gain - 1) * 100}
    if min(times["high_to"] - times["high_from"], times["low_to"] - times["low_from"]) >= SETTLED_WAIT:
        figures["gain_error_waited_pct"] = ((lasts[0] - lasts[1]) / times["step"] - 1) * 100
    return figures


def wake(folder):
    currents = ["i_ota1", "i_ota2", "i_bias"]
    columns = [*OUTPUTS, "v(vocm)", "v(xdut.vcmi)", "v(xdut.pre)", "i_vdd", "i_dvdd", *currents]
    keys = ["en_rise", "supply", "pd_from", "pd_to", "active_from", "active_to", "final_from", "input_pp"]
    record, times = load(folder, "wake", columns, keys)
    time, period, en_rise = record["time"], times["clock_period"], times["en_rise"]
    supply_current = record["i_vdd"] + record["i_dvdd"]

    # final window of whole periods up to the record end
    final_from = times["final_from"]
    final_to = final_from + period * np.floor((time[-1] - final_from) / period + 1e-6)
    _, _, final_common = output_samples(record, times, final_from, final_to)
    final_common = final_common.mean()

    # Settled from the end of the first period whose average current, and from the first sample
    # whose common mode, stays inside its band to the end of the record, since the ADC sees no
    # earlier sample as settled.
    start = times["sample_offset"] + period * np.floor((en_rise - times["sample_offset"]) / period)
    settled = en_rise
    for name in currents:
        ends, averages = period_averages(time, record[name], period, start, time[-1])
        final = mean_over(time, record[name], final_from, final_to)
        if not final > 0:
            raise MeasureError(f"{name} is {final:g} A at the end, so none of its devices was found")
        settled = max(settled, settled_from(ends, averages, final, 0.02 * abs(final)))
    instants, _, common = output_samples(record, times, en_rise, time[-1])
    settled = max(settled, settled_from(instants, common, final_common, 10e-3))
    if settled > final_from:
        raise MeasureError(f"still settling at {settled:g} s, after final_from")

    # pre-charge pulse
    threshold = times["supply"] / 2
    if record["v(xdut.pre)"][-1] > threshold:
        raise MeasureError("pre is still high at the end of the record")
    pre_time = time_above(time, record["v(xdut.pre)"], threshold, en_rise)

    # power-down feedthrough, from the continuous record where every sample is equal
    _, difference, _ = output_samples(record, times, times["pd_from"], times["pd_to"])
    swing = np.ptp(difference)
    if swing == 0:
        swing = np.ptp(window_values(time, record["v(outp)"] - record["v(outn)"],
                                     times["pd_from"], times["pd_to"])[1])

    return {
        "powerdown_ua": mean_over(time, supply_current, times["pd_from"], times["pd_to"]) * 1e6,
        "active_uw": times["supply"] * mean_over(time, supply_current, times["active_from"],
                                                 times["active_to"]) * 1e6,
        "wake_us": (settled - en_rise) * 1e6,
        "pre_cycles": round(pre_time / period, 2),
        "cm_error_mv": (final_common - mean_over(time, record["v(vocm)"], final_from, final_to)) * 1e3,
        "vcmi_v": mean_over(time, record["v(xdut.vcmi)"], final_from, final_to),
        "feedthrough_db": decibels(swing / times["input_pp"], "feedthrough_db"),
    }


def test_record(folder, bench):
    """A test-pin record and its first three polarity toggles after settle_from."""
    record, times = load(folder, bench, ["v(atest)", "v(polarity)"],
                         ["vref", "cu_units", "k4_units", "settle_from", "ncycles"])
    polarity = record["v(polarity)"]
    toggles = crossings(record["time"], polarity, (polarity.min() + polarity.max()) / 2)
    toggles = toggles[toggles > times["settle_from"]]
    if len(toggles) < 3:
        raise MeasureError(f"{len(toggles)} polarity toggles after settle_from, 3 are needed")
    return record, times, toggles


def expected_step(times):
    """Peak-to-peak test step that the unit capacitor, K4 and the reference set."""
    return 2 * times["cu_units"] / times["k4_units"] * times["vref"]


def tester_reading(record, times, toggles, skip):
    """The tester procedure on the two half-periods between the first three toggles."""
    period, cycles = times["clock_period"], times["ncycles"]
    instants = clock_instants(period, times["sample_offset"], toggles[0], toggles[2])
    if cycles != round(cycles) or len(instants) != 2 * cycles:
        raise MeasureError(f"{len(instants)} clock samples from the first toggle to the third, "
                           f"not twice ncycles = {cycles:g}")
    try:
        return analyse(instants, sample(record["time"], record["v(atest)"], instants), int(cycles), period,
                       skip=skip)
    except TesterError as error:
        raise MeasureError(f"tester: {error}")


def teststep(folder):
    record, times, toggles = test_record(folder, "teststep")
    time, period, offset = record["time"], times["clock_period"], times["sample_offset"]

    # settled levels of the half-periods between the first three toggles
    segments = []
    for begin, end in zip(toggles[:2], toggles[1:3]):
        instants = clock_instants(period, offset, begin + FIT_DELAY, end)
        segments.append(sample(time, record["v(atest)"], instants))
    levels = settled_levels(segments)
    lasts = [segment[-1] for segment in segments]

    expected = expected_step(times)
    step = abs(levels[1] - levels[0])
    figures = {"step_v": step, "step_error_pct": 100 * (step - expected) / expected}
    # toggles come from interpolated crossings, so a 130-cycle half-period may read a little short
    if min(np.diff(toggles[:3])) >= SETTLED_WAIT - period / 2:
        figures["step_error_waited_pct"] = 100 * (abs(lasts[1] - lasts[0]) - expected) / expected

    # Production tester procedure on the same two half-periods, six samples after each toggle left out.
    # At tt the samples still differ from a two-pole response by about 1 mV at the sixth, alike for
    # both directions, so f0 and Q of a rising and a falling half-period split by 1 to 2% and their
    # mean stays within 0.2% for skips from 6 to 15.
    result = tester_reading(record, times, toggles, skip=6)
    figures.update(f0_khz=result.f0_khz, q=result.q, tester_step_v=result.step_v)
    return figures


def otanoise(folder):
    """Shares of the output noise density: the OTA's by role, lewsc_bias's by device."""
    netlist = read_netlist(os.path.join(folder, "run.sp"))
    ota = devices(netlist, "xdut")
    groups = {}
    for device in ota:
        role = ota_roles(ota).get(device.path)
        if role:
            groups.setdefault(f"share_ota_{role}_pct", []).append(device)
    for device in devices(netlist, "xbias"):
        if not device.vector:
            continue
        name = "_".join(part.removeprefix("x") for part in device.path.split(".")[1:])
        groups[f"share_bias_{name}_pct"] = [device]
    if not groups.get("share_ota_pair_pct"):
        raise MeasureError("no input pair in the OTA: no MOS has its gate on inp or inn")

    vectors = {name: ["onoise_" + device.vector for device in group] for name, group in groups.items()}
    vectors["share_mirror_pct"] = ["onoise_n.xmr1.nsg13_lv_nmos", "onoise_n.xmr2.nsg13_lv_nmos"]
    vectors["share_vocm_source_pct"] = ["onoise_rvocm"]
    density = read_times(os.path.join(folder, "otanoise.noise"),
                         ["onoise_spectrum", *(vector for group in vectors.values() for vector in group)])
    total = density["onoise_spectrum"] ** 2
    shares = {name: 100 * sum(density[vector] ** 2 for vector in group) / total
              for name, group in vectors.items()}
    return {"pair_share_pct": shares["share_ota_pair_pct"], **shares,
            "share_other_pct": 100 - sum(shares.values()), "ota_devices": len(ota)}


# At the 100 kHz corner the poles decay by 0.64 a period, so a level or tone is fitted from 3 us on.
FSEL_FIT_DELAY = 3e-6

# The 40 mV test step is nearly settled after a few samples at the 100 kHz corner, so the tester
# leaves out only the first two, which carry the OTAs' slewing.
FSEL_TESTER_SKIP = 2


def fsel(folder):
    """The 100 kHz corner: DC gain, glitch of the mode toggles, tones and power."""
    windows = [f"dc_{level}_{edge}" for level in ("high", "low") for edge in ("from", "to")]
    tones = [f"{tone}_{key}" for tone in ("tone1", "tone2") for key in ("freq", "from", "to")]
    toggles = [f"toggle{index}" for index in range(1, 5)]
    keys = ["supply", *windows, "dc_step", "hold_from", *toggles, "hold_to", *tones, "tone_amplitude"]
    record, times = load(folder, "fsel", [*OUTPUTS, "i_supply"], keys)
    time, period = record["time"], times["clock_period"]

    # DC gain from the two levels, both fitted with one pair of poles; they wait too briefly for a
    # plain reading
    gain, _ = dc_gains(record, times, "dc_", FSEL_FIT_DELAY)
    figures = {"dc_gain": gain, "gain_error_pct": (gain - 1) * 100}

    # tones against that gain; the first tone's own gain is also kept for the model's agreement
    amplitude = times["tone_amplitude"]
    for tone, name in (("tone1", "gain_100k_db"), ("tone2", "stop_400k_db")):
        frequency, start, stop = (times[f"{tone}_{key}"] for key in ("freq", "from", "to"))
        _, difference, _ = output_samples(record, times, start + FSEL_FIT_DELAY, stop)
        tone_gain = abs(tone_phasor(difference, period, frequency)) / amplitude
        figures[name] = decibels(tone_gain / gain, name)
        if tone == "tone1":
            figures["tone_gain_100k"] = tone_gain

    # Mode toggles: the held level is fitted before the first toggle, and every sample from there
    # to the end of the hold is compared with it.
    _, held, _ = output_samples(record, times, times["hold_from"] + FSEL_FIT_DELAY, times["toggle1"])
    level = settled_levels([held])[0]
    ends = [*(times[name] for name in toggles[1:]), times["hold_to"]]
    departures = []
    for start, stop in zip((times[name] for name in toggles), ends):
        _, difference, _ = output_samples(record, times, start, stop)
        departures.append(np.max(np.abs(difference - level)))
    figures["glitch_mv"] = max(departures) * 1e3
    figures.update({f"glitch{index}_mv": value * 1e3 for index, value in enumerate(departures, 1)})

    # supply power over whole periods of the two levels, at fsel = 1
    start = min(times["dc_high_from"], times["dc_low_from"]) + FSEL_FIT_DELAY
    end = max(times["dc_high_to"], times["dc_low_to"])
    stop = start + period * np.floor((end - start) / period + 1e-6)
    figures["active_uw"] = times["supply"] * mean_over(time, record["i_supply"], start, stop) * 1e6
    return figures


def fseltest(folder):
    """Tester procedure on a test record of the 100 kHz corner, against the poles of the units drawn."""
    record, times, toggles = test_record(folder, "fseltest")
    result = tester_reading(record, times, toggles, skip=FSEL_TESTER_SKIP)
    _, f0_hz, q = drawn_poles(1)
    expected = expected_step(times)
    return {"tester_f0_khz": result.f0_khz, "tester_q": result.q, "tester_step_v": result.step_v,
            "tester_f0_error_pct": 100 * (result.f0_khz * 1e3 / f0_hz - 1),
            "tester_q_error_pct": 100 * (result.q / q - 1),
            "tester_step_error_pct": 100 * (result.step_v / expected - 1)}


BENCHES = {"response": response, "dcgain": dcgain, "wake": wake, "teststep": teststep, "otanoise": otanoise,
           "fsel": fsel, "fseltest": fseltest}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    bench = arguments[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("post.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        with np.errstate(divide="raise", invalid="raise", over="raise"):
            figures = BENCHES[bench](folder)
        print_figures(figures)
    except (MeasureError, NetlistError, FloatingPointError) as error:
        print(f"post.py {bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
