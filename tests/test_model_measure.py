import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from measure import MeasureError, crossing, delay_fit, longest, quadratic, read_printed, read_table, value_at  # noqa: E402


def triangle():
    """0 V to 2 V in 2 s and back to 0 V at 4 s, 0.1 s a sample."""
    times = [index * 0.1 for index in range(41)]
    values = [time if time <= 2 else 4 - time for time in times]
    return times, values


class Crossing(unittest.TestCase):
    def test_rising_edge(self):
        times, values = triangle()
        self.assertAlmostEqual(crossing(times, values, 0.55, "rise"), 0.55, places=9)

    def test_falling_edge_is_not_the_rising_one(self):
        times, values = triangle()
        self.assertAlmostEqual(crossing(times, values, 0.55, "fall"), 3.45, places=9)

    def test_window(self):
        times, values = triangle()
        with self.assertRaises(MeasureError):
            crossing(times, values, 0.55, "rise", start=1.0)
        self.assertAlmostEqual(crossing(times, values, 1.5, "fall", start=2.0, stop=3.0), 2.5, places=9)

    def test_level_beside_the_signal(self):
        times, values = triangle()
        half = [0.5] * len(times)
        self.assertAlmostEqual(crossing(times, values, half, "rise"), 0.5, places=9)

    def test_no_crossing(self):
        times, values = triangle()
        with self.assertRaises(MeasureError):
            crossing(times, values, 2.5, "rise")
        with self.assertRaises(MeasureError):
            crossing(times, values, 1.0, "up")

    def test_value_at(self):
        times, values = triangle()
        self.assertAlmostEqual(value_at(times, values, 1.25), 1.25, places=9)
        self.assertAlmostEqual(value_at(times, values, 3.25), 0.75, places=9)
        with self.assertRaises(MeasureError):
            value_at(times, values, 5.0)


class Fits(unittest.TestCase):
    def test_quadratic_known(self):
        # y = 0.6 + 2e-5 d - 3e-7 d^2 about 27 C
        def curve(x):
            return 0.6 + 2e-5 * (x - 27) - 3e-7 * (x - 27) ** 2

        c0, c1, c2 = quadratic([(x, curve(x)) for x in (-40, 27, 125)], 27)
        self.assertAlmostEqual(c0, 0.6, places=12)
        self.assertAlmostEqual(c1 / 2e-5, 1.0, places=9)
        self.assertAlmostEqual(c2 / -3e-7, 1.0, places=9)

    def test_quadratic_about_another_centre(self):
        c0, c1, c2 = quadratic([(-40, 1.0), (27, 2.0), (125, 0.5)], 125)
        self.assertAlmostEqual(c0, 0.5, places=12)
        c0, c1, c2 = quadratic([(125, 0.5), (-40, 1.0), (27, 2.0)], 125)
        self.assertAlmostEqual(c0, 0.5, places=12)

    def test_quadratic_needs_three_points(self):
        with self.assertRaises(MeasureError):
            quadratic([(27, 1.0), (27, 2.0), (125, 0.5)], 27)

    def test_delay_fit_known(self):
        # t = 0.3 us + 4e-9 V s / overdrive
        t_inf, q = delay_fit(10e-3, 0.3e-6 + 4e-9 / 10e-3, 80e-3, 0.3e-6 + 4e-9 / 80e-3)
        self.assertAlmostEqual(t_inf / 0.3e-6, 1.0, places=9)
        self.assertAlmostEqual(q / 4e-9, 1.0, places=9)

    def test_delay_fit_refuses_swapped_overdrives(self):
        with self.assertRaises(MeasureError):
            delay_fit(80e-3, 0.35e-6, 10e-3, 0.7e-6)
        with self.assertRaises(MeasureError):
            delay_fit(10e-3, -0.7e-6, 80e-3, 0.35e-6)

    def test_longest_in_both_orders(self):
        self.assertEqual(longest([13e-6, 0.6e-6]), 13e-6)
        self.assertEqual(longest([0.6e-6, 13e-6]), 13e-6)
        with self.assertRaises(MeasureError):
            longest([])
        with self.assertRaises(MeasureError):
            longest([1e-6, float("nan")])


class Reading(unittest.TestCase):
    def test_printed_values(self):
        text = "Circuit: x\nv(vref) = 5.998e-01\nk_fall_h = 5.5555e-01\n"
        self.assertEqual(read_printed(text, ["v(vref)", "k_fall_h"]), {"v(vref)": 0.5998, "k_fall_h": 0.55555})

    def test_printed_value_missing_twice_or_garbled(self):
        with self.assertRaises(MeasureError):
            read_printed("v(vref) = 5.998e-01\n", ["v(vbg)"])
        with self.assertRaises(MeasureError):
            read_printed("v(vref) = 1\nv(vref) = 2\n", ["v(vref)"])
        with self.assertRaises(MeasureError):
            read_printed("v(vref) = nan\n", ["v(vref)"])

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(Path(handle.name).unlink)
        return handle.name

    def test_table(self):
        path = self.write(" time v(a) v(b)\n 0 1 2\n 1e-6 1.5 2.5\n 2e-6 2 3\n")
        table = read_table(path, ["v(b)"])
        self.assertEqual(table["time"], [0.0, 1e-6, 2e-6])
        self.assertEqual(table["v(b)"], [2.0, 2.5, 3.0])

    def test_table_missing_column_garbled_or_short(self):
        with self.assertRaises(MeasureError):
            read_table(self.write(" time v(a)\n 0 1\n 1 2\n 2 3\n"), ["v(b)"])
        with self.assertRaises(MeasureError):
            read_table(self.write(" time v(a)\n 0 1\n 1 x\n 2 3\n"), ["v(a)"])
        with self.assertRaises(MeasureError):
            read_table(self.write(" time v(a)\n 0 1\n 1\n 2 3\n"), ["v(a)"])
        with self.assertRaises(MeasureError):
            read_table(self.write(" time v(a)\n 0 1\n 2 2\n 1 3\n"), ["v(a)"])
        with self.assertRaises(MeasureError):
            read_table("/nonexistent/wave.txt", ["v(a)"])


if __name__ == "__main__":
    unittest.main()
