import os
import sys
import tempfile
import unittest
from dataclasses import replace

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import lewsc_model as model  # noqa: E402
import model as bench  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQUENCIES = [100.0, 2.5e3, 10e3, 25e3, 60e3, 100e3, 300e3]

# a corner of plausible block results, close to what the blocks give at tt
TYPICAL = model.Parameters(
    unit_f=151.6e-15, inverse=(1 / 1500, 0.0, 4e-3), tau_s=(10e-9, 20e-9),
    ron_volts=(0.2, 0.6, 1.0), ron_ohms=(4e3, 5e3, 4.5e3), virtual_f=(1.1e-12, 1.1e-12),
    plate_f=(40e-15, 40e-15), noise_v2hz=(13e-9) ** 2, flicker_hz=40e3)


# the same corner at fsel = 1, with current limits near the raised bias
BANKED = replace(TYPICAL, fsel=1, tau_s=(12e-9, 30e-9), bank_plate_f=(60e-15, 100e-15),
                 output_f=(0.6e-12, 2.6e-12), hold_tau_s=15e-9, source_a=(12e-6, 12e-6), sink_a=(15e-6, 15e-6))


def decibels(value):
    return 20 * np.log10(abs(value))


def ratios(fsel):
    counts = model.unit_counts(model.Parameters(fsel=fsel))
    total = {name: counts[name] + counts.get(f"{name}bank", 0) for name in ("k1", "k4", "k5", "k6")}
    return (total["k1"] / counts["ca"], total["k4"] / counts["ca"],
            total["k5"] / counts["cb"], total["k6"] / counts["cb"])


class IdealModel(unittest.TestCase):
    def test_matches_the_z_domain_transfer_of_its_phasing(self):
        for fsel in (0, 1):
            with self.subTest(fsel=fsel):
                biquad = model.Biquad(model.Parameters(fsel=fsel), ideal=True)
                gains = model.transfer(model.linear_system(biquad), "vin", FREQUENCIES, 1e6)
                ideal = model.ideal_transfer(FREQUENCIES, *ratios(fsel), 1e6)
                np.testing.assert_allclose(decibels(gains), decibels(ideal), atol=0.001)

    def test_ratios_of_both_settings(self):
        np.testing.assert_allclose(ratios(0), (4 / 36, 4 / 36, 6 / 27, 6 / 27))
        np.testing.assert_allclose(ratios(1), (15 / 36, 15 / 36, 39 / 27, 39 / 27))

    def test_charger_corner_and_stop_band(self):
        biquad = model.Biquad(model.Parameters(fsel=1), ideal=True)
        self.assertAlmostEqual(model.response_db(biquad, 100e3), -3.01, delta=0.01)
        self.assertAlmostEqual(model.response_db(biquad, 250e3), -14.5, delta=0.05)
        self.assertAlmostEqual(model.response_db(biquad, 400e3), -19.5, delta=0.05)
        self.assertAlmostEqual(model.response_db(biquad, 0.0), 0.0, places=9)

    def test_butterworth_corner_and_stop_band(self):
        biquad = model.Biquad(model.Parameters(), ideal=True)
        self.assertAlmostEqual(model.response_db(biquad, 25e3), -3.00, delta=0.01)
        self.assertAlmostEqual(model.response_db(biquad, 100e3), -24.62, delta=0.02)

    def test_time_run_settles_to_unity(self):
        biquad = model.Biquad(model.Parameters(), ideal=True)
        self.assertAlmostEqual(model.dc_gain(biquad), 1.0, places=9)
        self.assertAlmostEqual(model.thd_dbc(biquad, 0.3, 2.5e3), -300, delta=100)

    def test_poles_give_the_sampled_f0_and_q(self):
        pole, f0, q = model.poles(model.Biquad(model.Parameters(), ideal=True))
        self.assertAlmostEqual(pole.real, 0.89899, places=4)
        self.assertAlmostEqual(pole.imag, 0.09999, places=4)
        self.assertAlmostEqual(f0, 23787, delta=2)
        self.assertAlmostEqual(q, 0.7448, places=3)


class DrawnPoles(unittest.TestCase):
    def test_both_settings(self):
        for fsel, real, imag, f0, q in ((0, 0.8990, 0.1000, 23.79e3, 0.745), (1, 0.5814, 0.2665, 98.68e3, 0.694)):
            with self.subTest(fsel=fsel):
                pole, frequency, quality = model.drawn_poles(fsel)
                self.assertAlmostEqual(pole.real, real, places=4)
                self.assertAlmostEqual(pole.imag, imag, places=4)
                self.assertAlmostEqual(frequency, f0, delta=5)
                self.assertAlmostEqual(quality, q, delta=0.0005)

    def test_charge_model_has_the_same_poles(self):
        for fsel in (0, 1):
            with self.subTest(fsel=fsel):
                pole, f0, q = model.poles(model.Biquad(model.Parameters(fsel=fsel), ideal=True))
                drawn, drawn_f0, drawn_q = model.drawn_poles(fsel)
                self.assertAlmostEqual(abs(pole - drawn), 0, places=9)
                self.assertAlmostEqual(f0 / drawn_f0, 1, places=9)
                self.assertAlmostEqual(q / drawn_q, 1, places=9)

    def test_clock_scales_f0(self):
        _, f0, q = model.drawn_poles(1, clock_hz=2e6)
        self.assertAlmostEqual(f0, 2 * model.drawn_poles(1)[1], places=6)
        self.assertAlmostEqual(q, model.drawn_poles(1)[2], places=12)


class UnchangedAt25k(unittest.TestCase):
    # figures of TYPICAL from the model as it was before the banks, to the last digit
    def test_figures_of_the_25k_corner(self):
        biquad = model.Biquad(TYPICAL)
        self.assertAlmostEqual(model.response_db(biquad, 25e3), -3.0240165335374014, places=12)
        self.assertAlmostEqual(model.integrated_noise(biquad) / 7.062429054283372e-05, 1, places=12)
        self.assertAlmostEqual(model.thd_dbc(biquad, 0.3, 2.5e3), -71.90503474107948, places=9)
        _, f0, q = model.poles(biquad)
        self.assertAlmostEqual(f0, 23784.44507842559, places=6)
        self.assertAlmostEqual(q, 0.7437297960640609, places=12)
        self.assertAlmostEqual(model.dc_gain(biquad), 0.9976234368914239, places=12)

    def test_banks_and_limits_are_ignored_at_fsel_0(self):
        base = model.Biquad(TYPICAL)
        other = model.Biquad(replace(TYPICAL, bank_plate_f=(1e-12, 1e-12), output_f=(1e-12, 1e-12)))
        self.assertEqual(model.response_db(base, 25e3), model.response_db(other, 25e3))
        self.assertEqual(model.dc_gain(base), model.dc_gain(other))


# A slewing phase worked by hand: 0.1 V of error into 5 pF at 10 uA with tau = 20 ns. The linear
# range is 10 uA x 20 ns / 5 pF = 40 mV, reached after (100 - 40) mV x 5 pF / 10 uA = 30 ns of
# slewing. Of a 100 ns phase 70 ns = 3.5 tau remain, which leave 40 mV x exp(-3.5) = 1.2079 mV.
# At 2 uA the range is 8 mV and slewing would take 230 ns, so after 100 ns it has taken
# 2 uA x 100 ns / 5 pF = 40 mV off and leaves 60 mV. Within the range, 30 mV leaves
# 30 mV x exp(-5) = 0.20214 mV.

class Slewing(unittest.TestCase):
    def test_hand_cases(self):
        for sign in (1, -1):
            with self.subTest(sign=sign):
                left, slewing = model.remaining_error(sign * 0.1, 20e-9, 5e-12, 10e-6, 100e-9)
                self.assertAlmostEqual(left, sign * 1.2079e-3, delta=1e-7)
                self.assertAlmostEqual(slewing, 30e-9, delta=1e-15)
                left, slewing = model.remaining_error(sign * 0.1, 20e-9, 5e-12, 2e-6, 100e-9)
                self.assertAlmostEqual(left, sign * 0.06, delta=1e-12)
                self.assertAlmostEqual(slewing, 100e-9, delta=1e-15)
                left, slewing = model.remaining_error(sign * 0.03, 20e-9, 5e-12, 10e-6, 100e-9)
                self.assertAlmostEqual(left, sign * 0.20214e-3, delta=1e-8)
                self.assertEqual(slewing, 0.0)

    def test_continuous_at_the_edges_of_the_linear_range(self):
        inside = model.remaining_error(0.04 - 1e-12, 20e-9, 5e-12, 10e-6, 100e-9)[0]
        outside = model.remaining_error(0.04 + 1e-12, 20e-9, 5e-12, 10e-6, 100e-9)[0]
        self.assertAlmostEqual(inside, outside, delta=1e-12)
        # slewing that ends exactly at the phase's end
        ends = model.remaining_error(0.04 + 0.2, 20e-9, 5e-12, 10e-6, 100e-9)[0]
        self.assertAlmostEqual(ends, 0.04, delta=1e-12)

    def test_no_limit_settles_linearly(self):
        left, slewing = model.remaining_error(0.3, 20e-9, 5e-12, float("inf"), 100e-9)
        self.assertAlmostEqual(left, 0.3 * np.exp(-5), places=15)
        self.assertEqual(slewing, 0.0)
        self.assertEqual(model.remaining_error(0.3, 0.0, 5e-12, 1e-6, 100e-9), (0.0, 0.0))


def hand_biquad(**changes):
    """fsel = 0 at 100 fF a unit with an ideal OTA gain, held OTA1 at +-0.15 V, all else at rest.

    OTA2's virtual ground carries 2.7 pF more, so its feedback factor is 3.3 / 6.6 = 0.5 and its load
    2.95 pF + K4 0.4 pF + 3.3 pF x 0.5 = 5 pF.
    """
    parameters = model.Parameters(unit_f=100e-15, inverse=(0.0,), tau_s=(0.0, 20e-9), settle_s=200e-9,
                                  virtual_f=(0.0, 2.7e-12), output_f=(1.0e-12, 2.95e-12),
                                  source_a=(1e-6, 1e-6), sink_a=(1e-6, 1e-6))
    biquad = model.Biquad(replace(parameters, **changes))
    state = model.rest()
    state["g1"] = [-3.6e-12 * 0.15, 3.6e-12 * 0.15]
    return biquad, state


# OTA2 on phi1, worked by hand with hand_biquad(). K5 (0.6 pF) brings 0.6 pF x 0.15 V = 90 fC into
# CB + K6 = 3.3 pF, so the settled output is 27.2727 mV. Starting from 0, and with K6 and K4 of the
# other half (1.0 pF) to charge from vocm, the error is -27.2727 mV - 1.0 pF x 27.2727 mV / 5 pF =
# -32.7273 mV. At 1 uA into 5 pF the linear range is 4 mV, reached after 28.7273 mV x 5 pF / 1 uA =
# 143.636 ns, and the remaining 56.364 ns = 2.81818 tau leave 4 mV x exp(-2.81818) = 0.238858 mV,
# so the output ends at 27.0339 mV.

class SlewingPhase(unittest.TestCase):
    def test_ota2_phase_by_hand(self):
        biquad, state = hand_biquad()
        self.assertAlmostEqual(biquad.loads["integrator2"][0][0], 0.5, places=12)
        self.assertAlmostEqual(biquad.loads["integrator2"][1][0], 5e-12, delta=1e-24)
        after = biquad.phase1(state, [0.0, 0.0], model.QUIET)
        self.assertAlmostEqual(after["v1"][0], 0.15, places=12)
        self.assertAlmostEqual(after["v2"][0], 0.0270339, delta=1e-7)
        self.assertAlmostEqual(after["v2"][1], -0.0270339, delta=1e-7)
        self.assertAlmostEqual(biquad.slewed_s, 143.636e-9, delta=0.001e-9)

    def test_smaller_of_source_and_sink_in_both_orders(self):
        expected = hand_biquad()[0]
        expected_v2 = expected.phase1(hand_biquad()[1], [0.0, 0.0], model.QUIET)["v2"][0]
        for source, sink in ((1e-6, 3e-6), (3e-6, 1e-6)):
            with self.subTest(source=source, sink=sink):
                biquad, state = hand_biquad(source_a=(1e-3, source), sink_a=(1e-3, sink))
                self.assertEqual(biquad.phase1(state, [0.0, 0.0], model.QUIET)["v2"][0], expected_v2)

    def test_held_ota1_short_of_k5_charge(self):
        # OTA1 holds against 1 pF + K5 0.6 pF with CA alone on its virtual ground (beta 1), so K5
        # starts it 0.6 / 1.6 x 150 mV = 56.25 mV low. At 1 uA with a 10 ns hold tau the range is
        # 6.25 mV, reached after 50 mV x 1.6 pF / 1 uA = 80 ns, and 120 ns = 12 tau leave
        # 6.25 mV x exp(-12) = 38.4 nV. With OTA2 settled, its output is 0.6 / 3.3 of what K5 took.
        biquad, state = hand_biquad(tau_s=(0.0, 0.0), hold_tau_s=10e-9)
        self.assertAlmostEqual(biquad.loads["hold1"][1][0], 1.6e-12, delta=1e-24)
        after = biquad.phase1(state, [0.0, 0.0], model.QUIET)
        self.assertAlmostEqual(after["v2"][0], 0.6 / 3.3 * (0.15 - 6.25e-3 * np.exp(-12)), delta=1e-12)
        self.assertLess(after["v2"][0], 0.6 / 3.3 * 0.15 - 5e-9)
        # At 0.25 uA the range is 1.5625 mV and slewing would take 54.6875 mV x 1.6 pF / 0.25 uA =
        # 350 ns, so after 200 ns the hold is still 56.25 - 0.25 uA x 200 ns / 1.6 pF = 25 mV short.
        biquad, state = hand_biquad(tau_s=(0.0, 0.0), hold_tau_s=10e-9, source_a=(0.25e-6, 1e-6))
        after = biquad.phase1(state, [0.0, 0.0], model.QUIET)
        self.assertAlmostEqual(after["v2"][0], 0.6 / 3.3 * (0.15 - 0.025), delta=1e-12)

    def test_shortfall_grows_with_level(self):
        def gain_error(current, level):
            biquad = model.Biquad(replace(BANKED, source_a=(current, current)))
            return model.dc_gain(biquad, level) - 1

        weak = [gain_error(2e-6, level) for level in (0.05, 0.3)]
        strong = [gain_error(12e-6, level) for level in (0.05, 0.3)]
        self.assertGreater(abs(weak[1] - weak[0]), 10 * abs(strong[1] - strong[0]))
        self.assertGreater(abs(weak[1] - weak[0]), 1e-3)

    def test_slewing_raises_the_distortion(self):
        linear = replace(BANKED, inverse=(1 / 1500,), ron_ohms=(0.0, 0.0, 0.0))
        unlimited = replace(linear, source_a=(np.inf, np.inf), sink_a=(np.inf, np.inf))
        unlimited = model.thd_dbc(model.Biquad(unlimited), 0.3, 10e3)
        strong = model.thd_dbc(model.Biquad(linear), 0.3, 10e3)
        weak = model.thd_dbc(model.Biquad(replace(linear, source_a=(2e-6, 2e-6))), 0.3, 10e3)
        self.assertLess(unlimited, -200)
        self.assertGreater(strong, unlimited + 40)
        self.assertGreater(weak, strong + 20)

    def test_tone_gain_of_the_time_run(self):
        ideal = model.Biquad(model.Parameters(fsel=1), ideal=True)
        for amplitude in (0.15, 0.3):
            with self.subTest(amplitude=amplitude):
                self.assertAlmostEqual(model.tone_gain_db(ideal, amplitude, 100e3), -3.00744, delta=1e-4)
        self.assertAlmostEqual(model.tone_gain_db(ideal, 0.15, 250e3, periods=20), -14.482, delta=1e-3)
        weak = model.Biquad(replace(BANKED, source_a=(1e-6, 1e-6)))
        strong = model.Biquad(BANKED)
        moved = model.tone_gain_db(weak, 0.15, 100e3) - model.tone_gain_db(strong, 0.15, 100e3)
        self.assertGreater(abs(moved), 0.05)
        with self.assertRaises(ValueError):
            model.tone_gain_db(ideal, 0.15, 300e3)

    def test_linear_analysis_ignores_the_limits(self):
        weak = model.Biquad(replace(BANKED, source_a=(1e-7, 1e-7)))
        self.assertEqual(model.response_db(weak, 100e3), model.response_db(model.Biquad(BANKED), 100e3))

    def test_limit_that_is_not_positive_fails(self):
        for value in (0.0, -1e-6, float("nan")):
            with self.subTest(value=value):
                with self.assertRaises(ValueError):
                    model.Biquad(replace(BANKED, sink_a=(value, 15e-6)))


class Banks(unittest.TestCase):
    def test_banks_join_their_capacitors(self):
        biquad = model.Biquad(replace(model.Parameters(unit_f=1e-13), fsel=1))
        for name, units in (("k1", 15), ("k4", 15), ("k5", 39), ("k6", 39), ("ca", 36), ("cb", 27), ("cu", 1)):
            with self.subTest(name=name):
                np.testing.assert_allclose(biquad.c[name], units * 1e-13)
        self.assertEqual(biquad.plate, (0.0, 0.0))
        banked = model.Biquad(BANKED)
        np.testing.assert_allclose(banked.plate, (100e-15, 140e-15))

    def test_bank_doubled_moves_its_figure(self):
        base = model.Biquad(BANKED)
        response = model.response_db(base, 100e3)
        for name in ("k1bank", "k4bank", "k5bank", "k6bank"):
            with self.subTest(name=name):
                doubled = model.Biquad(replace(BANKED, unit_scale={name: 2.0}))
                self.assertGreater(abs(model.response_db(doubled, 100e3) - response), 0.5)

    def test_bank_draws_follow_the_others(self):
        old = model.mismatch_draws(np.random.default_rng(3))
        new = model.mismatch_draws(np.random.default_rng(3), fsel=1)
        self.assertEqual(sorted(old), sorted(model.UNITS))
        for name in model.UNITS:
            np.testing.assert_array_equal(old[name], new[name])
        self.assertEqual(new["k5bank"].shape, (2, 33))
        draws = {name: np.zeros(shape.shape) for name, shape in new.items()}
        draws["k6bank"][1, 4] = 10.0
        caps = model.capacitors(replace(model.Parameters(unit_f=1e-13), fsel=1), draws)
        self.assertAlmostEqual(caps["k6bank"][1], 1e-13 * (33 + 10 * model.UNIT_SIGMA), delta=1e-20)
        self.assertAlmostEqual(caps["k6bank"][0], 33e-13, delta=1e-20)

    def test_missing_bank_fails(self):
        caps = model.capacitors(model.Parameters())
        with self.assertRaises(ValueError):
            model.Biquad(replace(model.Parameters(), fsel=1), caps)
        with self.assertRaises(KeyError):
            model.capacitors(replace(model.Parameters(), fsel=1), model.mismatch_draws(np.random.default_rng(1)))

    def test_feedback_factors(self):
        # integrator 1: CA / (CA + K1 + K4 + Cu + wiring and OTA input), with 100 fF units
        biquad = model.Biquad(model.Parameters(unit_f=1e-13, fsel=1, virtual_f=(0.5e-12, 0.5e-12),
                                               plate_f=(40e-15, 40e-15), bank_plate_f=(60e-15, 100e-15)))
        self.assertAlmostEqual(biquad.loads["integrator1"][0][0], 3.6 / (3.6 + 3.1 + 0.1 + 0.5), places=12)
        self.assertAlmostEqual(biquad.loads["integrator2"][0][0], 6.6 / (6.6 + 3.9 + 0.14 + 0.5), places=12)
        self.assertAlmostEqual(biquad.loads["hold1"][0][0], 3.6 / 4.1, places=12)

    def test_input_bank_lags_by_its_own_gates(self):
        # a ramp of 1 V/us: the K1 plate lags by 2 x 10 kohm x 0.4 pF = 8 ns, the bank by
        # (10 / 2 + 10 / 3) kohm x 1.1 pF = 9.1667 ns, and the integrator takes their mean by charge
        parameters = model.Parameters(unit_f=1e-13, fsel=1, ron_volts=(0.0, 1.2), ron_ohms=(1e4, 1e4))
        biquad = model.Biquad(parameters)
        value = model.sampled_input(biquad, lambda t: 1e6 * t, 1e-6, 0)
        lag = (0.4 * 8e-9 + 1.1 * (1e4 / 2 + 1e4 / 3) * 1.1e-12) / 1.5
        self.assertAlmostEqual(value, (1.0 - 1e6 * lag) / 2, delta=1e-9)
        self.assertAlmostEqual(model.sampled_input(biquad, lambda t: 1e6 * t, 1e-6, 1), -value, places=12)

    def test_plate_time_constants(self):
        biquad = model.Biquad(model.Parameters(unit_f=1e-13, fsel=1, bank_plate_f=(60e-15, 100e-15)))
        plates = model.plate_time_constants(biquad, 1e4)
        self.assertAlmostEqual(plates["k5bank"], 1e4 / 4 * 3.3e-12, delta=1e-18)
        self.assertAlmostEqual(plates["rf2"], 1e4 / 8 * 6.7e-12, delta=1e-18)
        self.assertAlmostEqual(plates["rf1"], 1e4 / 3 * 2.26e-12, delta=1e-18)
        self.assertAlmostEqual(plates["k1"], 1e4 * 0.4e-12, delta=1e-18)
        self.assertNotIn("rf1", model.plate_time_constants(model.Biquad(model.Parameters(unit_f=1e-13)), 1e4))


class Capacitors(unittest.TestCase):
    def test_each_capacitor_doubled_moves_its_figure(self):
        base = model.Biquad(TYPICAL)
        response = model.response_db(base, 25e3)
        noise = model.integrated_noise(base)
        for name in model.UNITS:
            with self.subTest(name=name):
                doubled = model.Biquad(replace(TYPICAL, unit_scale={name: 2.0}))
                moved_db = abs(model.response_db(doubled, 25e3) - response)
                moved_noise = abs(model.integrated_noise(doubled) / noise - 1)
                # Cu carries no signal in normal mode, so only its kT/C shows
                if name == "cu":
                    self.assertGreater(moved_noise, 0.01)
                else:
                    self.assertGreater(moved_db, 0.5)

    def test_units_sum_with_their_draws(self):
        draws = {name: np.zeros((2, units)) for name, units in model.UNITS.items()}
        draws["k1"][0, 0] = 10.0
        caps = model.capacitors(model.Parameters(unit_f=1e-13), draws)
        self.assertAlmostEqual(caps["k1"][0], 1e-13 * (4 + 10 * model.UNIT_SIGMA), delta=1e-20)
        self.assertAlmostEqual(caps["k1"][1], 4e-13, delta=1e-20)
        self.assertAlmostEqual(caps["ca"][0], 36e-13, delta=1e-20)

    def test_mismatch_of_k1_shows_in_the_dc_gain(self):
        draws = {name: np.zeros((2, units)) for name, units in model.UNITS.items()}
        draws["k1"][:, :] = 5.0
        biquad = model.Biquad(model.Parameters(), model.capacitors(model.Parameters(), draws), ideal=True)
        gain = abs(model.transfer(model.linear_system(biquad), "vin", [0.0], 1e6)[0])
        self.assertAlmostEqual(gain, 1 + 5 * model.UNIT_SIGMA, places=9)


class Amplifier(unittest.TestCase):
    def test_finite_gain_lowers_the_dc_gain(self):
        low = model.dc_gain(model.Biquad(replace(TYPICAL, inverse=(1 / 500,))))
        high = model.dc_gain(model.Biquad(replace(TYPICAL, inverse=(1 / 5000,))))
        self.assertLess(low, high)
        self.assertLess(high, 1.0)
        self.assertGreater(1 - low, 5 * (1 - high))

    def test_cubic_term_doubled_raises_third_harmonic_by_6_db(self):
        quiet = replace(TYPICAL, ron_ohms=(0.0, 0.0, 0.0))
        single = model.thd_dbc(model.Biquad(replace(quiet, inverse=(1 / 1500, 0.0, 0.02))), 0.3, 2.5e3)
        double = model.thd_dbc(model.Biquad(replace(quiet, inverse=(1 / 1500, 0.0, 0.04))), 0.3, 2.5e3)
        self.assertAlmostEqual(double - single, 6.02, delta=0.2)

    def test_slow_settling_moves_the_response(self):
        settled = model.response_db(model.Biquad(TYPICAL), 25e3)
        slow = model.response_db(model.Biquad(replace(TYPICAL, tau_s=(150e-9, 150e-9))), 25e3)
        self.assertGreater(abs(slow - settled), 0.01)


class Noise(unittest.TestCase):
    def test_charge_into_integrator_1_reaches_the_output_as_input_charge(self):
        biquad = model.Biquad(model.Parameters(unit_f=1e-13), ideal=True)
        system = model.linear_system(biquad)
        gain = abs(model.transfer(system, "q1_phase2_0", [1.0], 1e6)[0])
        # at DC a charge q on one side equals an input q / K1 C on that side, half of it differential
        self.assertAlmostEqual(gain, 1 / (4e-13), delta=1e-3 / 4e-13)

    def test_ktc_falls_with_capacitance_and_rises_with_temperature(self):
        base = model.Parameters(unit_f=1.5e-13, temperature_k=300.0)
        noise = model.integrated_noise(model.Biquad(base, ideal=True))
        larger = model.integrated_noise(model.Biquad(replace(base, unit_f=3e-13), ideal=True))
        hotter = model.integrated_noise(model.Biquad(replace(base, temperature_k=600.0), ideal=True))
        self.assertAlmostEqual(larger / noise, 1 / np.sqrt(2), places=6)
        self.assertAlmostEqual(hotter / noise, np.sqrt(2), places=6)
        self.assertGreater(noise, 30e-6)
        self.assertLess(noise, 90e-6)

    def test_ota_density_doubled_moves_its_share(self):
        def ota_part(parameters):
            total = model.integrated_noise(model.Biquad(parameters))
            ktc = model.integrated_noise(model.Biquad(replace(parameters, noise_v2hz=0.0)))
            return np.sqrt(total ** 2 - ktc ** 2)
        single = ota_part(TYPICAL)
        double = ota_part(replace(TYPICAL, noise_v2hz=2 * TYPICAL.noise_v2hz))
        self.assertAlmostEqual(double / single, np.sqrt(2), places=4)

        # the flicker part alone doubles its power with its corner
        white = ota_part(replace(TYPICAL, flicker_hz=0.0))
        corner = ota_part(replace(TYPICAL, flicker_hz=2 * TYPICAL.flicker_hz))
        self.assertAlmostEqual(np.sqrt((corner ** 2 - white ** 2) / (single ** 2 - white ** 2)), np.sqrt(2), places=4)


def write(folder, name, text):
    with open(os.path.join(folder, name), "w") as file:
        file.write(text)


STABILITY_LOG = """normal mode, phase 1 ota 1 differential: unity gain 2.0E+07 Hz, margin 85 deg
normal mode, phase 1 ota 2 differential: unity gain 8.0E+06 Hz, margin 89 deg
normal mode, phase 2 ota 1 differential: unity gain 1.6E+07 Hz, margin 86 deg
normal mode, phase 2 ota 2 differential: unity gain 1.2E+07 Hz, margin 80 deg
test mode, phase 1 ota 2 differential: unity gain 6.0E+06 Hz, margin 99 deg
""".splitlines()


class BlockResults(unittest.TestCase):
    def test_unity_gains_take_each_amplifier_in_its_integrating_phase(self):
        self.assertEqual(bench.unity_gains(STABILITY_LOG), (1.6e7, 8e6, 2e7))
        swapped = [line.replace("ota 1", "ota x").replace("ota 2", "ota 1").replace("ota x", "ota 2")
                   for line in STABILITY_LOG]
        self.assertEqual(bench.unity_gains(swapped), (1.2e7, 2e7, 8e6))

    def test_unity_gains_missing_or_garbled_fail(self):
        with self.assertRaises(MeasureError):
            bench.unity_gains(STABILITY_LOG[:1])
        with self.assertRaises(MeasureError):
            bench.unity_gains([line.replace("1.6E+07", "1.6E+x7") for line in STABILITY_LOG])

    def test_transfer_fit_recovers_gain_and_cubic(self):
        vod = np.linspace(-0.45, 0.45, 181)
        vid = 2e-4 + vod / 2000 + 3e-3 * vod ** 3
        coefficients = bench.transfer_fit(vod, vid)
        self.assertAlmostEqual(coefficients[0], 1 / 2000, delta=1e-9)
        self.assertAlmostEqual(coefficients[2], 3e-3, delta=1e-8)
        with self.assertRaises(MeasureError):
            bench.transfer_fit(vod, -vid)
        with self.assertRaises(MeasureError):
            bench.transfer_fit(vod / 4, vid)

    def test_noise_fit_recovers_white_level_and_corner(self):
        frequency = np.geomspace(10, 1e7, 121)
        white, corner = bench.noise_fit(frequency, np.sqrt(2e-16 * (1 + 4e4 / frequency)))
        self.assertAlmostEqual(white / 2e-16, 1, places=6)
        self.assertAlmostEqual(corner / 4e4, 1, places=6)
        with self.assertRaises(MeasureError):
            bench.noise_fit(frequency[:20], np.ones(20))

    def test_tables_missing_or_garbled_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(MeasureError):
                bench.read_table(os.path.join(folder, "none.txt"), ["vod"])
            write(folder, "short.txt", "v-sweep vod vid\n0 1 2\n0.1 1 2\n0.2 1\n0.3 1 2\n0.4 1 2\n0.5 1 2\n")
            with self.assertRaises(MeasureError):
                bench.read_table(os.path.join(folder, "short.txt"), ["vod", "vid"])
            write(folder, "name.txt", "v-sweep vod\n" + "".join(f"{k} {k}\n" for k in range(6)))
            with self.assertRaises(MeasureError):
                bench.read_table(os.path.join(folder, "name.txt"), ["vid"])
            write(folder, "nan.txt", "v-sweep vod\n" + "".join(f"{k} nan\n" for k in range(6)))
            with self.assertRaises(MeasureError):
                bench.read_table(os.path.join(folder, "nan.txt"), ["vod"])

    def test_parameters_fail_on_a_missing_block_result(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "model_blocks.values", "vcmi = 0.35\ninput_f = 1e-12\nunit_f = 1.5e-13\n")
            with self.assertRaises(MeasureError):
                bench.parameters(folder, STABILITY_LOG, {"g1p": 2e-14, "g2p": 2e-14, "r1p": 4e-14, "r2p": 4e-14}, 27)

    def test_wiring_comes_from_the_biquad(self):
        wiring = bench.biquad_wiring(os.path.join(ROOT, "spice/lewsc_biquad.spice"))
        self.assertAlmostEqual(wiring["g1p"], 20e-15)
        self.assertAlmostEqual(wiring["r2p"], 40e-15)
        self.assertAlmostEqual(wiring["rf1p"], 60e-15)
        self.assertAlmostEqual(wiring["rf2p"], 100e-15)
        self.assertAlmostEqual(wiring["outp"], 40e-15)
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "biquad.spice", "xwg1p g1p vss cparasitic c=20f\n")
            with self.assertRaises(MeasureError):
                bench.biquad_wiring(os.path.join(folder, "biquad.spice"))


def block_values(**changes):
    values = {"vcmi": 0.35, "input_f": 1.1e-12, "unit_f": 1.5e-13, "gm_fs0": 3e-4, "output_f_fs0": 0.55e-12,
              "vcmi_fs1": 0.35, "input_f_fs1": 1.2e-12, "gm_fs1": 6e-4, "output_f_fs1": 0.6e-12,
              "rising_p_fs0": 4e-6, "rising_n_fs0": -6e-6, "falling_p_fs0": -5e-6, "falling_n_fs0": 4.5e-6,
              "rising_p_fs1": 12e-6, "rising_n_fs1": -14e-6, "falling_p_fs1": -13e-6, "falling_n_fs1": 11e-6}
    values.update(changes)
    return values


WIRING = {"g1p": 20e-15, "g2p": 20e-15, "r1p": 40e-15, "r2p": 40e-15, "rf1p": 60e-15, "rf2p": 100e-15,
          "o1p": 40e-15, "outp": 40e-15}


class FselBlocks(unittest.TestCase):
    def write_blocks(self, folder, **changes):
        write(folder, "model_blocks.values", "".join(f"{name} = {value!r}\n"
                                                     for name, value in block_values(**changes).items()))
        vod = np.linspace(-0.45, 0.45, 181)
        write(folder, "model_ota_dc_fs1.txt", "v-sweep vod vid vcm\n" + "".join(
            f"{k} {v} {v / 800 + 2e-3 * v ** 3} 0.6\n" for k, v in enumerate(vod)))
        frequency = np.geomspace(10, 1e7, 121)
        write(folder, "model_ota_noise_fs1.txt", "frequency inoise_spectrum\n" + "".join(
            f"{f} {np.sqrt(1e-16 * (1 + 3e4 / f))}\n" for f in frequency))

    def test_current_limits_take_the_smaller_of_each(self):
        self.assertEqual(bench.current_limits(block_values(), "fs0"), (4e-6, 5e-6))
        self.assertEqual(bench.current_limits(block_values(), "fs1"), (11e-6, 13e-6))
        # the other polarity order
        swapped = block_values(rising_p_fs0=-6e-6, rising_n_fs0=4e-6, falling_p_fs0=4.5e-6, falling_n_fs0=-5e-6)
        self.assertEqual(bench.current_limits(swapped, "fs0"), (4e-6, 5e-6))

    def test_current_limits_of_one_sign_fail(self):
        with self.assertRaises(MeasureError):
            bench.current_limits(block_values(rising_n_fs1=2e-6), "fs1")
        with self.assertRaises(MeasureError):
            bench.current_limits(block_values(falling_p_fs0=0.0), "fs0")

    def test_fixture_load(self):
        self.assertAlmostEqual(bench.fixture_load(os.path.join(ROOT, "benches/fixture.inc")), 2e-12)
        with tempfile.TemporaryDirectory() as folder:
            write(folder, "fixture.inc", "cloadp outp 0 2p\ncloadn outn 0 3p\n")
            with self.assertRaises(MeasureError):
                bench.fixture_load(os.path.join(folder, "fixture.inc"))
            write(folder, "fixture.inc", "cloadp outp 0 2p\n")
            with self.assertRaises(MeasureError):
                bench.fixture_load(os.path.join(folder, "fixture.inc"))

    def test_fsel_parameters(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_blocks(folder)
            banks = bench.fsel_parameters(TYPICAL, folder, STABILITY_LOG, WIRING, 2e-12)
            self.assertEqual(banks.fsel, 1)
            self.assertEqual((banks.source_a, banks.sink_a), ((11e-6, 11e-6), (13e-6, 13e-6)))
            self.assertAlmostEqual(banks.inverse[0], 1 / 800, delta=1e-9)
            self.assertAlmostEqual(banks.noise_v2hz / 1e-16, 1, places=6)
            np.testing.assert_allclose(banks.output_f, (0.64e-12, 2.64e-12))
            np.testing.assert_allclose(banks.virtual_f, (1.22e-12, 1.22e-12))
            np.testing.assert_allclose(banks.bank_plate_f, (60e-15, 100e-15))

            # integrator 2 by hand: OTA2's load over its feedback factor grows with the banks
            unit = TYPICAL.unit_f
            def load_over_beta(feedback, inputs, load):
                beta = feedback / (feedback + inputs)
                return (load + feedback * (1 - beta)) / beta
            before = load_over_beta(33 * unit, 6 * unit + 1.1e-12 + 40e-15, 2.59e-12 + 4 * unit)
            after = load_over_beta(66 * unit, 39 * unit + 1.22e-12 + 140e-15, 2.64e-12 + 15 * unit)
            self.assertAlmostEqual(banks.tau_s[1] / (20e-9 * after / before * 3e-4 / 6e-4), 1, places=9)
            # the hold's own loop at fsel = 0 has its unity gain at 20 MHz, and the K5 bank loads it
            before = load_over_beta(36 * unit, 1.1e-12, 0.59e-12 + 6 * unit)
            after = load_over_beta(36 * unit, 1.22e-12, 0.64e-12 + 39 * unit)
            expected = 1 / (2 * np.pi * 2e7) * after / before * 3e-4 / 6e-4
            self.assertAlmostEqual(banks.hold_tau_s / expected, 1, places=9)

            # twice the transconductance halves every time constant
            self.write_blocks(folder, gm_fs1=12e-4)
            faster = bench.fsel_parameters(TYPICAL, folder, STABILITY_LOG, WIRING, 2e-12)
            self.assertAlmostEqual(faster.tau_s[0] * 2 / banks.tau_s[0], 1, places=12)
            self.assertAlmostEqual(faster.tau_s[1] * 2 / banks.tau_s[1], 1, places=12)
            self.assertAlmostEqual(faster.hold_tau_s * 2 / banks.hold_tau_s, 1, places=12)

    def test_fsel_parameters_fail_on_missing_or_garbled_blocks(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_blocks(folder)
            os.remove(os.path.join(folder, "model_ota_noise_fs1.txt"))
            with self.assertRaises(MeasureError):
                bench.fsel_parameters(TYPICAL, folder, STABILITY_LOG, WIRING, 2e-12)
        with tempfile.TemporaryDirectory() as folder:
            self.write_blocks(folder, gm_fs1=0.0)
            with self.assertRaises(MeasureError):
                bench.fsel_parameters(TYPICAL, folder, STABILITY_LOG, WIRING, 2e-12)
        with tempfile.TemporaryDirectory() as folder:
            self.write_blocks(folder)
            path = os.path.join(folder, "model_blocks.values")
            with open(path) as file:
                values = file.read()
            write(folder, "model_blocks.values", values.replace("output_f_fs1 =", "output_f_fs1 = x"))
            with self.assertRaises(MeasureError):
                bench.fsel_parameters(TYPICAL, folder, STABILITY_LOG, WIRING, 2e-12)


class FselFigures(unittest.TestCase):
    def test_agreement_against_the_tone_run(self):
        model_db = model.tone_gain_db(model.Biquad(BANKED), 0.15, 100e3)
        same = bench.fsel_figures(BANKED, 10 ** (model_db / 20), 100e3, (4e-6, 5e-6))
        self.assertAlmostEqual(same["fsel_agreement_db"], 0.0, places=9)
        halved = bench.fsel_figures(BANKED, 10 ** (model_db / 20) / 2, 100e3, (4e-6, 5e-6))
        self.assertAlmostEqual(halved["fsel_agreement_db"], 6.0206, places=3)
        self.assertEqual((halved["ota_source_ua"], halved["ota_sink_ua"]), (4.0, 5.0))
        self.assertAlmostEqual(halved["fsel_model_f0_khz"], 98.6, delta=0.3)
        self.assertTrue(all(np.isfinite(value) for value in halved.values()))


class FilterTone(unittest.TestCase):
    def write_record(self, folder, gain, start=14e-6, stop=68e-6):
        time = np.arange(0, stop + 1e-9, 10e-9)
        pole = 0.899 + 0.1j
        # sampled steady state plus a decaying two-pole transient, stepping 5 ns after each clock edge
        k = np.floor((time - 5e-9) / 1e-6)
        tone = gain * 0.15 * np.cos(2 * np.pi * 25e3 * (k * 1e-6 - start) + 0.4)
        transient = np.real(0.05 * pole ** np.maximum(k - 14, 0))
        difference = tone + transient
        lines = ["time v(outp) v(outn)"] + [f"{t:.9e} {0.6 + d / 2:.12f} {0.6 - d / 2:.12f}"
                                            for t, d in zip(time, difference)]
        write(folder, "model_filter.txt", "\n".join(lines) + "\n")
        write(folder, "model_filter.times",
              f"clock_period = 1e-6\nsample_offset = -2e-9\ntone_from = {start}\ntone_to = {stop}\n"
              "tone_amplitude = 0.15\ntone_freq = 25000\n")

    def test_gain_of_a_known_tone(self):
        for gain in (0.7, 0.35):
            with tempfile.TemporaryDirectory() as folder:
                self.write_record(folder, gain)
                measured, frequency = bench.filter_gain(folder)
                self.assertAlmostEqual(measured, gain, delta=1e-4 * gain)
                self.assertEqual(frequency, 25e3)

    def test_missing_times_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            self.write_record(folder, 0.7)
            os.remove(os.path.join(folder, "model_filter.times"))
            with self.assertRaises(MeasureError):
                bench.filter_gain(folder)


if __name__ == "__main__":
    unittest.main()
