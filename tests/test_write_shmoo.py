import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import columnsim  # noqa: E402
import write_shmoo  # noqa: E402


def grid(failing):
    return {(pw, assist): ((1.0, -120.0) if (pw, assist) in failing else (0.0, 10.0 * pw + assist))
            for pw in range(8) for assist in range(4)}


class ShmooTable(unittest.TestCase):
    def test_round_trip_keeps_each_point(self):
        failing = {(0, 0), (0, 1), (1, 0)}
        table = write_shmoo.read_shmoo(write_shmoo.shmoo_text(grid(failing)))
        self.assertEqual(len(table), 32)
        self.assertEqual({key for key, (passed, _) in table.items() if not passed}, failing)
        self.assertEqual(table[(0, 0)][1], -120.0)

    def test_pw_and_as_are_not_swapped(self):
        table = write_shmoo.read_shmoo(write_shmoo.shmoo_text(grid({(7, 0)})))
        self.assertFalse(table[(7, 0)][0])
        self.assertTrue(table[(0, 3)][0])
        self.assertEqual(table[(6, 2)][1], 62.0)
        self.assertEqual(table[(2, 3)][1], 23.0)

    def test_two_failed_writes_still_fail(self):
        results = grid(set())
        results[(2, 2)] = (2.0, -50.0)
        self.assertFalse(write_shmoo.read_shmoo(write_shmoo.shmoo_text(results))[(2, 2)][0])

    def test_missing_point_fails(self):
        results = grid(set())
        del results[(3, 1)]
        with self.assertRaises(columnsim.SimulationError):
            write_shmoo.shmoo_text(results)

    def test_garbled_table_fails(self):
        header = write_shmoo.HEADER + "\n"
        with self.assertRaises(ValueError):
            write_shmoo.read_shmoo(header + "0,0,1,-3.0\n")
        with self.assertRaises(ValueError):
            write_shmoo.read_shmoo("")
        with self.assertRaises(ValueError):
            write_shmoo.read_shmoo(header + "0,0,1,-3.0,1\n")


if __name__ == "__main__":
    unittest.main()
