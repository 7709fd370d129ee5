import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from measure import (MeasureError, clock_instants, crossings, level_with_poles, mean_over,  # noqa: E402
                     period_averages, read_record, read_times, sample, settled_from,
                     settled_level, time_above, tone_amplitude, tone_phasor, whole_cycles)

CASES = Path(__file__).resolve().parent / "cases"


class FileTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, text):
        path = Path(self.folder.name) / "record.txt"
        path.write_text(text)
        return path


class ReadRecordTest(FileTest):
    def test_ngspice_layout(self):
        record = read_record(CASES / "dcgain.txt", ["v(outp)", "v(outn)"])
        self.assertEqual(len(record["time"]), 16)
        self.assertEqual(record["time"][-1], 13e-6)
        self.assertEqual(record["v(outn)"][2], 0.4515)

    def test_columns_by_name(self):
        path = self.write(" time b a\n 0 1 2\n 1e-6 3 4\n")
        record = read_record(path, ["a", "b"])
        self.assertEqual(list(record["a"]), [2, 4])
        self.assertEqual(list(record["b"]), [1, 3])

    def test_bad_records_fail(self):
        cases = {
            "no column a": " time b\n 0 1\n 1 2\n",
            "header": " v(a) time\n 0 1\n 1 2\n",
            "not a number": " time a\n 0 1\n 1 2.0e-0x\n",
            "cut row": " time a\n 0 1\n 1 2\n 2\n",
            "single row": " time a\n 0 1\n",
            "empty": "",
            "not finite": " time a\n 0 1\n 1 nan\n",
            "backwards": " time a\n 0 1\n 2 2\n 1 3\n",
            "twice": " time a a\n 0 1 1\n 1 2 2\n",
        }
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(MeasureError):
                read_record(self.write(text), ["a"])

    def test_missing_file_fails(self):
        with self.assertRaises(MeasureError):
            read_record(Path(self.folder.name) / "absent.txt", [])


class ReadTimesTest(FileTest):
    def test_values(self):
        times = read_times(CASES / "dcgain.times", ["clock_period", "step"])
        self.assertEqual(times["clock_period"], 1e-6)
        self.assertEqual(times["step"], 0.6)

    def test_bad_times_fail(self):
        cases = {
            "missing key": "clock_period = 1e-6\n",
            "not a number": "clock_period = 1e-6\nstep = 0.6V\n",
            "no equals": "clock_period 1e-6\nstep = 0.6\n",
            "twice": "clock_period = 1e-6\nstep = 0.6\nstep = 0.5\n",
            "not finite": "clock_period = 1e-6\nstep = inf\n",
        }
        for name, text in cases.items():
            with self.subTest(name), self.assertRaises(MeasureError):
                read_times(self.write(text), ["clock_period", "step"])


class SamplingTest(unittest.TestCase):
    def test_clock_instants_hold_start_not_stop(self):
        instants = clock_instants(1e-6, 0.9e-6, 2.9e-6, 5.9e-6)
        np.testing.assert_allclose(instants, [2.9e-6, 3.9e-6, 4.9e-6], rtol=1e-12)

    def test_empty_window_fails(self):
        with self.assertRaises(MeasureError):
            clock_instants(1e-6, 0.9e-6, 3.0e-6, 3.8e-6)

    def test_sample_interpolates(self):
        time = np.array([0, 0.3, 0.35, 1.0, 2.0])
        values = 5 * time - 1
        np.testing.assert_allclose(sample(time, values, [0.32, 1.5]), [0.6, 6.5])

    def test_sample_outside_record_fails(self):
        with self.assertRaises(MeasureError):
            sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [0.5, 1.5])


class MeanTest(unittest.TestCase):
    def test_time_weighted_mean(self):
        # dense points early would pull a plain mean of the points low
        time = np.array([0, 0.1, 0.15, 0.17, 0.21, 0.22, 0.5, 1.0])
        self.assertAlmostEqual(mean_over(time, 3 * time + 1, 0.2, 0.9), 2.65, places=12)

    def test_window_outside_record_fails(self):
        time = np.array([0.0, 1.0])
        for start, stop in ((-0.1, 0.5), (0.5, 1.1), (0.6, 0.4)):
            with self.subTest(start=start, stop=stop), self.assertRaises(MeasureError):
                mean_over(time, time, start, stop)

    def test_period_averages(self):
        # staircase 1, 2, 3 with a spike of area 0.2 inside each period
        time = np.array([0, 0.999, 1, 1.4, 1.5, 1.6, 1.999, 2, 2.999, 3, 3.5])
        values = np.array([1, 1, 2, 2, 4, 2, 2, 3, 3, 4, 4.0])
        ends, averages = period_averages(time, values, 1.0, 0.9995, 3.5)
        np.testing.assert_allclose(ends, [1.9995, 2.9995])
        np.testing.assert_allclose(averages, [2.2, 3.0], rtol=1e-12)


class ToneTest(unittest.TestCase):
    def test_amplitude_of_one_tone_among_two(self):
        period = 1e-6
        instants = period * np.arange(120)
        samples = (0.5 + 0.123 * np.sin(2 * np.pi * 25e3 * instants + 0.4)
                   + 0.2 * np.cos(2 * np.pi * 100e3 * instants))
        self.assertAlmostEqual(tone_amplitude(samples, period, 25e3), 0.123, places=12)
        self.assertAlmostEqual(tone_amplitude(samples, period, 100e3), 0.2, places=12)

    def test_not_whole_periods_fail(self):
        with self.assertRaises(MeasureError):
            tone_amplitude(np.zeros(121), 1e-6, 25e3)
        with self.assertRaises(MeasureError):
            whole_cycles(79.5e-6, 25e3)
        with self.assertRaises(MeasureError):
            whole_cycles(20e-6, 25e3)
        self.assertEqual(whole_cycles(80e-6, 25e3), 2)


class SettledFromTest(unittest.TestCase):
    def test_first_instant_that_stays_inside_from_either_side(self):
        instants = np.arange(7.0)
        for sign in (1, -1):
            with self.subTest(sign=sign):
                values = sign * np.array([5, -1, 0.01, 0.5, 0.01, -0.01, 0.005])
                self.assertEqual(settled_from(instants, values, 0, 0.02), 4)
                self.assertEqual(settled_from(instants, values + 1, 1, 0.02), 4)

    def test_inside_from_the_start(self):
        self.assertEqual(settled_from(np.arange(2.0, 5.0), np.zeros(3), 0, 0.02), 2)

    def test_outside_at_the_end_fails(self):
        with self.assertRaises(MeasureError):
            settled_from(np.arange(4.0), np.array([0, 0, 0, 0.1]), 0, 0.02)


def two_pole(count, final, size, phase, radius=np.exp(-1 / 9), angle=2 * np.pi * 0.0177):
    k = np.arange(count)
    return final + size * radius ** k * np.cos(angle * k + phase)


class SettledLevelTest(unittest.TestCase):
    def test_final_value_of_a_ringing_record(self):
        for final, size in ((0.3, -0.3), (-0.2947, 0.61), (0.0012, 0.002)):
            with self.subTest(final=final, size=size):
                samples = two_pole(18, final, size, 0.4)
                self.assertGreater(abs(samples[-1] - final), 1e-3 * abs(size))
                self.assertAlmostEqual(settled_level(samples), final, delta=1e-9)

    def test_single_pole_and_flat_records(self):
        self.assertAlmostEqual(settled_level(0.25 - 0.1 * 0.7 ** np.arange(12)), 0.25, delta=1e-12)
        self.assertAlmostEqual(settled_level(np.full(10, -0.125)), -0.125, delta=1e-15)

    def test_growing_record_fails(self):
        with self.assertRaises(MeasureError):
            settled_level(two_pole(20, 0.1, 0.01, 0, radius=1.05))

    def test_too_few_samples_fail(self):
        with self.assertRaises(MeasureError):
            settled_level(two_pole(7, 0.3, -0.3, 0))


class LevelWithPolesTest(unittest.TestCase):
    POLE = np.exp(-1 / 9) * np.exp(2j * np.pi * 0.0177)

    def test_final_value_of_a_ringing_record(self):
        for final, size, phase in ((0.3, -4e-5, 0.4), (-0.2947, 8e-5, 2.0), (0.0, 0.3, -1.0)):
            with self.subTest(final=final, size=size):
                samples = two_pole(10, final, size, phase)
                self.assertAlmostEqual(level_with_poles(samples, self.POLE), final, delta=1e-12)

    def test_slightly_wrong_pole_leaves_a_small_error(self):
        # a 1% error in the ring angle on a 40 uV residual costs well under a microvolt
        samples = two_pole(10, 0.3, -4e-5, 0.4)
        wrong = abs(self.POLE) * np.exp(1.01j * np.angle(self.POLE))
        self.assertAlmostEqual(level_with_poles(samples, wrong), 0.3, delta=1e-6)

    def test_growing_pole_fails(self):
        with self.assertRaises(MeasureError):
            level_with_poles(np.zeros(10), 1.01 * np.exp(0.1j))

    def test_too_few_samples_fail(self):
        with self.assertRaises(MeasureError):
            level_with_poles(two_pole(5, 0.3, -4e-5, 0), self.POLE)


class TonePhasorTest(unittest.TestCase):
    def test_steady_state_under_a_transient(self):
        period = 1e-6
        for frequency, amplitude, phase in ((25e3, 0.106, 0.7), (100e3, 0.0094, -1.1), (25e3, 0.2, 3.0)):
            with self.subTest(frequency=frequency):
                k = np.arange(45)
                samples = (amplitude * np.cos(2 * np.pi * frequency * period * k + phase)
                           + two_pole(45, 0.003, 0.08, 1.0))
                phasor = tone_phasor(samples, period, frequency)
                self.assertAlmostEqual(abs(phasor), amplitude, delta=1e-9)
                self.assertAlmostEqual(np.angle(phasor), phase, delta=1e-7)

    def test_frequency_above_half_the_rate_fails(self):
        with self.assertRaises(MeasureError):
            tone_phasor(np.zeros(40), 1e-6, 600e3)


class CrossingTest(unittest.TestCase):
    def test_rising_and_falling_crossings(self):
        time = np.array([0, 1, 2, 3, 4.0])
        values = np.array([0, 0, 1, 1, 0.0])
        np.testing.assert_allclose(crossings(time, values, 0.25), [1.25, 3.75])

    def test_time_above(self):
        time = np.array([0, 1, 2, 5, 6, 8.0])
        values = np.array([0, 0, 1, 1, 0, 0.0])
        self.assertAlmostEqual(time_above(time, values, 0.5, 0), 4.0)
        self.assertAlmostEqual(time_above(time, values, 0.5, 3), 2.5)
        self.assertAlmostEqual(time_above(time, values, 0.9, 0), 3.2)


if __name__ == "__main__":
    unittest.main()
