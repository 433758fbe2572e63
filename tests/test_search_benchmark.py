# Tests for scripts/search_benchmark.py

import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("search_benchmark", ROOT / "scripts" / "search_benchmark.py")
benchmark = importlib.util.module_from_spec(spec)
spec.loader.exec_module(benchmark)

ACCEPTED = "size: 24912 points judged at tt, ss, ff, ff_hot, ss_low_rc, 17 accepted by the model in 9.5 s on 4 threads\n"
UNREACHABLE = "size: 24912 points judged at tt, ss, ff, ff_hot, ss_low_rc, none accepted by the model in 19.0 s on 4 threads\n"
SOURCES = ("accepted.toml", "unreachable.toml")


class SearchLine(unittest.TestCase):
    def test_reads_both_verdicts(self):
        self.assertEqual(benchmark.searched("size: a note\n" + ACCEPTED, "a"), (24912, True, 9.5, 4))
        self.assertEqual(benchmark.searched(UNREACHABLE, "b"), (24912, False, 19.0, 4))
        self.assertEqual(benchmark.searched("size: 1 point judged at tt, 1 accepted by the model in 0.1 s on 1 thread", "c"),
                         (1, True, 0.1, 1))

    def test_a_missing_or_garbled_line_fails(self):
        for printed in ("", "size: wrote x\n", ACCEPTED.replace("9.5 s", "nine s"), ACCEPTED + UNREACHABLE):
            with self.assertRaises(benchmark.BenchmarkError, msg=printed):
                benchmark.searched(printed, "x.toml")


class Ratio(unittest.TestCase):
    def test_time_a_point_in_both_orders(self):
        accepted, unreachable = benchmark.searched(ACCEPTED, "a"), benchmark.searched(UNREACHABLE, "b")
        self.assertAlmostEqual(benchmark.ratio(accepted, unreachable, SOURCES), 2.0)
        slower = (24912, True, 19.0, 4)
        faster = (24912, False, 9.5, 4)
        self.assertAlmostEqual(benchmark.ratio(slower, faster, SOURCES), 0.5)

    def test_other_grids_or_threads_fail(self):
        accepted = benchmark.searched(ACCEPTED, "a")
        for unreachable in ((24911, False, 19.0, 4), (24912, False, 19.0, 2)):
            with self.assertRaises(benchmark.BenchmarkError):
                benchmark.ratio(accepted, unreachable, SOURCES)

    def test_the_verdicts_must_be_yes_then_no(self):
        accepted, unreachable = benchmark.searched(ACCEPTED, "a"), benchmark.searched(UNREACHABLE, "b")
        for pair in ((unreachable, unreachable), (accepted, accepted), (unreachable, accepted)):
            with self.assertRaises(benchmark.BenchmarkError):
                benchmark.ratio(*pair, SOURCES)

    def test_no_time_fails(self):
        with self.assertRaises(benchmark.BenchmarkError):
            benchmark.ratio((24912, True, 0.0, 4), benchmark.searched(UNREACHABLE, "b"), SOURCES)


if __name__ == "__main__":
    unittest.main()
