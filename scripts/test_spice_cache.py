"""Tests of the simulation cache's key and its kept runs."""

import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402

CELLS = """* The cells of bench one
.subckt inv a y vdd vss w=1u
xn y a vss vss sg13_lv_nmos w={w}
xp y a vdd vdd sg13_lv_pmos w={2*w}
.ends inv

.subckt chain a y vdd vss
x1 a m vdd vss inv w=2u
x2 m
+ y vdd vss inv
.ends chain

.subckt spare a y vdd vss
r1 a y 1k
.ends spare
"""

HEADER = "* tt\n.lib {kit}/models/cornerMOSlv.lib mos_tt\n.temp 25\n"


def deck(folder, body="xdut in out vdd 0 chain\n"):
    return (f"* chain run\n.include {folder}/header.spice\n.include {folder}/cells.spice\n{body}"
            ".control\ntran 1p 1n\nwrdata run.txt v(out)\n.endc\n.end\n")


class CacheTest(unittest.TestCase):
    def setUp(self):
        self.root = Path(tempfile.mkdtemp())
        self.kit = self.root / "kit"
        (self.kit / "models").mkdir(parents=True)

    def bench_folder(self, name, cells=CELLS, header=None):
        folder = self.root / name
        folder.mkdir()
        (folder / "cells.spice").write_text(cells.replace("bench one", f"bench {name}"))
        (folder / "header.spice").write_text(header or HEADER.format(kit=self.kit))
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        return folder

    def key(self, folder, text=None):
        variables = {"SIGNOFF_NETLIST": str(folder / "cells.spice"), "PDK_ROOT": str(self.kit)}
        with mock.patch.dict(os.environ, variables):
            return spice.deck_key(folder, text or deck(folder))

    def test_same_runs_in_two_folders_share_a_key(self):
        first, second = self.bench_folder("one"), self.bench_folder("two")
        self.assertEqual(self.key(first), self.key(second))

    def test_a_used_cell_changes_the_key_and_an_unused_one_does_not(self):
        base = self.bench_folder("base")
        used = self.bench_folder("used", CELLS.replace("w={2*w}", "w={3*w}"))
        unused = self.bench_folder("unused", CELLS.replace("r1 a y 1k", "r1 a y 2k"))
        self.assertNotEqual(self.key(base), self.key(used))
        self.assertEqual(self.key(base), self.key(unused))

    def test_continued_instance_lines_are_followed(self):
        base = self.bench_folder("base")
        changed = self.bench_folder("changed", CELLS.replace("x1 a m vdd vss inv w=2u", "x1 a m vdd vss spare"))
        self.assertNotEqual(self.key(base), self.key(changed))
        self.assertEqual(spice.instanced(spice.logical_lines("x2 m\n+ y vdd vss inv w=1u\n")), {"inv"})

    def test_header_temperature_and_deck_text_change_the_key(self):
        base = self.bench_folder("base")
        hot = self.bench_folder("hot", header=HEADER.format(kit=self.kit).replace("25", "125"))
        self.assertNotEqual(self.key(base), self.key(hot))
        self.assertNotEqual(self.key(base), self.key(base, deck(base).replace("1n", "2n")))

    def test_decks_that_read_other_files_are_refused(self):
        folder = self.bench_folder("cosim")
        for line in ("actrl [a] [b] ctrl\n.model ctrl d_cosim simulation=./ctrl.so\n",
                     "vin in 0 pwl file=wave.txt\n"):
            with self.assertRaises(spice.BenchError):
                self.key(folder, deck(folder, line))
        missing = deck(folder).replace(f"{folder}/header.spice", f"{folder}/absent.spice")
        with self.assertRaises(spice.BenchError):
            self.key(folder, missing)

    def test_unclosed_subcircuit_fails(self):
        folder = self.bench_folder("broken", CELLS.replace(".ends spare\n", ""))
        with self.assertRaises(spice.BenchError):
            self.key(folder)

    def test_a_kept_run_gives_back_its_outputs_and_log(self):
        first, second = self.bench_folder("first"), self.bench_folder("second")
        calls = []

        def run(folder):
            def simulate():
                calls.append(folder)
                (folder / "run.txt").write_text("time v(out)\n0 1\n1e-9 2\n")
                return "out_level = 2\n"
            return simulate

        variables = {"SIGNOFF_NETLIST": str(first / "cells.spice"), "PDK_ROOT": str(self.kit)}
        with mock.patch.object(spice, "CACHE", self.root / "cache"), mock.patch.dict(os.environ, variables):
            self.assertEqual(spice.cached_run(first, "run", deck(first), run(first)), "out_level = 2\n")
            os.environ["SIGNOFF_NETLIST"] = str(second / "cells.spice")
            self.assertEqual(spice.cached_run(second, "run", deck(second), run(second)), "out_level = 2\n")
        self.assertEqual(calls, [first])
        self.assertEqual((second / "run.txt").read_text(), "time v(out)\n0 1\n1e-9 2\n")
        self.assertEqual((second / "run.log").read_text(), "out_level = 2\n")
        self.assertIn("run ", (second / "cached_runs.txt").read_text())

    def test_a_failed_run_is_not_kept(self):
        folder = self.bench_folder("failing")

        def fail():
            raise spice.BenchError("ngspice failed")

        variables = {"SIGNOFF_NETLIST": str(folder / "cells.spice"), "PDK_ROOT": str(self.kit)}
        with mock.patch.object(spice, "CACHE", self.root / "cache"), mock.patch.dict(os.environ, variables):
            with self.assertRaises(spice.BenchError):
                spice.cached_run(folder, "run", deck(folder), fail)
            self.assertEqual([path for path in (self.root / "cache").iterdir() if path.is_dir()], [])


if __name__ == "__main__":
    unittest.main()
