import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from measure import (MeasureError, crossing, delay_fit, falling_trip, longest, quadratic, read_printed,  # noqa: E402
                     read_table, tap_step, value_at, worst_difference)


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


class Trim(unittest.TestCase):
    def test_tap_step_known(self):
        # taps of 0.25 % of the untrimmed ratio, codes -16, 0 and 15
        low, untrimmed, high = (0.5756 * (1 + 0.0025 * code) for code in (-16, 0, 15))
        self.assertAlmostEqual(tap_step(low, untrimmed, high) / 0.0025, 1.0, places=9)

    def test_tap_step_refuses_swapped_or_garbled_ratios(self):
        with self.assertRaises(MeasureError):
            tap_step(0.5900, 0.5756, 0.5526)
        with self.assertRaises(MeasureError):
            tap_step(0.5526, 0.5950, 0.5900)
        with self.assertRaises(MeasureError):
            tap_step(0.5526, float("nan"), 0.5900)
        with self.assertRaises(MeasureError):
            tap_step(-0.5526, 0.0, 0.5900)

    def test_worst_difference_in_both_orders(self):
        model = {15: 1.1205, -16: 1.0370}
        self.assertAlmostEqual(worst_difference(model, {15: 1.1200, -16: 1.0368}), 0.5e-3, places=12)
        self.assertAlmostEqual(worst_difference(model, {15: 1.1203, -16: 1.0361}), 0.9e-3, places=12)
        self.assertAlmostEqual(worst_difference(model, {15: 1.1212, -16: 1.0373}), 0.7e-3, places=12)

    def test_worst_difference_refuses_missing_or_garbled_values(self):
        with self.assertRaises(MeasureError):
            worst_difference({15: 1.12}, {15: 1.12, -16: 1.04})
        with self.assertRaises(MeasureError):
            worst_difference({15: 1.12, -16: 1.04}, {15: 1.12, 16: 1.04})
        with self.assertRaises(MeasureError):
            worst_difference({}, {})
        with self.assertRaises(MeasureError):
            worst_difference({15: 1.12, -16: float("nan")}, {15: 1.12, -16: 1.04})


class FallingTrip(unittest.TestCase):
    def sweep(self):
        """Rail from 1.2 V down at 1 V/s from 0.1 s, output falling from 3.3 V to 0 at 0.2 s."""
        times = [index * 0.01 for index in range(41)]
        rail = [1.2 - max(0.0, time - 0.1) for time in times]
        output = [3.3 if time < 0.195 else 0.0 if time > 0.205 else 3.3 * (0.205 - time) / 0.01 for time in times]
        return times, rail, output

    def test_trip_known(self):
        times, rail, output = self.sweep()
        self.assertAlmostEqual(falling_trip(times, rail, output, 1.65, 0.1, 1.0, 1.2), 1.1, places=9)

    def test_output_low_at_the_start(self):
        times, rail, output = self.sweep()
        with self.assertRaises(MeasureError):
            falling_trip(times, rail, output, 1.65, 0.25, 0.8, 1.2)

    def test_trip_outside_the_window(self):
        times, rail, output = self.sweep()
        with self.assertRaises(MeasureError):
            falling_trip(times, rail, output, 1.65, 0.1, 1.0, 1.09)
        with self.assertRaises(MeasureError):
            falling_trip(times, rail, output, 1.65, 0.1, 1.11, 1.2)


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
