import os
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "spice"


class InnerTest(unittest.TestCase):
    def named(self, netlist, path):
        saved = os.environ.get("SIGNOFF_NETLIST")
        os.environ["SIGNOFF_NETLIST"] = str(CASES / netlist)
        try:
            return spice.inner("xtop.xpfd_pump", path)
        finally:
            if saved is None:
                del os.environ["SIGNOFF_NETLIST"]
            else:
                os.environ["SIGNOFF_NETLIST"] = saved

    def test_hierarchical_keeps_the_path(self):
        self.assertEqual(self.named("pfd_pump_hierarchical.spice", "xpump.x"), "xtop.xpfd_pump.xpump.x")

    def test_flat_joins_the_path(self):
        self.assertEqual(self.named("pfd_pump_flat.spice", "xpump.x"), "xtop.xpfd_pump.xpump_x")
        self.assertEqual(self.named("pfd_pump_flat.spice", "xpfd.ramp"), "xtop.xpfd_pump.xpfd_ramp")

    def test_netlist_without_the_cell_fails(self):
        with self.assertRaises(spice.BenchError):
            self.named("no_pfd_pump.spice", "xpump.x")

    def test_missing_netlist_fails(self):
        with self.assertRaises(spice.BenchError):
            self.named("absent.spice", "xpump.x")


if __name__ == "__main__":
    unittest.main()
