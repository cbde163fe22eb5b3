import contextlib
import io
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "trim"))

import trim  # noqa: E402

NOMINAL = trim.RC_NOMINAL


def table(scale):
    """RC of a bank of 40 fixed units and 5 binary bits, nominal at code 13 for scale 1."""
    return [NOMINAL * scale * (40 + code) / 53 for code in range(32)]


class Counter:

    def __init__(self, values):
        self.values, self.asked = values, []

    def __call__(self, code):
        self.asked.append(code)
        return self.values[code]


class HeldPair(unittest.TestCase):

    def test_nominal_pair(self):
        self.assertAlmostEqual(trim.rc_from_held(-0.2304, 0.2304) * 1e9, 488.28, places=2)

    def test_half_swing_doubles_rc(self):
        self.assertAlmostEqual(trim.rc_from_held(-0.1152, 0.1152) * 1e9, 976.56, places=2)

    def test_offset_cancels(self):
        self.assertAlmostEqual(trim.rc_from_held(-0.2004, 0.2604) * 1e9, 488.28, places=2)
        self.assertAlmostEqual(trim.rc_from_held(-0.2604, 0.2004) * 1e9, 488.28, places=2)

    def test_swapped_sign_refused(self):
        with self.assertRaisesRegex(trim.TrimError, "not monotonic"):
            trim.rc_from_held(0.256, -0.256)

    def test_equal_pair_refused(self):
        with self.assertRaisesRegex(trim.TrimError, "not monotonic"):
            trim.rc_from_held(0.3, 0.3)

    def test_out_of_range_refused(self):
        for pair in [(-0.09, 0.256), (-0.256, 0.09), (-0.51, 0.256), (-0.256, 0.51), (-0.512, 0.512)]:
            with self.subTest(pair=pair), self.assertRaisesRegex(trim.TrimError, "outside"):
                trim.rc_from_held(*pair)

    def test_limits_accepted(self):
        trim.rc_from_held(-0.1, 0.304)
        trim.rc_from_held(-0.304, 0.1)

    def test_upper_limit_is_what_int2_holds(self):
        # 1.9 units of x1 at 0.16 V a unit
        self.assertAlmostEqual(trim.HELD_LIMITS[1], 0.304)

    def test_held_beyond_int2_refused(self):
        # 0.31 V is an RC 26 % short at Vtest = 0.09 V, within the old 0.5 V limit
        for pair in [(-0.31, 0.256), (-0.256, 0.31), (-0.305, 0.305)]:
            with self.subTest(pair=pair), self.assertRaisesRegex(trim.TrimError, "int2 cannot hold"):
                trim.rc_from_held(*pair)

    def test_not_a_number_refused(self):
        with self.assertRaises(trim.TrimError):
            trim.rc_from_held(float("nan"), 0.256)


class Search(unittest.TestCase):

    def test_nominal_table(self):
        code, measured = trim.search(Counter(table(1.0)))
        self.assertEqual(code, 13)
        self.assertAlmostEqual(measured[13], NOMINAL)

    def test_upper_neighbour_nearer(self):
        # nominal falls 0.8 of a step above code 9
        rc = table(1.0)
        rc = [value * NOMINAL / (rc[9] + 0.8 * (rc[10] - rc[9])) for value in rc]
        self.assertEqual(trim.search(Counter(rc))[0], 10)

    def test_lower_neighbour_nearer(self):
        # nominal falls 0.2 of a step above code 21
        rc = table(1.0)
        rc = [value * NOMINAL / (rc[21] + 0.2 * (rc[22] - rc[21])) for value in rc]
        self.assertEqual(trim.search(Counter(rc))[0], 21)

    def test_every_target(self):
        rc = table(1.0)
        for target in range(32):
            for fraction, expected in ((0.3, target), (0.7, target + 1)):
                if expected > 31:
                    continue
                upper = rc[target + 1] if target < 31 else rc[target] * 1.02
                nominal = rc[target] + fraction * (upper - rc[target])
                with self.subTest(target=target, fraction=fraction):
                    self.assertEqual(trim.search(Counter(rc), nominal)[0], expected)

    def test_beyond_the_bank_fails(self):
        for scale in (1.5, 0.6):
            with self.subTest(scale=scale), self.assertRaisesRegex(trim.TrimError, "beyond the bank"):
                trim.search(Counter(table(scale)))

    def test_ends_within_half_a_step(self):
        # nominal 0.4 of the last step beyond either end is still trimmed; 0.6 is not
        rc = table(1.0)
        below, above = rc[0] - 0.4 * (rc[1] - rc[0]), rc[31] + 0.4 * (rc[31] - rc[30])
        self.assertEqual(trim.search(Counter(rc), below)[0], 0)
        self.assertEqual(trim.search(Counter(rc), above)[0], 31)
        for nominal in (rc[0] - 0.6 * (rc[1] - rc[0]), rc[31] + 0.6 * (rc[31] - rc[30])):
            with self.subTest(nominal=nominal), self.assertRaisesRegex(trim.TrimError, "more than half a step"):
                trim.search(Counter(rc), nominal)

    def test_falling_bank_fails(self):
        rc = table(1.0)
        rc[30], rc[31] = rc[31], rc[30]
        with self.assertRaisesRegex(trim.TrimError, "does not rise from code 30"):
            trim.search(Counter(rc), rc[30])

    def test_each_code_simulated_once(self):
        measure = Counter(table(1.0))
        trim.search(measure)
        self.assertEqual(len(measure.asked), len(set(measure.asked)))
        self.assertLessEqual(len(measure.asked), 7)

    def test_error_stops_search(self):
        def measure(code):
            raise trim.TrimError("held pair is not monotonic")
        with self.assertRaises(trim.TrimError):
            trim.search(measure)


class Procedure(unittest.TestCase):

    class Bank:
        """Held pairs of an ideal bank with 3 mV of offset."""

        def __init__(self, scale):
            self.rc = table(scale)

        def held_pair(self, code):
            swing = trim.VTEST * trim.INTEGRATE_CLOCKS * trim.PERIOD / self.rc[code]
            return 0.003 - swing, 0.003 + swing

    def test_code_and_widest_pair(self):
        # visits 16, 8, 12, 14, 13: the widest pair is at 8, the lowest RC visited
        with contextlib.redirect_stderr(io.StringIO()):
            code, rc, pair, widest = trim.trim(self.Bank(1.0))
        self.assertEqual((code, widest), (13, 8))
        self.assertAlmostEqual(rc, NOMINAL)
        self.assertAlmostEqual(pair[1] - pair[0], 0.4608)

    def test_first_code_beyond_int2_refused(self):
        # RC 30 % short: code 16 holds 0.315 V with the offset, beyond what int2 holds
        with contextlib.redirect_stderr(io.StringIO()), \
                self.assertRaisesRegex(trim.TrimError, "^code 16: .*int2 cannot hold"):
            trim.trim(self.Bank(0.7))

    def test_widest_pair_at_a_fast_corner(self):
        # RC 15 % short: visits 16, 24, 20, 22, 23, of which 16 has the lowest RC
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(trim.trim(self.Bank(0.85))[3], 16)


class CodesLeft(unittest.TestCase):

    def test_counts(self):
        self.assertEqual(trim.codes_left(10), {"codes_below": 10, "codes_above": 21, "codes_margin": 10})
        self.assertEqual(trim.codes_left(29), {"codes_below": 29, "codes_above": 2, "codes_margin": 2})

    def test_ends(self):
        self.assertEqual(trim.codes_left(0)["codes_margin"], 0)
        self.assertEqual(trim.codes_left(31)["codes_margin"], 0)
        self.assertEqual(trim.codes_left(31)["codes_below"], 31)

    def test_outside_the_bank_refused(self):
        for code in (-1, 32):
            with self.subTest(code=code), self.assertRaises(trim.TrimError):
                trim.codes_left(code)


class Int2Errors(unittest.TestCase):

    def test_known_errors(self):
        figures = trim.int2_errors(2 * trim.PERIOD * 1.02, 5 * trim.PERIOD * 0.99)
        self.assertAlmostEqual(figures["int2_r2c2_error_pct"], 2.0)
        self.assertAlmostEqual(figures["int2_rdac2c2_error_pct"], -1.0)
        self.assertAlmostEqual(figures["int2_r2c2_ns"], 159.375)
        self.assertAlmostEqual(figures["int2_rdac2c2_ns"], 386.71875)

    def test_worst_in_either_order(self):
        # the larger magnitude wins with its sign, whichever configuration holds it
        cases = [((1.02, 0.97), -3.0), ((0.97, 1.02), -3.0), ((1.04, 0.99), 4.0), ((0.99, 1.04), 4.0)]
        for (r2, rdac2), expected in cases:
            with self.subTest(r2=r2, rdac2=rdac2):
                figures = trim.int2_errors(2 * trim.PERIOD * r2, 5 * trim.PERIOD * rdac2)
                self.assertAlmostEqual(figures["int2_rc_error_pct"], expected)

    def test_nominals_are_not_swapped(self):
        # each configuration against its own nominal: swapped, both read far off
        figures = trim.int2_errors(5 * trim.PERIOD, 2 * trim.PERIOD)
        self.assertAlmostEqual(figures["int2_r2c2_error_pct"], 150.0)
        self.assertAlmostEqual(figures["int2_rdac2c2_error_pct"], -60.0)

    def test_bad_values_refused(self):
        for pair in [(0.0, 390e-9), (156e-9, -1e-9), (float("nan"), 390e-9), (156e-9, float("inf"))]:
            with self.subTest(pair=pair), self.assertRaises(trim.TrimError):
                trim.int2_errors(*pair)


class Steps(unittest.TestCase):

    def test_monotonic_table(self):
        steps = trim.steps_pct(table(1.0))
        self.assertEqual(len(steps), 31)
        self.assertAlmostEqual(steps[0], 2.5, places=6)
        self.assertAlmostEqual(steps[-1], 100 / 70, places=6)
        self.assertAlmostEqual(min(steps), 100 / 70, places=6)
        self.assertAlmostEqual(max(steps), 2.5, places=6)

    def test_falling_step_is_negative(self):
        rc = table(1.0)
        rc[16], rc[17] = rc[17], rc[16]
        steps = trim.steps_pct(rc)
        self.assertLess(min(steps), 0)
        self.assertAlmostEqual(steps[16], 100 * (rc[17] / rc[16] - 1))


class Parse(unittest.TestCase):

    LOG = """Circuit: trim of int1 by held voltages, code 13
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 12958
held_plus_at        =  2.385342e-06
held_minus_at       =  5.354092e-06
held_plus           =  -2.575000e-01
held_minus          =  2.561000e-01
"""

    def test_values(self):
        figures = trim.parse_figures(self.LOG, ["held_plus", "held_minus"])
        self.assertEqual(figures, {"held_plus": -0.2575, "held_minus": 0.2561})

    def test_names_are_whole(self):
        figures = trim.parse_figures(self.LOG, ["held_plus_at"])
        self.assertEqual(figures["held_plus_at"], 2.385342e-06)

    def test_print_format(self):
        self.assertEqual(trim.parse_figures("rc_code7 = 4.6012e-07\n", ["rc_code7"]), {"rc_code7": 4.6012e-07})

    def test_missing_value(self):
        with self.assertRaisesRegex(trim.TrimError, "no value for held_minus"):
            trim.parse_figures(self.LOG.replace("held_minus ", "other "), ["held_plus", "held_minus"])

    def test_empty_log(self):
        with self.assertRaises(trim.TrimError):
            trim.parse_figures("", ["held_plus"])

    def test_garbled_value(self):
        for garbled in ("failed", "-2.57e-0x", "nan"):
            with self.subTest(value=garbled), self.assertRaises(trim.TrimError):
                trim.parse_figures(self.LOG.replace("-2.575000e-01", garbled), ["held_plus"])

    def test_failed_measure(self):
        log = self.LOG.replace("held_minus          =  2.561000e-01\n",
                               " meas tran held_minus find held at=5.7e-06 failed!\n")
        with self.assertRaises(trim.TrimError):
            trim.parse_figures(log, ["held_plus", "held_minus"])

    def test_ngspice_errors(self):
        for line in ("Error: no such vector as held.", "doAnalyses: TRAN:  Timestep too small; time = 1e-06",
                     "./trim_seq.vvp: Unable to open input file.",
                     "Instance: a.xseq.acore   Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0."):
            with self.subTest(line=line), self.assertRaisesRegex(trim.TrimError, "ngspice reported"):
                trim.parse_figures(self.LOG + line + "\n", ["held_plus"])

    def test_transient_operating_point_refused(self):
        trim.check_operating_point("Warning: source stepping failed\nNote: Transient op finished successfully\n")
        with self.assertRaisesRegex(trim.TrimError, "transient"):
            trim.check_operating_point("Warning: source stepping failed\nNote: Transient op started\n")

    def test_netlist_source(self):
        self.assertEqual(trim.netlist_source("* The cells of bench trim\n* int1, extracted by Magic\n.subckt int1 VDD\n"),
                         "extracted by Magic")
        self.assertEqual(trim.netlist_source(".subckt int1 VDD\n* int10, schematic\n"), "not stated")

    def test_netlist_source_of_int2(self):
        text = "* The cells of bench trim\n* int1, extracted by the project\n* int2, extracted by Magic\n"
        self.assertEqual(trim.netlist_source(text, "int2"), "extracted by Magic")
        self.assertEqual(trim.netlist_source(text, "int1"), "extracted by the project")
        self.assertEqual(trim.netlist_source("* int1, extracted by the project\n* int2\n", "int2"), "not stated")

    def test_vdd_from_header(self):
        self.assertEqual(trim.read_vdd(".temp -40\n.param vdd=1.08\n.param vrefp=1.0\n"), 1.08)
        with self.assertRaises(trim.TrimError):
            trim.read_vdd(".temp 27\n.param vrefp=1.0\n")


if __name__ == "__main__":
    unittest.main()
