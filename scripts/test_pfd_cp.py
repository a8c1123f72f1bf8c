"""Tests of the pfd_cp bench's sample deck and its figure reading."""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pfd_cp  # noqa: E402
from spice import BenchError  # noqa: E402

DECK = """xpfd vdd 0 ref fb en up upb dn dnb pwin pfd
* second pump for the static currents, switches driven from the bench
xpump_static vdd 0 up_static upb_static dn_static dnb_static en code2 code1 code0 a b out_static pump
* end of the second pump
.control
let full = 1
.endc
"""


class SampleDeck(unittest.TestCase):
    def test_second_pump_out_and_full_cleared(self):
        text = pfd_cp.sample_deck(DECK)
        self.assertNotIn("xpump_static", text)
        self.assertIn("xpfd vdd", text)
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


if __name__ == "__main__":
    unittest.main()
