import contextlib
import io
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import rules  # noqa: E402
from layouts import (ACTIV, DEVICE, IND, METAL1, METAL2, METAL3, METAL4, METAL5,  # noqa: E402
                     NWELL, PSD, PWELL_BLOCK, TOPMETAL2, n_plus, tie, write_gds)

METALN = {"metal2": METAL2, "metal3": METAL3, "metal4": METAL4, "metal5": METAL5}


class RulesTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.count = 0

    def path(self):
        self.count += 1
        return Path(self.folder.name) / f"case{self.count}.gds"

    def run_rules(self, path, *options):
        stdout, stderr = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            code = rules.main([str(path), *options])
        figures, notes = {}, []
        for line in stdout.getvalue().splitlines():
            if " = " in line:
                key, value = line.split(" = ")
                figures[key] = float(value)
            else:
                notes.append(line)
        return code, figures, notes, stderr.getvalue()

    def check(self, shapes, **options):
        return self.run_rules(write_gds(self.path(), shapes, **options))

    def assert_fails(self, path, message, *options):
        code, figures, _, error = self.run_rules(path, *options)
        self.assertEqual(code, 2)
        self.assertEqual(figures, {})
        self.assertIn(message, error)


class LatchupTest(RulesTest):
    def distance(self, shapes, **options):
        code, figures, notes, _ = self.check(shapes, **options)
        return code, figures.get("lub_max_distance_um"), figures["lub_violations"]

    def test_just_met_and_just_missed(self):
        # the gap is 1 um, the far end of the N+ area sets the distance
        for end, expected, code, violations in [(20.9, 19.9, 0, 0), (21.1, 20.1, 1, 1)]:
            with self.subTest(end=end):
                result = self.distance(tie(0, 0, 1, 1) + n_plus(2, 0, end, 1))
                self.assertEqual(result[0], code)
                self.assertAlmostEqual(result[1], expected, delta=0.01)
                self.assertEqual(result[2], violations)

    def test_slant_distance_is_euclidean(self):
        # far corners at 45 degrees and along a 3-4-5 triangle from the tie's corner at (1, 1)
        cases = [(14, 14, 0), (14.5, 14.5, 1), (11.94, 15.92, 0), (12.06, 16.08, 1)]
        for dx, dy, code in cases:
            with self.subTest(dx=dx, dy=dy):
                shapes = tie(0, 0, 1, 1) + n_plus(dx, dy, dx + 1, dy + 1)
                result = self.distance(shapes)
                self.assertEqual(result[0], code)
                self.assertAlmostEqual(result[1], (dx ** 2 + dy ** 2) ** 0.5, delta=0.01)

    def test_butted_tie(self):
        for end, expected, code in [(20.9, 19.9, 0), (21.1, 20.1, 1)]:
            with self.subTest(end=end):
                shapes = [(ACTIV, (0, 0, end, 1)), (PSD, (0, 0, 1, 1))]
                result = self.distance(shapes)
                self.assertEqual(result[0], code)
                self.assertAlmostEqual(result[1], expected, delta=0.01)

    def test_nearest_tie_counts(self):
        # the farthest point lies midway between two ties, inside the N+ area
        result = self.distance(tie(0, 0, 1, 1) + tie(40, 0, 41, 1) + n_plus(2, 0, 39, 1))
        self.assertEqual(result[0], 0)
        self.assertAlmostEqual(result[1], 19.5, delta=0.01)

    def test_n_plus_in_nwell_not_counted(self):
        shapes = tie(0, 0, 1, 1) + n_plus(2, 0, 5, 1) + n_plus(50, 0, 52, 1)
        shapes.append((NWELL, (49, -1, 53, 2)))
        code, figures, _, _ = self.check(shapes)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["lub_max_distance_um"], 4.0, delta=0.01)
        self.assertEqual(figures["lub_n_plus_areas"], 1)

    def test_n_plus_in_pwell_block_not_counted(self):
        shapes = tie(0, 0, 1, 1) + n_plus(2, 0, 5, 1) + n_plus(50, 0, 52, 1)
        shapes.append((PWELL_BLOCK, (49, -1, 53, 2)))
        code, figures, _, _ = self.check(shapes)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["lub_max_distance_um"], 4.0, delta=0.01)

    def test_tie_in_nwell_not_a_substrate_tie(self):
        nwell_tie = tie(2, 0, 3, 1) + [(NWELL, (1.5, -1, 3.5, 2))]
        shapes = n_plus(0, 0, 1, 1) + nwell_tie + tie(30, 0, 31, 1)
        code, figures, _, _ = self.check(shapes)
        self.assertEqual(code, 1)
        self.assertEqual(figures["lub_substrate_ties"], 1)
        self.assertAlmostEqual(figures["lub_max_distance_um"], 30.0, delta=0.01)

    def test_no_substrate_tie_fails(self):
        nwell_tie = tie(2, 0, 3, 1) + [(NWELL, (1.5, -1, 3.5, 2))]
        for name, extra in [("none", []), ("in nwell", nwell_tie)]:
            with self.subTest(name):
                code, figures, notes, _ = self.check(n_plus(0, 0, 1, 1) + extra)
                self.assertEqual(code, 1)
                self.assertEqual(figures["lub_violations"], 1)
                self.assertNotIn("lub_max_distance_um", figures)
                self.assertIn("lub: N+ Activ outside NWell but no substrate tie at all", notes)

    def test_tie_without_n_plus_is_met(self):
        code, figures, notes, _ = self.check(tie(0, 0, 1, 1))
        self.assertEqual(code, 0)
        self.assertEqual(figures["lub_n_plus_areas"], 0)
        self.assertIn("lub: no N+ Activ outside NWell, so LU.b has nothing to apply to", notes)

    def test_neither_cannot_be_judged(self):
        shapes = [(METAL1, (0, 0, 5, 1))] + tie(2, 0, 3, 1) + [(NWELL, (1, -1, 4, 2))]
        self.assert_fails(write_gds(self.path(), shapes), "LU.b cannot be judged")

    def test_hierarchy_is_flattened(self):
        path = write_gds(self.path(), n_plus(2, 0, 20.9, 1), child=(tie(0, 0, 1, 1), (0.5, 0)))
        code, figures, _, _ = self.run_rules(path)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["lub_max_distance_um"], 19.4, delta=0.01)

    def test_database_unit(self):
        result = self.distance(tie(0, 0, 1, 1) + n_plus(2, 0, 20.9, 1), dbu=0.0005)
        self.assertAlmostEqual(result[1], 19.9, delta=0.01)


def line(layer, x1, y1, x2, y2, side):
    """A box, mirrored or turned so that the same case is drawn on every side."""
    turned = {"above": (x1, y1, x2, y2), "below": (x1, -y2, x2, -y1),
              "right": (y1, x1, y2, x2), "left": (-y2, x1, -y1, x2)}[side]
    return (layer, turned)


class SpacingTest(RulesTest):
    def pair(self, layer, width, length, gap, narrow_width, start=0, run=None, side="above",
             extra=()):
        """A wide line and a second line beside it, gap away over the given run."""
        run = length if run is None else run
        shapes = [line(layer, 0, -width, length, 0, side),
                  line(layer, start, gap, start + run, gap + narrow_width, side)]
        return self.check(DEVICE + shapes + list(extra))

    def assert_space(self, result, name, space, violations):
        code, figures, _, _ = result
        self.assertAlmostEqual(figures[f"{name}_min_space_um"], space, delta=1e-6)
        self.assertEqual(figures[f"{name}_violations"], violations)
        self.assertEqual(code, 1 if violations else 0)

    def assert_not_applied(self, result, name, note):
        code, figures, notes, _ = result
        self.assertNotIn(f"{name}_min_space_um", figures)
        self.assertEqual(figures[f"{name}_violations"], 0)
        self.assertTrue(any(text.startswith(f"{name}: {note}") for text in notes), notes)
        self.assertEqual(code, 0)

    def test_metal1_just_met_and_just_missed(self):
        self.assert_space(self.pair(METAL1, 0.5, 5, 0.23, 0.2), "metal1_wide", 0.23, 0)
        self.assert_space(self.pair(METAL1, 0.5, 5, 0.21, 0.2), "metal1_wide", 0.21, 1)

    def test_metaln_just_met_and_just_missed(self):
        for name, layer in METALN.items():
            with self.subTest(name):
                self.assert_space(self.pair(layer, 0.5, 5, 0.25, 0.2), f"{name}_wide", 0.25, 0)
                self.assert_space(self.pair(layer, 0.5, 5, 0.23, 0.2), f"{name}_wide", 0.23, 1)

    def test_every_side(self):
        for side in ["above", "below", "left", "right"]:
            with self.subTest(side):
                result = self.pair(METAL1, 0.5, 5, 0.21, 0.2, side=side)
                self.assert_space(result, "metal1_wide", 0.21, 1)

    def test_wide_and_narrow_in_both_orders(self):
        # the narrow line where pair() puts the wide one, and the wide line beside it
        for side in ["above", "below", "left", "right"]:
            with self.subTest(side):
                shapes = [line(METAL1, 0, -0.2, 5, 0, side), line(METAL1, 0, 0.21, 5, 0.71, side)]
                self.assert_space(self.check(DEVICE + shapes), "metal1_wide", 0.21, 1)

    def test_two_wide_lines(self):
        self.assert_space(self.pair(METAL1, 0.5, 5, 0.21, 0.5), "metal1_wide", 0.21, 1)
        self.assert_space(self.pair(METAL3, 0.5, 5, 0.23, 0.5), "metal3_wide", 0.23, 1)

    def test_run_at_threshold_does_not_apply(self):
        for start in [2, 4.49]:
            with self.subTest(start=start):
                result = self.pair(METAL1, 0.5, 5.5, 0.2, 0.2, start=start, run=1.0)
                self.assert_not_applied(result, "metal1_wide", "no space under")
                result = self.pair(METAL1, 0.5, 5.5, 0.2, 0.2, start=start, run=1.01)
                self.assert_space(result, "metal1_wide", 0.2, 1)

    def test_offset_run(self):
        # the second line starts 1 um before the wide line ends, so the run is 1 um
        result = self.pair(METAL2, 0.5, 5, 0.2, 0.2, start=4, run=3)
        self.assert_not_applied(result, "metal2_wide", "no space under")
        result = self.pair(METAL2, 0.5, 5, 0.2, 0.2, start=3.99, run=3)
        self.assert_space(result, "metal2_wide", 0.2, 1)

    def test_width_at_threshold_does_not_apply(self):
        result = self.pair(METAL1, 0.3, 5, 0.2, 0.2)
        self.assert_not_applied(result, "metal1_wide", "no metal1 line")
        self.assert_space(self.pair(METAL1, 0.31, 5, 0.2, 0.2), "metal1_wide", 0.2, 1)
        result = self.pair(METAL4, 0.39, 5, 0.22, 0.2)
        self.assert_not_applied(result, "metal4_wide", "no metal4 line")
        self.assert_space(self.pair(METAL4, 0.4, 5, 0.22, 0.2), "metal4_wide", 0.22, 1)

    def test_search_window(self):
        result = self.pair(METAL1, 0.5, 5, 0.7, 0.2)
        self.assert_not_applied(result, "metal1_wide", "no space under 0.66 um")
        self.assertEqual(result[1]["metal1_wide_lines"], 1)
        self.assert_space(self.pair(METAL1, 0.5, 5, 0.65, 0.2), "metal1_wide", 0.65, 0)

    def test_very_wide_just_met_and_just_missed(self):
        for name, layer in {"metal1": METAL1, **METALN}.items():
            with self.subTest(name):
                result = self.pair(layer, 12, 30, 0.61, 0.3, start=5, run=20)
                self.assert_space(result, f"{name}_very_wide", 0.61, 0)
                result = self.pair(layer, 12, 30, 0.59, 0.3, start=5, run=20)
                self.assert_space(result, f"{name}_very_wide", 0.59, 1)
                self.assertEqual(result[1][f"{name}_wide_violations"], 0)

    def test_very_wide_thresholds(self):
        result = self.pair(METAL1, 12, 30, 0.59, 0.3, start=5, run=10)
        self.assert_not_applied(result, "metal1_very_wide", "no space under")
        result = self.pair(METAL5, 10, 30, 0.59, 0.3, start=5, run=20)
        self.assert_not_applied(result, "metal5_very_wide", "no metal5 line wider than 10 um")
        result = self.pair(METAL5, 10.01, 30, 0.59, 0.3, start=5, run=10.01)
        self.assert_space(result, "metal5_very_wide", 0.59, 1)

    def test_topmetal2(self):
        for gap, violations in [(5.1, 0), (4.9, 1)]:
            result = self.pair(TOPMETAL2, 6, 80, gap, 2, start=5, run=60)
            self.assert_space(result, "topmetal2_wide", gap, violations)

    def test_topmetal2_thresholds(self):
        result = self.pair(TOPMETAL2, 6, 80, 4.9, 2, start=5, run=50)
        self.assert_not_applied(result, "topmetal2_wide", "no space under 15 um")
        result = self.pair(TOPMETAL2, 6, 80, 4.9, 2, start=5, run=50.01)
        self.assert_space(result, "topmetal2_wide", 4.9, 1)
        result = self.pair(TOPMETAL2, 5, 80, 4.9, 2, start=5, run=60)
        self.assert_not_applied(result, "topmetal2_wide", "no topmetal2 line wider than 5 um")

    def test_topmetal2_inductor_not_checked(self):
        inductor = [(IND, (-1, -7, 81, 0))]
        result = self.pair(TOPMETAL2, 6, 80, 4.9, 2, start=5, run=60, extra=inductor)
        self.assert_not_applied(result, "topmetal2_wide", "no topmetal2 line")

    def test_database_unit(self):
        lines = [(METAL1, (0, -0.5, 5, 0)), (METAL1, (0, 0.21, 5, 0.41))]
        result = self.check(DEVICE + lines, dbu=0.0005)
        self.assert_space(result, "metal1_wide", 0.21, 1)


class InputTest(RulesTest):
    def test_missing_file(self):
        self.assert_fails(Path(self.folder.name) / "absent.gds", "no such file")

    def test_empty_file(self):
        path = self.path()
        path.write_bytes(b"")
        self.assert_fails(path, "not a GDS file")

    def test_garbled_file(self):
        path = self.path()
        path.write_bytes(bytes(range(256)) * 8)
        self.assert_fails(path, "not a GDS file")

        whole = write_gds(self.path(), DEVICE + [(METAL1, (0, 0, 5, 1))]).read_bytes()
        path.write_bytes(whole[:20] + bytes(range(7, 250)) * 4 + whole[20:])
        self.assert_fails(path, "not a readable GDS")

    def test_cut_gds(self):
        whole = write_gds(self.path(), DEVICE + [(METAL1, (0, 0, 5, 1))]).read_bytes()
        path = self.path()
        path.write_bytes(whole[:len(whole) // 2])
        self.assert_fails(path, "not a readable GDS")

    def test_gds_without_cells(self):
        path = self.path()
        db.Layout().write(str(path))
        self.assert_fails(path, "holds no cell")

    def test_empty_top_cell(self):
        self.assert_fails(write_gds(self.path(), []), "is empty")

    def test_cell_option(self):
        path = write_gds(self.path(), DEVICE)
        self.assert_fails(path, "has no cell absent_cell", "--cell", "absent_cell")
        code, figures, _, _ = self.run_rules(path, "--cell", "lewsc_case")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["lub_max_distance_um"], 2.0, delta=0.01)

    def test_several_top_cells(self):
        layout = db.Layout()
        for name in ["first", "second"]:
            layout.create_cell(name).shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100, 100))
        path = self.path()
        layout.write(str(path))
        self.assert_fails(path, "2 top cells")

    def test_command_line(self):
        path = write_gds(self.path(), DEVICE)
        script = str(ROOT / "layout" / "rules.py")
        passed = subprocess.run([sys.executable, script, str(path)], capture_output=True, text=True)
        self.assertEqual(passed.returncode, 0, passed.stderr)
        self.assertIn("lub_max_distance_um = 2.000", passed.stdout)
        self.assertIn("rules met", passed.stdout)
        missing = subprocess.run([sys.executable, script, str(path) + ".absent"],
                                 capture_output=True, text=True)
        self.assertNotEqual(missing.returncode, 0)
        self.assertIn("no such file", missing.stderr)


if __name__ == "__main__":
    unittest.main()
