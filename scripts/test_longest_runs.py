import os
import tempfile
import unittest
from pathlib import Path

from longest_runs import run_times


def plant(root, run, start, end, log="run.log"):
    folder = Path(root) / run
    folder.mkdir(parents=True)
    command, output = folder / f"{log}.cmd", folder / log
    command.write_text("cd x && ngspice\n")
    output.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(output, (end, end))


class LongestRunsTest(unittest.TestCase):
    def test_orders_by_wall_time(self):
        with tempfile.TemporaryDirectory() as root:
            plant(root, "spec/ring/tt", 1000, 1300)
            plant(root, "spec/loop/fast", 1000, 3400, "command.log")
            plant(root, "spec/pfd_cp/slow", 2000, 2090)
            times = run_times(root)
            self.assertEqual([run for _, run in times], ["spec/loop/fast", "spec/ring/tt", "spec/pfd_cp/slow"])
            self.assertAlmostEqual(times[0][0], 2400, places=3)
            self.assertAlmostEqual(times[2][0], 90, places=3)

    def test_same_order_whichever_is_planted_first(self):
        with tempfile.TemporaryDirectory() as root:
            plant(root, "b", 0, 50)
            plant(root, "a", 0, 70)
            self.assertEqual([run for _, run in run_times(root)], ["a", "b"])
        with tempfile.TemporaryDirectory() as root:
            plant(root, "a", 0, 70)
            plant(root, "b", 0, 50)
            self.assertEqual([run for _, run in run_times(root)], ["a", "b"])

    def test_command_without_log_fails(self):
        with tempfile.TemporaryDirectory() as root:
            folder = Path(root) / "spec/x"
            folder.mkdir(parents=True)
            (folder / "run.log.cmd").write_text("cd x\n")
            with self.assertRaises(ValueError):
                run_times(root)

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(ValueError):
                run_times(root)


if __name__ == "__main__":
    unittest.main()
