"""Tests of the pfd_cp bench's sample deck and its figure reading."""

import contextlib
import io
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import pfd_cp  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

DECK = """xpfd_pump vdd 0 ref fb en en code2 code1 code0 a b out pwin pfd_pump
* second pump for the static currents, switches forced over its PFD
xpfd_pump_static vdd 0 ref_static fb_static low en code2 code1 code0 a b out_static pwin_static pfd_pump
* end of the second pump
.control
let full = 1
.endc
"""


class SampleDeck(unittest.TestCase):
    def test_second_pump_out_and_full_cleared(self):
        text = pfd_cp.sample_deck(DECK)
        self.assertNotIn("xpfd_pump_static", text)
        self.assertIn("xpfd_pump vdd", text)
        self.assertIn("let full = 0", text)
        self.assertNotIn("let full = 1", text)

    def test_the_product_deck_has_both_markers(self):
        text = pfd_cp.sample_deck(pfd_cp.DECK.read_text())
        self.assertNotIn("static", "\n".join(line for line in text.split("\n") if line and line[0] in "xXvVrR"))

    def test_a_sample_keeps_the_loop_drive(self):
        text = pfd_cp.sample_deck(pfd_cp.DECK.read_text())
        for kept in ("xfbdiv_out count clki div_rst fb vdd 0 fbdiv_out", "xosync fb vdd osync_x copy_sync_input",
                     "alterparam dcal = $&dcal_value", ".subckt copy_sync_input", "let dz_run = full and"):
            self.assertIn(kept, text)

    def test_missing_or_doubled_markers_fail(self):
        for broken in (DECK.replace("* end of the second pump\n", ""), DECK.replace("let full = 1\n", ""),
                       DECK + "let full = 1\n",
                       "* end of the second pump\n" + DECK.replace("* end of the second pump\n", "")):
            with self.assertRaises(BenchError):
                pfd_cp.sample_deck(broken)


class InnerNets(unittest.TestCase):
    TEXT = "meas tran a when v({{xpfd_pump:up}})=0.6\nr1 src {{xpfd_pump_static:xpfd.up_qn}} 1\n"

    def test_each_placeholder_named_once(self):
        asked = []
        text = pfd_cp.inner_nets(self.TEXT + "v({{xpfd_pump:up}})\n",
                                 lambda instance, path: asked.append(path) or f"{instance}/{path}")
        self.assertEqual(text, "meas tran a when v(xpfd_pump/up)=0.6\nr1 src xpfd_pump_static/xpfd.up_qn 1\n"
                               "v(xpfd_pump/up)\n")
        self.assertEqual(sorted(asked), ["up", "xpfd.up_qn"])

    def test_schematic_and_flat_netlists(self):
        for netlist, qn in ((ROOT / "circuits" / "pfd_pump.spice", "xpfd_pump_static.xpfd.up_qn"),
                            (ROOT / "tests" / "cases" / "modelbench" / "pfd_pump_flat.spice", "xpfd_pump_static.xpfd_up_qn")):
            with mock.patch.dict(os.environ, {"SIGNOFF_NETLIST": str(netlist)}):
                text = pfd_cp.inner_nets(self.TEXT, spice.inner)
            self.assertIn("v(xpfd_pump.up)", text)
            self.assertIn(f"src {qn} 1", text)

    def test_the_product_deck_resolves_in_the_schematic(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_NETLIST": str(ROOT / "circuits" / "pfd_pump.spice")}):
            for text in (pfd_cp.DECK.read_text(), pfd_cp.sample_deck(pfd_cp.DECK.read_text())):
                resolved = pfd_cp.inner_nets(text, spice.inner)
                self.assertIn("v(xpfd_pump.xpfd.ref_win)", resolved)
                self.assertNotIn("v(up)", resolved)
            full = pfd_cp.inner_nets(pfd_cp.DECK.read_text(), spice.inner)
        for net in ("up", "upb", "dn", "dnb"):
            self.assertIn(f"_src xpfd_pump_static.{net} 1\n", full)

    def test_a_stray_brace_fails(self):
        for broken in ("v({{xpfd_pump up}})", "v({{xpfd_pump:up})", "v(up}})"):
            with self.assertRaises(BenchError):
                pfd_cp.inner_nets(broken, lambda instance, path: f"{instance}.{path}")


class Figures(unittest.TestCase):
    LOG = "Circuit: * pfd_cp\nstatic_phase_error_ps = 3.8288\nreset_width_ps = 2.3614e+02\nnoise = 1\n"

    def test_known_values(self):
        found = pfd_cp.figures(self.LOG, ("static_phase_error_ps", "reset_width_ps"))
        self.assertEqual(found, {"static_phase_error_ps": 3.8288, "reset_width_ps": 236.14})

    def test_signed_error_keeps_its_sign(self):
        log = self.LOG + "static_phase_error_signed_ps = -3.8288\n"
        found = pfd_cp.figures(log, ("static_phase_error_ps", "static_phase_error_signed_ps"))
        self.assertEqual(found["static_phase_error_signed_ps"], -3.8288)
        self.assertIn("static_phase_error_signed_ps", pfd_cp.SAMPLE_FIGURES)
        with self.assertRaises(BenchError):
            pfd_cp.figures(self.LOG, ("static_phase_error_ps", "static_phase_error_signed_ps"))

    def test_missing_twice_or_garbled_fail(self):
        for log in (self.LOG.replace("reset_width_ps = 2.3614e+02\n", ""),
                    self.LOG + "reset_width_ps = 1\n",
                    self.LOG.replace("3.8288", "nan"),
                    self.LOG.replace("3.8288", "3.8 ps")):
            with self.assertRaises(BenchError):
                pfd_cp.figures(log, ("static_phase_error_ps", "reset_width_ps"))


class StaticPhaseError(unittest.TestCase):
    LOG = "".join(f"{name} = {index + 1}\n" for index, name in enumerate(pfd_cp.FIGURES))

    def run_bench(self, argv, seed=""):
        decks = []

        def ngspice(folder, name, text):
            decks.append(text)
            return self.LOG

        with tempfile.TemporaryDirectory() as folder:
            settings = {"SIGNOFF_DIR": folder, "SIGNOFF_VDD": "1.2", "SIGNOFF_SEED": seed,
                        "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": str(ROOT / "circuits" / "pfd_pump.spice")}
            printed = io.StringIO()
            with mock.patch.dict(os.environ, settings), mock.patch.object(spice, "spiceinit"), \
                    mock.patch.object(spice, "ngspice", ngspice), contextlib.redirect_stdout(printed):
                pfd_cp.main(argv)
        self.assertEqual(len(decks), 1)
        names = [line.partition(" = ")[0] for line in printed.getvalue().splitlines()]
        return decks[0], names

    def test_the_switch_runs_the_sample_deck(self):
        deck, names = self.run_bench(["--static-phase-error"])
        self.assertEqual(names, list(pfd_cp.SAMPLE_FIGURES))
        self.assertIn("let full = 0", deck)
        self.assertNotIn("xpfd_pump_static", deck)

    def test_a_seed_alone_runs_the_sample_deck(self):
        deck, names = self.run_bench([], seed="7")
        self.assertEqual(names, list(pfd_cp.SAMPLE_FIGURES))
        self.assertNotIn("xpfd_pump_static", deck)

    def test_without_either_the_full_deck_runs(self):
        deck, names = self.run_bench([])
        self.assertEqual(names, list(pfd_cp.FIGURES))
        self.assertIn("let full = 1", deck)
        self.assertIn("xpfd_pump_static", deck)


class Surroundings(unittest.TestCase):
    def test_cells_the_netlist_lacks_come_from_their_schematics(self):
        netlist = ".subckt bias vdd vss\n.ends\n.SUBCKT lpf a b c\n.ends\n.subckt pfd_pump a\n.ends\n"
        names = [path.name for path in pfd_cp.surroundings(netlist)]
        self.assertEqual(names, ["fbdiv.spice", "outdiv.spice"])

    def test_a_whole_netlist_needs_nothing(self):
        netlist = "".join(f".subckt {cell} a\n.ends\n" for cell in pfd_cp.SURROUNDING)
        self.assertEqual(pfd_cp.surroundings(netlist), [])

    def test_a_prefix_is_no_match(self):
        names = [path.name for path in pfd_cp.surroundings(".subckt bias_copy a\n.ends\n")]
        self.assertIn("bias.spice", names)

    def test_a_missing_schematic_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(BenchError):
            pfd_cp.surroundings("", circuits=Path(folder))


if __name__ == "__main__":
    unittest.main()
