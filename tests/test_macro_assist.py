"""The kick count of the whole-macro assist testbench (gen_macro.kick_measures), run through
ngspice on made-up waveforms with known answers, and the check of a failed run that
macro_assist and the column write testbench share (columnsim.checked)."""
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import columnsim  # noqa: E402
import gen_macro  # noqa: E402

DECK = pathlib.Path("kicks.sp")

# One write of 0xFFFF, the third cycle: its access phase runs from 700 to 800 ns, and the
# measures look until the next CLK fall at 900 ns.
START, STOP = 700, 800


def one_write():
    program = gen_macro.woken()
    program.write(0, 0xFFFF)
    return program


def pwl(points):
    return " ".join(f"{time}n {level}" for time, level in points)


def dip(depth, begin, end):
    """WWLB at VDD, grounded through the access phase, and at depth from begin to end."""
    return pwl([(0, 0.75), (START - 50, 0.75), (START - 48, 0), (begin, 0), (begin + 1, depth),
                (end, depth), (end + 1, 0), (STOP + 20, 0), (STOP + 22, 0.75), (1000, 0.75)])


def pulse(begin, end):
    return pwl([(0, 0), (begin, 0), (begin + 1, 0.75), (end, 0.75), (end + 1, 0), (1000, 0)])


def deck(columns, shared=(720, 760), drop=None):
    """columns: for each of the 16 columns, (WWLB points, wp_local points). The nodes sit in
    subcircuits named as in the macro, so that the measures find xram.xcore.wwlb0 and
    xram.xcore.xwd0.wp_local."""
    lines = ["kick measures on made-up waveforms", ".param vdd=0.75", ".csparam half={vdd/2}"]
    for bit, (_, local) in enumerate(columns):
        lines += [f".subckt drv{bit}", f"VL wp_local 0 pwl({local})", f".ends drv{bit}"]
    lines.append(".subckt core")
    lines.append(f"VWP wp 0 pwl({pulse(*shared)})")
    for bit, (wwlb, _) in enumerate(columns):
        if bit == drop:
            continue
        lines.append(f"VB{bit} wwlb{bit} 0 pwl({wwlb})")
        lines.append(f"Xwd{bit} drv{bit}")
    lines += [".ends core", ".subckt top", "Xcore core", ".ends top", "Xram top",
              ".tran 1n 1000n", ".control", "run"]
    lines += gen_macro.kick_measures(one_write())
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(text):
    folder = pathlib.Path(tempfile.mkdtemp())
    try:
        (folder / DECK).write_text(text)
        return subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True,
                              text=True, timeout=120, env=dict(os.environ, HOME=str(folder)))
    finally:
        shutil.rmtree(folder)


def figures(text):
    output = columnsim.checked(simulate(text), DECK)
    return columnsim.parse_measures(output, ("kicks_lost", "kick_highest_mv", "shared_highest_mv"))


LOCAL = pulse(730, 790)


class Kicks(unittest.TestCase):
    def test_deep_kicks_within_the_local_pulse_count_none(self):
        values = figures(deck([(dip(-0.12, 740, 780), LOCAL)] * 16))
        self.assertEqual(values["kicks_lost"], 0)
        self.assertAlmostEqual(values["kick_highest_mv"], -120, delta=1)
        # the shared WP ends at 760 ns, inside the dip
        self.assertAlmostEqual(values["shared_highest_mv"], -120, delta=1)

    def test_shallow_kick_is_lost_and_sets_the_highest(self):
        for order in ((-0.03, -0.09), (-0.09, -0.03)):
            with self.subTest(order=order):
                columns = [(dip(-0.12, 740, 780), LOCAL)] * 14
                columns += [(dip(order[0], 740, 780), LOCAL), (dip(order[1], 740, 780), LOCAL)]
                values = figures(deck(columns))
                self.assertEqual(values["kicks_lost"], 1)
                self.assertAlmostEqual(values["kick_highest_mv"], -30, delta=1)

    def test_kick_after_the_local_pulse_is_lost(self):
        columns = [(dip(-0.12, 740, 780), LOCAL)] * 15 + [(dip(-0.2, 792, 799), LOCAL)]
        values = figures(deck(columns))
        self.assertEqual(values["kicks_lost"], 1)
        self.assertAlmostEqual(values["kick_highest_mv"], 0, delta=1)

    def test_kick_after_the_rise_within_the_local_pulse_counts(self):
        # the window runs to the next CLK fall, so a kick that lands after the CLK rise
        # while the driver's pulse is still high is found, and one after the fall is not
        late = pwl([(0, 0.75), (640, 0.75), (642, 0), (810, 0), (811, -0.1), (830, -0.1), (831, 0),
                    (1000, 0)])
        after = pwl([(0, 0.75), (640, 0.75), (642, 0), (905, 0), (906, -0.1), (950, -0.1),
                     (951, 0), (1000, 0)])
        columns = [(late, pulse(730, 840))] * 15 + [(after, pulse(730, 990))]
        values = figures(deck(columns))
        self.assertEqual(values["kicks_lost"], 1)
        self.assertAlmostEqual(values["kick_highest_mv"], 0, delta=1)
        values = figures(deck([(late, pulse(730, 840))] * 16))
        self.assertEqual(values["kicks_lost"], 0)
        self.assertAlmostEqual(values["kick_highest_mv"], -100, delta=1)

    def test_pulse_that_never_reaches_the_driver_loses_the_kick(self):
        flat = pwl([(0, 0), (1000, 0.3)])
        columns = [(dip(-0.12, 740, 780), LOCAL)] * 15 + [(dip(-0.12, 740, 780), flat)]
        self.assertEqual(figures(deck(columns))["kicks_lost"], 1)

    def test_late_kick_shows_in_the_shared_figure_only(self):
        values = figures(deck([(dip(-0.12, 770, 785), LOCAL)] * 16, shared=(720, 765)))
        self.assertEqual(values["kicks_lost"], 0)
        self.assertAlmostEqual(values["shared_highest_mv"], 0, delta=1)

    def test_missing_column_fails(self):
        # ngspice still prints kicks_lost = 0 here, and exits 0
        result = simulate(deck([(dip(-0.12, 740, 780), LOCAL)] * 16, drop=5))
        self.assertIn("kicks_lost = 0", result.stdout)
        with self.assertRaises(columnsim.SimulationError):
            columnsim.checked(result, DECK)

    def test_failed_ngspice_fails(self):
        result = subprocess.CompletedProcess(["ngspice"], 1, "kicks_lost = 0\n", "")
        with self.assertRaises(columnsim.SimulationError):
            columnsim.checked(result, DECK)
        # bit_errors on standard output is a figure, not an error
        result = subprocess.CompletedProcess(["ngspice"], 0, "bit_errors = 0\n", "")
        self.assertEqual(columnsim.checked(result, DECK), "bit_errors = 0\n")

    def test_garbled_figure_fails(self):
        with self.assertRaises(columnsim.SimulationError):
            columnsim.parse_measures("kicks_lost = nan(ind)x\n", ("kicks_lost",))
        with self.assertRaises(columnsim.SimulationError):
            columnsim.parse_measures("kick_highest_mv = -20\n", ("kicks_lost",))


if __name__ == "__main__":
    unittest.main()
