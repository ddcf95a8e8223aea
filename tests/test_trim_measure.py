import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "trim"))

from trim_measure import TrimError, code_word, error_pct, pick_code, worst_step  # noqa: E402


def ideal_taps(base=0.5756, step=0.0025):
    """Tap ratios for codes -16 to 15, tap 16 at base."""
    return [base * (1 + step * (index - 16)) for index in range(32)]


class PickCode(unittest.TestCase):
    def test_high_trip_asks_for_a_lower_tap(self):
        # 1 % high is four steps of 0.25 %, nearly
        self.assertEqual(pick_code(1.080 * 1.01, 1.080), -4)

    def test_low_trip_asks_for_a_higher_tap(self):
        self.assertEqual(pick_code(1.080 / 1.0075, 1.080), 3)

    def test_rounds_to_the_nearest_step(self):
        self.assertEqual(pick_code(1.080 / 1.0013, 1.080), 1)
        self.assertEqual(pick_code(1.080 / 1.0012, 1.080), 0)

    def test_clamped_to_the_range(self):
        self.assertEqual(pick_code(1.0, 1.080), 15)
        self.assertEqual(pick_code(1.2, 1.080), -16)

    def test_no_trip_fails(self):
        for trip in (-1.0, 0.0, float("nan")):
            with self.assertRaises(TrimError):
                pick_code(trip, 1.080)


class CodeWord(unittest.TestCase):
    def test_twos_complement(self):
        self.assertEqual(code_word(0), [0, 0, 0, 0, 0])
        self.assertEqual(code_word(15), [0, 1, 1, 1, 1])
        self.assertEqual(code_word(-16), [1, 0, 0, 0, 0])
        self.assertEqual(code_word(-1), [1, 1, 1, 1, 1])
        self.assertEqual(code_word(5), [0, 0, 1, 0, 1])

    def test_out_of_range_fails(self):
        for code in (16, -17):
            with self.assertRaises(TrimError):
                code_word(code)


class WorstStep(unittest.TestCase):
    def test_ideal_transfer(self):
        self.assertAlmostEqual(worst_step(ideal_taps()), 0.0, places=9)

    def test_one_wide_step_either_way(self):
        for where in (3, 27):
            taps = ideal_taps()
            lsb = 0.0025 * taps[16]
            for index in range(where + 1, 32):
                taps[index] += 0.3 * lsb
            self.assertAlmostEqual(worst_step(taps), 0.3, places=2)

    def test_picks_the_largest_of_unequal_errors_in_both_orders(self):
        for first, second in ((0.2, 0.4), (0.4, 0.2)):
            taps = ideal_taps()
            lsb = 0.0025 * taps[16]
            for index in range(6, 32):
                taps[index] += first * lsb
            for index in range(21, 32):
                taps[index] -= second * lsb
            self.assertAlmostEqual(worst_step(taps), 0.4, places=2)

    def test_swapped_bits_are_not_monotonic(self):
        # trim0 and trim1 swapped in the tree: index 1 and 2 trade places in every group of four
        taps = ideal_taps()
        swapped = []
        for index in range(32):
            low = index & 3
            low = {1: 2, 2: 1}.get(low, low)
            swapped.append(taps[(index & ~3) | low])
        self.assertGreater(worst_step(swapped), 1.5)

    def test_a_step_of_twice_the_size(self):
        self.assertAlmostEqual(worst_step(ideal_taps(step=0.005)), 1.0, places=6)

    def test_too_few_or_empty_taps_fail(self):
        with self.assertRaises(TrimError):
            worst_step(ideal_taps()[:10])
        with self.assertRaises(TrimError):
            worst_step([0.0] * 32)


class Error(unittest.TestCase):
    def test_distance_either_side(self):
        self.assertAlmostEqual(error_pct(1.0854, 1.080), 0.5, places=6)
        self.assertAlmostEqual(error_pct(1.0746, 1.080), 0.5, places=6)

    def test_no_trip_fails(self):
        with self.assertRaises(TrimError):
            error_pct(-1.0, 1.080)


if __name__ == "__main__":
    unittest.main()
