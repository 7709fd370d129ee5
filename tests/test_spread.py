import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SpreadTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.top = Path(self.folder.name)

    def sample(self, bench, index, run_log, post_log=None):
        folder = self.top / "spec" / bench / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(run_log)
        if post_log is not None:
            (folder / "post.log").write_text(post_log)

    def spread(self, *names):
        return subprocess.run([sys.executable, "benches/spread.py", str(self.top), *names], cwd=ROOT,
                              capture_output=True, text=True)

    def test_known_statistics(self):
        for index, value in enumerate((1.0, 2.0, 3.0, 6.0), start=1):
            self.sample("otanoise", index, f"off1a               =  1.0e-05\noffset_mv = {value}\n")
            self.sample("wake", index, "Note: done\n", f"wake_us = {7 + index}\n")
        result = self.spread("otanoise.offset_mv", "wake.wake_us")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        offset = result.stdout.splitlines()[1].split()
        self.assertEqual(offset[:2], ["otanoise.offset_mv", "4"])
        self.assertAlmostEqual(float(offset[2]), 3.0)
        self.assertAlmostEqual(float(offset[3]), 2.1602, places=4)
        self.assertAlmostEqual(float(offset[6]), 5.0)
        self.assertAlmostEqual(float(result.stdout.splitlines()[2].split()[6]), 3.0)

    def test_figure_missing_in_one_sample_fails(self):
        self.sample("otanoise", 1, "offset_mv = 1\n")
        self.sample("otanoise", 2, "offset_mv = nan-ish\n")
        result = self.spread("otanoise.offset_mv")
        self.assertEqual(result.returncode, 1)
        self.assertIn("tt_sample_2", result.stdout)

    def test_bench_without_samples_fails(self):
        self.sample("otanoise", 1, "offset_mv = 1\n")
        self.assertEqual(self.spread("clkgen.pre_cycles").returncode, 1)

    def test_name_without_bench_is_a_usage_error(self):
        self.assertEqual(self.spread("offset_mv").returncode, 2)


if __name__ == "__main__":
    unittest.main()
