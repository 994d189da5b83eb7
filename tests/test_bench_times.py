# ------------------------------------------------------------------------------
# test_bench_times.py    tests of the bench wall-time report
# ------------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import bench_times  # noqa: E402


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    log = folder / "run.log"
    deck.write_text("title\n.end\n")
    log.write_text("done\n")
    os.utime(deck, (start, start))
    os.utime(log, (end, end))


class BenchTimes(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def test_known_times(self):
        make_run(self.folder / "wake" / "tt", 1000, 1090)
        make_run(self.folder / "wake" / "ss", 1000, 1030)
        make_run(self.folder / "trim" / "tt", 500, 520)
        times = bench_times.bench_times(self.folder)
        self.assertEqual(times["wake"], (2, 120, 90, "tt"))
        self.assertEqual(times["trim"], (1, 20, 20, "tt"))
        self.assertAlmostEqual(bench_times.core_minutes(times), 140 / 60)

    def test_longest_in_either_order(self):
        make_run(self.folder / "a" / "first", 0, 50)
        make_run(self.folder / "a" / "second", 0, 10)
        make_run(self.folder / "b" / "first", 0, 10)
        make_run(self.folder / "b" / "second", 0, 50)
        times = bench_times.bench_times(self.folder)
        self.assertEqual(times["a"][2:], (50, "first"))
        self.assertEqual(times["b"][2:], (50, "second"))

    def test_command_bench(self):
        run = self.folder / "flow" / "tt"
        run.mkdir(parents=True)
        command, log = run / "command.log.cmd", run / "command.log"
        command.write_text("python3 flow/flow.py\n")
        log.write_text("route_violations = 0\n")
        os.utime(command, (100, 100))
        os.utime(log, (175, 175))
        self.assertEqual(bench_times.bench_times(self.folder)["flow"], (1, 75, 75, "tt"))

    def test_missing_log_fails(self):
        run = self.folder / "wake" / "tt"
        run.mkdir(parents=True)
        (run / "run.sp").write_text("title\n.end\n")
        with self.assertRaises(FileNotFoundError):
            bench_times.bench_times(self.folder)

    def test_log_older_than_deck_fails(self):
        make_run(self.folder / "wake" / "tt", 2000, 1000)
        with self.assertRaises(ValueError):
            bench_times.bench_times(self.folder)

    def test_missing_folder_fails(self):
        with self.assertRaises(FileNotFoundError):
            bench_times.bench_times(self.folder / "absent")

    def test_empty_folder_fails(self):
        with self.assertRaises(ValueError):
            bench_times.bench_times(self.folder)

    def test_command_line_fails_without_runs(self):
        self.assertEqual(bench_times.main(["bench_times.py", str(self.folder / "x" / "report.json")]), 1)


if __name__ == "__main__":
    unittest.main()
