import itertools
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

import records

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


class PostTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.run_dir = Path(self.folder.name)

    def write(self, bench, columns, times):
        records.write_record(self.run_dir / f"{bench}.txt", columns)
        records.write_times(self.run_dir / f"{bench}.times", times)

    def post(self, bench):
        return subprocess.run([sys.executable, "benches/post.py", bench], cwd=ROOT,
                              env={**os.environ, "SIGNOFF_DIR": str(self.run_dir)},
                              capture_output=True, text=True)

    def figures(self, bench):
        result = self.post(bench)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = [line.split(" = ") for line in result.stdout.splitlines()]
        return {name: float(value) for name, value in lines}

    def assertFigures(self, bench, expected, tolerance):
        figures = self.figures(bench)
        self.assertEqual(set(figures), set(expected))
        for name, value in expected.items():
            self.assertAlmostEqual(figures[name], value, delta=tolerance.get(name, 1e-4), msg=name)

    def assertFails(self, bench, words):
        result = self.post(bench)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(words, result.stderr)


class ResponseTest(PostTest):
    def setUp(self):
        super().setUp()
        self.columns, self.times = records.response_record(0.98, -3.0, -24.5)

    def test_known_answer(self):
        self.write("response", self.columns, self.times)
        self.assertFigures("response", {"dc_gain": 0.98, "gain_25k_db": -3.0, "stop_100k_db": -24.5},
                           {"dc_gain": 1e-6, "gain_25k_db": 1e-4, "stop_100k_db": 1e-4})

    def test_long_segments_add_the_waited_readings(self):
        columns, times = records.response_record(1.01, -2.8, -23.0, lengths=(140, 140, 170, 150))
        self.write("response", columns, times)
        expected = {"dc_gain": 1.01, "gain_25k_db": -2.8, "stop_100k_db": -23.0}
        self.assertFigures("response", {**expected, **{name.replace("_db", "_waited_db")
                                                      if name != "dc_gain" else "dc_gain_waited": value
                                                      for name, value in expected.items()}},
                           {"gain_25k_db": 1e-4, "stop_100k_db": 1e-4, "gain_25k_waited_db": 1e-4,
                            "stop_100k_waited_db": 1e-4, "dc_gain_waited": 1e-6})

    def test_swapped_outputs_fail(self):
        self.columns["v(outp)"], self.columns["v(outn)"] = self.columns["v(outn)"], self.columns["v(outp)"]
        self.write("response", self.columns, self.times)
        self.assertFails("response", "no decibel value")

    def test_short_segment_fails(self):
        self.times["dc_low_to"] = self.times["dc_low_from"] + 8e-6
        self.write("response", self.columns, self.times)
        self.assertFails("response", "too few for a two-pole fit")

    def test_window_outside_record_fails(self):
        self.times["tone2_to"] = 190e-6
        self.write("response", self.columns, self.times)
        self.assertFails("response", "outside the record")


class DcgainTest(PostTest):
    def setUp(self):
        super().setUp()
        self.write("dcgain", *records.dcgain_record(0.99))
        self.record = self.run_dir / "dcgain.txt"
        self.times = self.run_dir / "dcgain.times"

    def edit(self, path, old, new):
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new, 1))

    def test_known_answer(self):
        self.assertFigures("dcgain", {"dc_gain": 0.99, "gain_error_pct": -1.0}, {"dc_gain": 1e-7})

    def test_unequal_levels_in_both_orders(self):
        # an offset moves both levels alike, so only their difference is the gain
        for gain in (1.003, 0.997):
            with self.subTest(gain=gain):
                columns, times = records.dcgain_record(gain)
                for name in ("v(outp)", "v(outn)"):
                    columns[name] = columns[name] + (0.002 if name == "v(outp)" else -0.002)
                self.write("dcgain", columns, times)
                self.assertAlmostEqual(self.figures("dcgain")["gain_error_pct"], (gain - 1) * 100, delta=1e-4)

    def test_samples_before_the_fit_delay_are_ignored(self):
        # the shaped input's later parts land before fit_delay and follow no two-pole response
        columns, times = records.dcgain_record(0.99)
        for start in (times["high_from"], times["low_from"]):
            early = (columns["time"] > start + 2e-6) & (columns["time"] < start + 5e-6)
            columns["v(outp)"] = columns["v(outp)"] + 0.05 * early
        self.write("dcgain", columns, times)
        self.assertAlmostEqual(self.figures("dcgain")["dc_gain"], 0.99, delta=1e-7)

    def test_long_levels_add_the_waited_reading(self):
        self.write("dcgain", *records.dcgain_record(1.002, lengths=(135, 135)))
        self.assertFigures("dcgain", {"dc_gain": 1.002, "gain_error_pct": 0.2, "gain_error_waited_pct": 0.2},
                           {"dc_gain": 1e-7, "gain_error_pct": 1e-5, "gain_error_waited_pct": 1e-4})

    def test_swapped_outputs(self):
        self.edit(self.record, "v(outp)        v(outn)", "v(outn)        v(outp)")
        self.assertFigures("dcgain", {"dc_gain": -0.99, "gain_error_pct": -199.0}, {"dc_gain": 1e-7})

    def test_swapped_windows(self):
        text = self.times.read_text().replace("high", "swap").replace("low", "high").replace("swap", "low")
        self.times.write_text(text)
        self.assertFigures("dcgain", {"dc_gain": -0.99, "gain_error_pct": -199.0}, {"dc_gain": 1e-7})

    def test_missing_files_fail(self):
        for path in (self.record, self.times):
            with self.subTest(path.name):
                saved = path.read_text()
                path.unlink()
                self.assertFails("dcgain", "cannot read")
                path.write_text(saved)

    def test_missing_column_fails(self):
        self.edit(self.record, "v(outn)", "v(outm)")
        self.assertFails("dcgain", "no column v(outn)")

    def test_non_numeric_record_fails(self):
        lines = self.record.read_text().splitlines()
        lines[40] = lines[40].replace("e-0", "e-0l", 1)
        self.record.write_text("\n".join(lines) + "\n")
        self.assertFails("dcgain", "could not convert")

    def test_non_numeric_times_fails(self):
        self.edit(self.times, "step = 0.6", "step = 0.6V")
        self.assertFails("dcgain", "not a number")

    def test_missing_key_fails(self):
        text = self.times.read_text()
        self.times.write_text("".join(line for line in text.splitlines(keepends=True)
                                      if not line.startswith("low_to")))
        self.assertFails("dcgain", "no low_to")

    def test_truncated_record_fails(self):
        lines = self.record.read_text().splitlines(keepends=True)
        self.record.write_text("".join(lines[:len(lines) * 3 // 4]))
        self.assertFails("dcgain", "outside the record")

    def test_cut_row_fails(self):
        self.record.write_text(self.record.read_text()[:-30])
        self.assertFails("dcgain", "values for 3 columns")

    def test_empty_record_fails(self):
        self.record.write_text("")
        self.assertFails("dcgain", "header")


WAKE_ENDS = {"i_ota1": 12.4e-6, "i_ota2": 13.4e-6, "i_bias": 16.4e-6, "cm": 15.5e-6}
WAKE_FIGURES = {"powerdown_ua": 1.1, "active_uw": 204.0, "wake_us": 7.6, "pre_cycles": 2.5,
                "cm_error_mv": 5.0, "vcmi_v": 0.42, "feedthrough_db": -60.0}


class WakeTest(PostTest):
    def wake(self, ends=WAKE_ENDS, **options):
        self.write("wake", *records.wake_record(ends, **options))

    def test_known_answer(self):
        # The last current is out in the period ending at 16.9 us, so it is settled from the end of
        # the next one; the common mode is out at the sample at 14.9 us and settled from 15.9 us.
        self.wake()
        self.assertFigures("wake", WAKE_FIGURES, {"powerdown_ua": 1e-5, "active_uw": 1e-3})

    def test_latest_criterion_in_each_order(self):
        # A current is last out in the period ending at L when it settles mid-period, and the common
        # mode at the sample L when it settles half a period later; either is settled from L + 1 us.
        lasts = [12.9e-6, 13.9e-6, 14.9e-6, 16.9e-6]
        for order in itertools.permutations(lasts):
            ends = {name: last - 0.5e-6 for name, last in zip(records.WAKE_FINALS, order)}
            ends["cm"] = order[3] + 0.5e-6
            with self.subTest(order=order):
                self.wake(ends)
                self.assertAlmostEqual(self.figures("wake")["wake_us"], 7.6, delta=1e-4)

    def test_unsettled_fails(self):
        self.wake({**WAKE_ENDS, "i_bias": 34.5e-6})
        self.assertFails("wake", "still outside")

    def test_feedthrough_from_record_when_samples_are_equal(self):
        self.wake(feedthrough="switching")
        self.assertAlmostEqual(self.figures("wake")["feedthrough_db"], -55.5630, delta=1e-3)

    def test_no_feedthrough_fails(self):
        self.wake(feedthrough="none")
        self.assertFails("wake", "feedthrough_db")

    def test_pre_high_at_end_fails(self):
        self.wake(pre_low=50e-6)
        self.assertFails("wake", "pre is still high")

    def test_missing_current_fails(self):
        columns, times = records.wake_record(WAKE_ENDS)
        del columns["i_ota2"]
        self.write("wake", columns, times)
        self.assertFails("wake", "no column i_ota2")


# the records' two-pole settling as a continuous-time pair
POLE_S = (np.log(records.RADIUS) + 1j * records.ANGLE) / records.PERIOD
RECORD_F0_KHZ = abs(POLE_S) / (2 * np.pi) / 1e3
RECORD_Q = abs(POLE_S) / (-2 * POLE_S.real)


class TeststepTest(PostTest):
    # The step at the second toggle after settle_from is measured; the others are far out so
    # that a measure of the wrong step shows.
    def write_teststep(self, errors, toggles=(30, 55, 80), **options):
        columns, times = records.teststep_record(errors, toggles, **options)
        times["ncycles"] = toggles[-1] - toggles[-2]
        self.write("teststep", columns, times)

    def test_known_answer(self):
        self.write_teststep([40, -3, 20])
        self.assertFigures("teststep", {"step_v": 0.291, "step_error_pct": -3.0, "tester_step_v": 0.291,
                                        "f0_khz": RECORD_F0_KHZ, "q": RECORD_Q},
                           {"step_v": 1e-6, "step_error_pct": 1e-3, "tester_step_v": 1e-6,
                            "f0_khz": 1e-4, "q": 1e-5})

    def test_record_poles(self):
        # 9 us and 17.7 kHz make the 25 kHz Butterworth pair
        self.assertAlmostEqual(RECORD_F0_KHZ, 25.0202, delta=1e-4)
        self.assertAlmostEqual(RECORD_Q, 0.70743, delta=1e-5)

    def test_both_signs_and_inverted_polarity(self):
        for error in (2.5, -1.5):
            for inverted in (False, True):
                with self.subTest(error=error, inverted=inverted):
                    self.write_teststep([40, error, 20], inverted=inverted)
                    figures = self.figures("teststep")
                    self.assertAlmostEqual(figures["step_error_pct"], error, delta=1e-3)
                    self.assertAlmostEqual(figures["tester_step_v"], 0.3 * (1 + error / 100), delta=1e-6)

    def test_toggle_before_settle_from_is_skipped(self):
        self.write_teststep([30, 40, 1.5, 20], toggles=(3, 30, 55, 80))
        figures = self.figures("teststep")
        self.assertAlmostEqual(figures["step_error_pct"], 1.5, delta=1e-3)
        self.assertAlmostEqual(figures["tester_step_v"], 0.3045, delta=1e-6)

    def test_long_half_periods_add_the_waited_reading(self):
        self.write_teststep([40, 0.8, 20], toggles=(140, 275, 410))
        self.assertFigures("teststep", {"step_v": 0.3024, "step_error_pct": 0.8, "step_error_waited_pct": 0.8,
                                        "tester_step_v": 0.3024, "f0_khz": RECORD_F0_KHZ, "q": RECORD_Q},
                           {"step_v": 1e-6, "step_error_pct": 1e-3, "step_error_waited_pct": 1e-3,
                            "tester_step_v": 1e-6, "f0_khz": 1e-4, "q": 1e-5})

    def test_two_toggles_fail(self):
        self.write_teststep([40, 1], toggles=(30, 55))
        self.assertFails("teststep", "2 polarity toggles after settle_from, 3 are needed")

    def test_flat_polarity_fails(self):
        columns, times = records.teststep_record([1, 40, 20])
        columns["v(polarity)"] = 0 * columns["time"]
        self.write("teststep", columns, {**times, "ncycles": 25})
        self.assertFails("teststep", "0 polarity toggles after settle_from")

    def test_short_half_period_fails(self):
        self.write_teststep([40, 1, 20], toggles=(30, 55, 63))
        self.assertFails("teststep", "too few for a two-pole fit")

    def test_missing_ncycles_fails(self):
        columns, times = records.teststep_record([40, -3, 20])
        self.write("teststep", columns, times)
        self.assertFails("teststep", "no ncycles")

    def test_wrong_ncycles_fails(self):
        for cycles in (24, 26, 25.5):
            with self.subTest(cycles=cycles):
                columns, times = records.teststep_record([40, -3, 20])
                self.write("teststep", columns, {**times, "ncycles": cycles})
                self.assertFails("teststep", "50 clock samples from the first toggle to the third")

    def test_same_direction_fails(self):
        # the steps into both half-periods rise
        self.write_teststep([40, -200, 20])
        self.assertFails("teststep", "tester: half-periods 1 and 2 both step up")

    def test_small_step_fails(self):
        self.write_teststep([40, -80, 20])
        self.assertFails("teststep", "tester: a step of")


# z-domain f0 and Q of the units drawn at fsel = 1 (poles 0.58144 +- 0.26649j)
FSEL_F0_KHZ = 98.679
FSEL_Q = 0.69368


def sampled_pole(f0_khz, q):
    omega = 2 * np.pi * f0_khz * 1e3
    s = omega * (-1 / (2 * q) + 1j * np.sqrt(1 - 1 / (4 * q * q)))
    return np.exp(s * records.PERIOD)


class FselTest(PostTest):
    def write_fsel(self, departures=(0.2e-3, 0.7e-3, 0.4e-3, 0.1e-3), **options):
        columns, times = records.fsel_record(0.997, -3.1, -19.4, sampled_pole(FSEL_F0_KHZ, FSEL_Q), departures,
                                             **options)
        self.write("fsel", columns, times)
        return columns, times

    def test_known_answer(self):
        self.write_fsel()
        self.assertFigures("fsel", {
            "dc_gain": 0.997, "gain_error_pct": -0.3, "gain_100k_db": -3.1, "stop_400k_db": -19.4,
            "glitch_mv": 0.7, "glitch1_mv": 0.2, "glitch2_mv": 0.7, "glitch3_mv": 0.4, "glitch4_mv": 0.1,
            "active_uw": 216.0, "tone_gain_100k": 0.997 * 10 ** (-3.1 / 20)},
            {"dc_gain": 1e-6, "gain_error_pct": 1e-4, "gain_100k_db": 1e-4, "stop_400k_db": 1e-4,
             "glitch_mv": 1e-4, "glitch1_mv": 1e-4, "glitch2_mv": 1e-4, "glitch3_mv": 1e-4, "glitch4_mv": 1e-4,
             "active_uw": 1e-3, "tone_gain_100k": 1e-5})

    def test_largest_departure_in_either_order(self):
        for departures in ((0.9e-3, 0.1e-3, 0.3e-3, 0.2e-3), (0.1e-3, 0.2e-3, 0.3e-3, 0.9e-3),
                           (-0.9e-3, 0.1e-3, 0.3e-3, 0.2e-3)):
            with self.subTest(departures=departures):
                self.write_fsel(departures)
                self.assertAlmostEqual(self.figures("fsel")["glitch_mv"], 0.9, delta=1e-4)

    def test_power_follows_the_current(self):
        self.write_fsel(supply_current=90e-6)
        self.assertAlmostEqual(self.figures("fsel")["active_uw"], 108.0, delta=1e-3)

    def test_missing_toggle_time_fails(self):
        columns, times = self.write_fsel()
        del times["toggle3"]
        self.write("fsel", columns, times)
        self.assertFails("fsel", "no toggle3")

    def test_missing_supply_fails(self):
        columns, times = self.write_fsel()
        del columns["i_supply"]
        self.write("fsel", columns, times)
        self.assertFails("fsel", "no column i_supply")


class FselTestTest(PostTest):
    def write_fseltest(self, f0_scale=1.012, q_scale=0.975, **options):
        pole = sampled_pole(FSEL_F0_KHZ * f0_scale, FSEL_Q * q_scale)
        columns, times = records.fseltest_record(pole, **options)
        self.write("fseltest", columns, times)
        return columns, times

    def test_known_answer(self):
        self.write_fseltest(step_v=0.0412)
        self.assertFigures("fseltest", {
            "tester_f0_khz": FSEL_F0_KHZ * 1.012, "tester_q": FSEL_Q * 0.975, "tester_step_v": 0.0412,
            "tester_f0_error_pct": 1.2, "tester_q_error_pct": -2.5, "tester_step_error_pct": 3.0},
            {"tester_f0_khz": 0.01, "tester_q": 1e-4, "tester_step_v": 1e-6, "tester_f0_error_pct": 0.01,
             "tester_q_error_pct": 0.02, "tester_step_error_pct": 1e-3})

    def test_errors_take_their_sign(self):
        for f0_scale, q_scale in ((0.985, 1.02), (1.018, 0.97)):
            for inverted in (False, True):
                with self.subTest(f0_scale=f0_scale, q_scale=q_scale, inverted=inverted):
                    self.write_fseltest(f0_scale, q_scale, inverted=inverted)
                    figures = self.figures("fseltest")
                    self.assertAlmostEqual(figures["tester_f0_error_pct"], 100 * (f0_scale - 1), delta=0.01)
                    self.assertAlmostEqual(figures["tester_q_error_pct"], 100 * (q_scale - 1), delta=0.02)

    def test_no_toggles_fails(self):
        columns, times = self.write_fseltest()
        columns["v(polarity)"] = 0 * columns["v(polarity)"]
        self.write("fseltest", columns, times)
        self.assertFails("fseltest", "polarity toggles after settle_from")

    def test_wrong_ncycles_fails(self):
        columns, times = self.write_fseltest()
        self.write("fseltest", columns, {**times, "ncycles": 15})
        self.assertFails("fseltest", "not twice ncycles")

class CommandTest(PostTest):
    def test_unknown_bench_fails(self):
        self.assertFails("stability", "usage")


if __name__ == "__main__":
    unittest.main()
