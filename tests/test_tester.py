import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tester.lewsc_tester import TesterError, analyse, read_record  # noqa: E402

PERIOD = 1e-6
START = 44.998e-6
OFFSET = 0.6


def expm(matrix):
    """Matrix exponential by scaling and squaring a Taylor series."""
    squarings = max(0, int(np.ceil(np.log2(np.abs(matrix).sum() + 1e-300))) + 4)
    scaled = matrix / 2 ** squarings
    result = term = np.eye(len(matrix))
    for n in range(1, 20):
        term = term @ scaled / n
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def biquad_record(f0, q, steps, cycles, dropped=1):
    """Samples once per period of w0^2/(s^2 + s w0/q + w0^2) driven by an input that moves by each of
    steps in turn, every cycles periods, from rest at OFFSET. The first dropped half-periods are left out,
    so the record starts from whatever state they leave."""
    omega = 2 * np.pi * f0
    system = omega * np.array([[0.0, 1.0], [-1.0, -1.0 / q]])
    transition = expm(system * PERIOD)
    state, level, samples = np.array([OFFSET, 0.0]), OFFSET, []
    for step in steps:
        level += step
        rest = np.array([level, 0.0])
        for _ in range(cycles):
            state = rest + transition @ (state - rest)
            samples.append(state[0])
    voltages = np.array(samples[dropped * cycles:])
    return START + PERIOD * np.arange(len(voltages)), voltages


def expected(f0, q, steps, dropped=1):
    return {"f0_khz": f0 / 1e3, "q": q, "steps": list(steps[dropped + 1:]),
            "levels": list(OFFSET + np.cumsum(steps)[dropped:])}


class ReadingTest(unittest.TestCase):
    def assertResult(self, result, answer, tolerance=1e-4):
        self.assertAlmostEqual(result.f0_khz / answer["f0_khz"], 1, delta=tolerance)
        self.assertAlmostEqual(result.q / answer["q"], 1, delta=tolerance)
        size = np.mean(np.abs(answer["steps"]))
        self.assertAlmostEqual(result.step_v / size, 1, delta=tolerance)
        for got, want in zip(result.steps, answer["steps"], strict=True):
            self.assertAlmostEqual(got, want, delta=tolerance * size)
        for half, level in zip(result.half_periods, answer["levels"], strict=True):
            self.assertAlmostEqual(half.level, level, delta=tolerance * size)
            self.assertAlmostEqual(half.f0 / 1e3 / answer["f0_khz"], 1, delta=tolerance)
            self.assertAlmostEqual(half.q / answer["q"], 1, delta=tolerance)


class KnownAnswerTest(ReadingTest):
    def test_grid(self):
        for f0 in (15e3, 23.8e3, 40e3):
            for q in (0.5, 0.74, 1.0):
                for cycles in (40, 100):
                    for size in (0.15, -0.15):
                        steps = [size, -size, size, -size, size]
                        with self.subTest(f0=f0, q=q, cycles=cycles, size=size):
                            result = analyse(*biquad_record(f0, q, steps, cycles), cycles, PERIOD)
                            self.assertResult(result, expected(f0, q, steps))

    def test_unequal_steps_in_both_orders(self):
        # levels drift by 10 mV a toggle, so the mean is of the magnitudes, not of a signed sum
        for first in (0.16, -0.14):
            steps = [first, -first + 0.01, first + 0.01, -first + 0.01]
            with self.subTest(first=first):
                result = analyse(*biquad_record(25e3, 0.7, steps, 40), 40, PERIOD)
                self.assertResult(result, expected(25e3, 0.7, steps))

    def test_skip_leaves_out_the_toggle_disturbance(self):
        # a kick that decays within a few samples after each toggle, as the test pin shows
        steps = [0.15, -0.15, 0.15, -0.15]
        times, voltages = biquad_record(23.8e3, 0.74, steps, 40)
        kick = 0.05 * np.exp(-np.arange(40) / 1.5)
        kick[6:] = 0
        voltages = voltages + np.tile(kick, 3)
        self.assertResult(analyse(times, voltages, 40, PERIOD, skip=6), expected(23.8e3, 0.74, steps))
        plain = analyse(times, voltages, 40, PERIOD)
        self.assertGreater(abs(plain.f0_khz / 23.8 - 1), 0.05)

    def test_noise(self):
        # 0.1 mV rms on 150 mV steps, seeded; over 200 seeds f0 spread by 0.3% rms and Q by 0.1%
        steps = [0.15, -0.15, 0.15, -0.15, 0.15]
        times, voltages = biquad_record(23.8e3, 0.74, steps, 40)
        voltages = voltages + 0.1e-3 * np.random.default_rng(7).standard_normal(len(voltages))
        result = analyse(times, voltages, 40, PERIOD, skip=6)
        self.assertAlmostEqual(result.f0_khz / 23.8, 1, delta=0.01)
        self.assertAlmostEqual(result.q / 0.74, 1, delta=0.005)
        self.assertAlmostEqual(result.step_v / 0.15, 1, delta=0.002)

    def test_clock_period_scales_f0(self):
        times, voltages = biquad_record(20e3, 0.8, [0.15, -0.15, 0.15], 40)
        result = analyse(2 * times, voltages, 40, 2 * PERIOD)
        self.assertAlmostEqual(result.f0_khz / 10, 1, delta=1e-4)
        self.assertAlmostEqual(result.q / 0.8, 1, delta=1e-4)


# the charger corner (fsel = 1): the units drawn give 98.68 kHz and Q = 0.694, and the step is
# 40 mV peak to peak, read at N = 16
CHARGER_F0 = 98.68e3
CHARGER_Q = 0.694


class ChargerCornerTest(ReadingTest):
    def assertReads(self, f0, q, steps, skip, tolerance=1e-6):
        result = analyse(*biquad_record(f0, q, steps, 16), 16, PERIOD, skip)
        self.assertResult(result, expected(f0, q, steps), tolerance)
        return result

    def test_both_polarities_and_skips(self):
        for size in (0.02, -0.02):
            for skip in (0, 4, 8):
                with self.subTest(size=size, skip=skip):
                    self.assertReads(CHARGER_F0, CHARGER_Q, [size, -size, size, -size, size], skip)

    def test_other_corners_read_as_they_are(self):
        # half and double the corner, and a lower Q, so a reading fixed near the design would fail
        for f0, q in ((CHARGER_F0 / 2, CHARGER_Q), (2 * CHARGER_F0, CHARGER_Q), (CHARGER_F0, 0.55)):
            with self.subTest(f0=f0, q=q):
                self.assertReads(f0, q, [0.02, -0.02, 0.02, -0.02], 4)

    def test_unequal_steps_in_both_orders(self):
        for first in (0.021, -0.019):
            steps = [first, -first + 0.002, first + 0.002, -first + 0.002]
            with self.subTest(first=first):
                self.assertReads(CHARGER_F0, CHARGER_Q, steps, 4)

    def test_small_noise(self):
        # 2 uV rms on 40 mV steps, seeded
        times, voltages = biquad_record(CHARGER_F0, CHARGER_Q, [0.02, -0.02, 0.02, -0.02, 0.02], 16)
        voltages = voltages + 2e-6 * np.random.default_rng(7).standard_normal(len(voltages))
        result = analyse(times, voltages, 16, PERIOD, skip=4)
        self.assertAlmostEqual(result.f0_khz / 98.68, 1, delta=0.01)
        self.assertAlmostEqual(result.q / 0.694, 1, delta=0.01)

    def test_records_that_must_fail(self):
        times, voltages = biquad_record(CHARGER_F0, CHARGER_Q, [0.02, -0.02, 0.02, -0.02, 0.02], 16)
        with self.assertRaisesRegex(TesterError, "16 samples per half-period less 9 skipped leave 7"):
            analyse(times, voltages, 16, PERIOD, skip=9)
        with self.assertRaisesRegex(TesterError, "not two or more whole half-periods"):
            analyse(times, voltages, 15, PERIOD, skip=4)
        with self.assertRaisesRegex(TesterError, "not two or more whole half-periods"):
            analyse(times[:16], voltages[:16], 16, PERIOD, skip=4)
        missed = biquad_record(CHARGER_F0, CHARGER_Q, [0.02, -0.02, -0.02, 0.02, -0.02], 16)
        with self.assertRaisesRegex(TesterError, "polarity does not alternate"):
            analyse(*missed, 16, PERIOD, skip=4)


class RejectTest(unittest.TestCase):
    def setUp(self):
        self.times, self.voltages = biquad_record(23.8e3, 0.74, [0.15, -0.15, 0.15, -0.15, 0.15], 40)

    def assertRejects(self, words, times=None, voltages=None, cycles=40, period=PERIOD, skip=6):
        times = self.times if times is None else times
        voltages = self.voltages if voltages is None else voltages
        with self.assertRaises(TesterError) as caught:
            analyse(times, voltages, cycles, period, skip)
        self.assertIn(words, str(caught.exception))

    def test_swapped_polarity(self):
        for steps in ([0.15, -0.15, -0.15, 0.15, -0.15], [0.15, -0.15, 0.15, 0.15, -0.15],
                      [0.15, -0.15, 0.15, -0.15, -0.15]):
            with self.subTest(steps=steps):
                times, voltages = biquad_record(23.8e3, 0.74, steps, 40)
                self.assertRejects("polarity does not alternate", times, voltages)

    def test_small_step(self):
        for steps in ([0.15, -0.15, 0.03, -0.15, 0.15], [0.15, -0.03, 0.15, -0.15, 0.15]):
            with self.subTest(steps=steps):
                times, voltages = biquad_record(23.8e3, 0.74, steps, 40)
                self.assertRejects("much smaller", times, voltages)

    def test_truncated(self):
        for count in (159, 121, 40, 0):
            with self.subTest(count=count):
                self.assertRejects("not two or more whole half-periods", self.times[:count], self.voltages[:count])

    def test_too_short_for_a_fit(self):
        times, voltages = biquad_record(23.8e3, 0.74, [0.15, -0.15, 0.15], 13)
        self.assertRejects("a half-period fit needs 8", times, voltages, cycles=13)
        analyse(times, voltages, 13, PERIOD, skip=5)

    def test_not_finite(self):
        for name in ("times", "voltages"):
            values = {"times": self.times.copy(), "voltages": self.voltages.copy()}
            values[name][70] = np.nan
            with self.subTest(name):
                self.assertRejects("not finite", **values)

    def test_time_not_increasing(self):
        times = self.times.copy()
        times[50], times[51] = times[51], times[50]
        self.assertRejects("time does not increase after sample 50", times)

    def test_spacing(self):
        # a sample lost inside the record, or the wrong clock period given
        times = np.delete(self.times, 30)
        voltages = np.delete(self.voltages, 30)
        self.assertRejects("samples 29 and 30 are 2e-06 s apart", np.append(times, times[-1] + PERIOD),
                           np.append(voltages, voltages[-1]))
        self.assertRejects("not the clock period", period=2 * PERIOD)
        self.assertRejects("not the clock period", times=self.times * 1.002)

    def test_bad_arguments(self):
        self.assertRejects("not a whole number", cycles=40.0)
        self.assertRejects("not a positive time", period=0.0)
        self.assertRejects("skip is -1", skip=-1)

    def test_flat_record(self):
        self.assertRejects("no two-pole transient", voltages=np.full(len(self.times), 0.6))


class CommandTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.path = Path(folder.name) / "record.txt"

    def run_tester(self, *options):
        return subprocess.run([sys.executable, str(ROOT / "tester" / "lewsc_tester.py"), str(self.path),
                               "--cycles", "40", "--clock-period", "1e-6", *options],
                              capture_output=True, text=True)

    def write(self, times, voltages, comment="# atest, one sample per clock\n"):
        lines = [f"{time:.7e} {voltage:.7e}  # sample\n" if index == 3 else f"{time:.7e} {voltage:.7e}\n"
                 for index, (time, voltage) in enumerate(zip(times, voltages))]
        self.path.write_text(comment + "\n" + "".join(lines))

    def test_figures(self):
        steps = [0.15, -0.15, 0.15, -0.15]
        self.write(*biquad_record(23.8e3, 0.74, steps, 40))
        result = self.run_tester("--skip", "6")
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
        self.assertEqual(set(figures) - {f"{name}_{number}{unit}" for number in (1, 2, 3)
                                         for name, unit in (("level", "_v"), ("f0", "_khz"), ("q", ""))},
                         {"step_v", "f0_khz", "q", "half_periods", "step_1_v", "step_2_v"})
        # the record holds seven digits
        self.assertAlmostEqual(figures["f0_khz"], 23.8, delta=1e-3)
        self.assertAlmostEqual(figures["q"], 0.74, delta=1e-4)
        self.assertAlmostEqual(figures["step_v"], 0.15, delta=1e-5)
        self.assertAlmostEqual(figures["step_1_v"], 0.15, delta=1e-5)
        self.assertAlmostEqual(figures["step_2_v"], -0.15, delta=1e-5)
        self.assertEqual(figures["half_periods"], 3)

    def test_garbled_file_fails(self):
        times, voltages = biquad_record(23.8e3, 0.74, [0.15, -0.15, 0.15], 40)
        self.write(times, voltages)
        text = self.path.read_text()
        lines = text.splitlines(keepends=True)
        for garbled, words in ((text.replace("e-05", "e-0S", 1), "could not convert"),
                               ("".join(lines[:30] + [lines[30].replace("\n", " 0.1\n")] + lines[31:]),
                                ":31: 3 values, expected time and voltage"),
                               (text.replace(f"{voltages[20]:.7e}", "nan"), "not finite"),
                               (text[:text.rindex(" ")], "1 values, expected time and voltage"),
                               ("# nothing\n", "no samples")):
            with self.subTest(words):
                self.path.write_text(garbled)
                result = self.run_tester()
                self.assertEqual(result.returncode, 1)
                self.assertEqual(result.stdout, "")
                self.assertIn(words, result.stderr)

    def test_charger_corner_record(self):
        self.write(*biquad_record(CHARGER_F0, CHARGER_Q, [0.02, -0.02, 0.02, -0.02], 16))
        result = subprocess.run([sys.executable, str(ROOT / "tester" / "lewsc_tester.py"), str(self.path),
                                 "--cycles", "16", "--clock-period", "1e-6", "--skip", "4"],
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
        # the record holds seven digits
        self.assertAlmostEqual(figures["f0_khz"], 98.68, delta=0.05)
        self.assertAlmostEqual(figures["q"], 0.694, delta=0.001)
        self.assertAlmostEqual(figures["step_v"], 0.02, delta=1e-5)
        self.assertEqual(figures["half_periods"], 3)

    def test_missing_file_fails(self):
        result = self.run_tester()
        self.assertEqual(result.returncode, 1)
        self.assertIn("cannot read", result.stderr)

    def test_read_record_skips_comments(self):
        self.write([1e-6, 2e-6], [0.5, 0.6])
        times, voltages = read_record(self.path)
        self.assertEqual(list(times), [1e-6, 2e-6])
        self.assertEqual(list(voltages), [0.5, 0.6])


if __name__ == "__main__":
    unittest.main()
