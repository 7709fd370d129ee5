"""Synthetic bench records in the ngspice wrdata layout."""
import numpy as np

PERIOD = 1e-6
OFFSET = 0.9e-6
EDGE = 2e-9
SUPPLY = 1.2

# Switching disturbance that leaves the outputs clean only around the sample
# instant, so a measure that reads the wrong instant or the raw record is off.
GLITCH_PHASES = [0, 0.848, 0.85, 0.95, 0.952, 1]
GLITCH_VALUES = [1, 1, 0, 0, 1, 1]

# unit current spike, mean 0.05 over a period
SPIKE_PHASES = [0, 0.3, 0.35, 0.4, 1]
SPIKE_VALUES = [0, 0, 1, 0, 0]
SPIKE_MEAN = 0.05


def periodic(time, phases, values):
    # rounded so that a corner of the shape lands exactly on its grid point
    phase = np.round(time % PERIOD / PERIOD, 9)
    return np.interp(phase, phases, values)


def glitch(time):
    return periodic(time, GLITCH_PHASES, GLITCH_VALUES)


def ripple(time):
    """Spike of zero mean over every whole period."""
    return periodic(time, SPIKE_PHASES, SPIKE_VALUES) - SPIKE_MEAN


def edge(time, at):
    """0 before at and 1 after, with a 2 ns ramp."""
    return np.clip((time - at) / EDGE, 0, 1)


def time_grid(stop, edges=(), step=50e-9, seed=1):
    """Uneven steps like ngspice's, with a point at every corner of the waveforms."""
    rng = np.random.default_rng(seed)
    points = np.cumsum(step * rng.uniform(0.3, 1.7, int(2 * stop / step)))
    starts = PERIOD * np.arange(np.ceil(stop / PERIOD))
    corners = np.add.outer(starts, PERIOD * np.array(GLITCH_PHASES + SPIKE_PHASES)).ravel()
    edges = np.asarray(edges, dtype=float)
    points = np.concatenate(([0, stop], points, corners, edges, edges + EDGE))
    points = points[(points >= 0) & (points <= stop)]

    # round as numdgt=7 prints, so the values below belong to the written times
    return np.unique([float(f"{point:.7e}") for point in points])


def write_record(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    header = " " + "".join(f"{name:<15}" for name in names)
    np.savetxt(path, table, fmt="%.7e", delimiter="  ", header=header, comments="")


def write_times(path, values):
    with open(path, "w") as file:
        for name, value in values.items():
            file.write(f"{name} = {float(value)!r}\n")


def outputs(difference, common):
    return {"v(outp)": common + difference / 2, "v(outn)": common - difference / 2}


# sampled two-pole settling of the biquad: 9 us envelope, ringing at 17.7 kHz
RADIUS = np.exp(-PERIOD / 9e-6)
ANGLE = 2 * np.pi * 17.7e3 * PERIOD


def settling(count, final, size, phase):
    """count samples of final + a decaying two-pole transient."""
    k = np.arange(count)
    return final + size * RADIUS ** k * np.cos(ANGLE * k + phase)


def held(time, samples):
    """Record whose value at each sample instant k * PERIOD + OFFSET is samples[k]; it moves to the
    next sample at the start of the period, within one edge."""
    index = np.clip(np.floor(time / PERIOD).astype(int), 0, len(samples) - 1)
    ramp = np.clip((time - index * PERIOD) / EDGE, 0, 1)
    return samples[np.maximum(index - 1, 0)] + (samples[index] - samples[np.maximum(index - 1, 0)]) * ramp


def sampled_record(stop, samples, extra_edges=()):
    time = time_grid(stop, [*(PERIOD * np.arange(len(samples))), *extra_edges])
    return time, held(time, samples)


def segments(parts):
    """Concatenated sample runs [(count, function of the sample index)]."""
    return np.concatenate([function(np.arange(count)) for count, function in parts])


def response_record(gain, gain_25k_db, stop_100k_db, amplitude=0.15, lengths=(30, 30, 60, 40)):
    """DC levels of +-amplitude, then the two tones, each segment a settling two-pole response.
    lengths are the segments in clock periods; the record starts with 8 idle periods."""
    starts = 8 + np.cumsum([0, *lengths])
    tones = [(25e3, gain_25k_db, 0.7), (100e3, stop_100k_db, -1.1)]
    omega = [2 * np.pi * frequency * PERIOD for frequency, _, _ in tones]
    parts = [(8, lambda k: 0 * k),
             (lengths[0], lambda k: settling(len(k), gain * amplitude, -gain * amplitude, 0.3)),
             (lengths[1], lambda k: settling(len(k), -gain * amplitude, 0.8 * gain * amplitude, -0.4))]
    for (frequency, decibels, phase), w, count in zip(tones, omega, lengths[2:]):
        size = gain * 10 ** (decibels / 20) * amplitude
        parts.append((count, lambda k, size=size, w=w, phase=phase:
                      size * np.cos(w * k + phase) + settling(len(k), 0, 0.5 * gain * amplitude, 1.0)))
    time, difference = sampled_record(PERIOD * (starts[-1] + 1), segments(parts))

    # switching disturbance around the samples and a common mode
    difference = difference * (1 + 0.5 * glitch(time)) + 0.2 * glitch(time)
    times = {
        "clock_period": PERIOD, "sample_offset": OFFSET,
        "dc_high_from": PERIOD * starts[0], "dc_high_to": PERIOD * starts[1],
        "dc_low_from": PERIOD * starts[1], "dc_low_to": PERIOD * starts[2], "dc_step": 2 * amplitude,
        "tone1_freq": 25e3, "tone1_from": PERIOD * starts[2], "tone1_to": PERIOD * starts[3],
        "tone2_freq": 100e3, "tone2_from": PERIOD * starts[3], "tone2_to": PERIOD * starts[4],
        "tone_amplitude": amplitude,
    }
    return {"time": time, **outputs(difference, 0.6 + 0.05 * glitch(time))}, times


def dcgain_record(gain, level=0.3, lengths=(25, 25)):
    """+level then -level, each a settling two-pole response, after 8 idle periods."""
    starts = 8 + np.cumsum([0, *lengths])
    parts = [(8, lambda k: 0 * k),
             (lengths[0], lambda k: settling(len(k), gain * level, -gain * level, 0.2)),
             (lengths[1], lambda k: settling(len(k), -gain * level, 1.9 * gain * level, -0.5))]
    time, difference = sampled_record(PERIOD * (starts[-1] + 1), segments(parts))
    difference = difference * (1 + 0.5 * glitch(time)) + 0.2 * glitch(time)
    times = {"clock_period": PERIOD, "sample_offset": OFFSET,
             "high_from": PERIOD * starts[0], "high_to": PERIOD * starts[1],
             "low_from": PERIOD * starts[1], "low_to": PERIOD * starts[2], "step": 2 * level,
             "fit_delay": 6 * PERIOD, "pole_re": RADIUS * np.cos(ANGLE), "pole_im": RADIUS * np.sin(ANGLE)}
    return {"time": time, **outputs(difference, 0.6 + 0.05 * glitch(time))}, times


WAKE_TIMES = {
    "clock_period": PERIOD, "sample_offset": OFFSET, "en_rise": 10.3e-6, "supply": SUPPLY,
    "pd_from": 2e-6, "pd_to": 10e-6, "active_from": 35e-6, "active_to": 40e-6,
    "final_from": 30e-6, "input_pp": 0.6,
}
WAKE_FINALS = {"i_ota1": 40e-6, "i_ota2": 35e-6, "i_bias": 10e-6}


def wake_record(deviation_ends, pre_low=12.9e-6, feedthrough="square"):
    """Currents 10% and the output common mode 30 mV off until their deviation_ends."""
    en_rise = WAKE_TIMES["en_rise"]
    time = time_grid(40.5e-6, [en_rise, pre_low, en_rise + 0.1e-6, *deviation_ends.values()])
    on = edge(time, en_rise)
    columns = {"time": time}

    for name, final in WAKE_FINALS.items():
        late = 0.1 * (1 - edge(time, deviation_ends[name]))
        columns[name] = on * final * (1 + late + 4 * ripple(time)) + (1 - on) * 1e-9
    columns["i_vdd"] = (1 - on) * (0.8e-6 + 2e-6 * ripple(time)) + on * (150e-6 + 100e-6 * ripple(time))
    columns["i_dvdd"] = (1 - on) * 0.3e-6 + on * 20e-6

    # power-down output, +-0.3 mV at the samples and 1 mV of switching between them
    held = 0.3e-3 * (1 - 2 * (np.floor(time / PERIOD) % 2)) if feedthrough == "square" else 0 * time
    switching = 0 * time if feedthrough == "none" else 1e-3 * glitch(time)
    difference = (1 - on) * (held + switching)
    common = on * (0.605 + 0.03 * (1 - edge(time, deviation_ends["cm"])) + 0.05 * glitch(time))
    columns.update(outputs(difference, common))

    columns["v(vocm)"] = 0.6 + 0.02 * ripple(time)
    columns["v(xdut.vcmi)"] = 0.42 + 0.02 * ripple(time)
    columns["v(xdut.pre)"] = SUPPLY * (edge(time, en_rise + 0.1e-6) - edge(time, pre_low))
    columns["v(en)"] = SUPPLY * on
    return columns, dict(WAKE_TIMES)


TESTSTEP_TIMES = {
    "clock_period": PERIOD, "sample_offset": OFFSET, "vref": 0.6, "cu_units": 1, "k4_units": 4,
    "settle_from": 6e-6,
}


def teststep_record(errors_pct, toggles=(30, 55, 80), inverted=False):
    """atest settling to a new level at each polarity toggle (given in clock periods; the toggle
    follows the rising edge by 3 ns); each step is 0.3 V times (1 + error) and alternates in sign."""
    levels = [0.2]
    for index, error in enumerate(errors_pct):
        levels.append(levels[-1] + (-1) ** index * 0.3 * (1 + error / 100))
    bounds = [0, *toggles, toggles[-1] + 5]
    parts = [(stop - start, lambda k, a=levels[index], b=levels[index - 1] if index else 0.45:
              settling(len(k), a, b - a, 0.1)) for index, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:]))]
    instants = [PERIOD * toggle + 3e-9 for toggle in toggles]
    time, atest = sampled_record(PERIOD * bounds[-1], segments(parts), [*instants])
    polarity = SUPPLY * sum((-1) ** index * edge(time, instant) for index, instant in enumerate(instants))
    if inverted:
        polarity = SUPPLY - polarity
    atest = atest * (1 + 0.5 * glitch(time))
    return {"time": time, "v(atest)": atest, "v(polarity)": polarity}, dict(TESTSTEP_TIMES)



def pole_settling(count, final, size, pole):
    """count samples of final + size Re(pole^k), a sampled two-pole step."""
    return final + size * (complex(pole) ** np.arange(count)).real


def fsel_record(gain, gain_100k_db, stop_400k_db, pole, departures, supply_current=180e-6):
    """The fsel bench after 8 idle periods: two DC levels of +-0.3 V, a held +0.15 V with four
    toggles, each window carrying its departure (V) in one sample, and the two tones; every segment
    settles as a two-pole response."""
    level, amplitude = 0.3, 0.15
    hold = [18, 8, 5, 8, 5]
    starts = 8 + np.cumsum([0, 11, 11, sum(hold), 16, 15])
    hold_samples = pole_settling(sum(hold), gain * level / 2, -1.5 * gain * level, 0.5 * pole)
    for index, departure in enumerate(departures):
        hold_samples[sum(hold[:index + 1]) + 2] += departure
    parts = [(8, lambda k: 0 * k),
             (11, lambda k: pole_settling(len(k), gain * level, -0.5 * gain * level, pole)),
             (11, lambda k: pole_settling(len(k), -gain * level, 1.9 * gain * level, pole)),
             (sum(hold), lambda k: hold_samples)]
    for frequency, decibels, phase, count in ((100e3, gain_100k_db, 0.7, 16), (400e3, stop_400k_db, -1.1, 15)):
        size = gain * 10 ** (decibels / 20) * amplitude
        w = 2 * np.pi * frequency * PERIOD
        parts.append((count, lambda k, size=size, w=w, phase=phase:
                      size * np.cos(w * k + phase) + pole_settling(len(k), 0, 0.4 * gain * amplitude, pole)))
    time, difference = sampled_record(PERIOD * starts[-1], segments(parts))

    toggles = [PERIOD * (starts[2] + sum(hold[:index + 1])) for index in range(4)]
    times = {"clock_period": PERIOD, "sample_offset": OFFSET, "supply": SUPPLY,
             "dc_high_from": PERIOD * starts[0], "dc_high_to": PERIOD * starts[1],
             "dc_low_from": PERIOD * starts[1], "dc_low_to": PERIOD * starts[2], "dc_step": 2 * level,
             "hold_from": PERIOD * starts[2], **{f"toggle{index}": value for index, value in enumerate(toggles, 1)},
             "hold_to": PERIOD * starts[3], "tone_amplitude": amplitude,
             "tone1_freq": 100e3, "tone1_from": PERIOD * starts[3], "tone1_to": PERIOD * starts[4],
             "tone2_freq": 400e3, "tone2_from": PERIOD * starts[4], "tone2_to": PERIOD * starts[5]}
    columns = {"time": time, **outputs(difference * (1 + 0.5 * glitch(time)) + 0.2 * glitch(time),
                                       0.6 + 0.05 * glitch(time)),
               "i_supply": supply_current * (1 + 3 * ripple(time))}
    return columns, times


FSELTEST_TIMES = {"clock_period": PERIOD, "sample_offset": OFFSET, "vref": 0.3, "cu_units": 1, "k4_units": 15,
                  "settle_from": 6e-6, "ncycles": 16}


def fseltest_record(pole, step_v=0.04, toggles=(20, 36, 52), inverted=False):
    """atest of the 100 kHz corner: a step of step_v at each polarity toggle, settling with pole."""
    levels = [0.6 + step_v / 2 * (-1) ** index for index in range(len(toggles) + 1)]
    bounds = [0, *toggles, toggles[-1] + 3]
    atest = np.concatenate([pole_settling(stop - start, levels[index], levels[index - 1] - levels[index]
                                          if index else 0, pole)
                            for index, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:]))])
    instants = [PERIOD * toggle + 3e-9 for toggle in toggles]
    time, atest = sampled_record(PERIOD * bounds[-1], atest, instants)
    polarity = SUPPLY * sum((-1) ** index * edge(time, instant) for index, instant in enumerate(instants))
    if inverted:
        polarity = SUPPLY - polarity
    return {"time": time, "v(atest)": atest * (1 + 0.5 * glitch(time)), "v(polarity)": polarity}, dict(FSELTEST_TIMES)
