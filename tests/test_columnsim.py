import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import columnsim  # noqa: E402


class ExtractedNames(unittest.TestCase):
    def test_cell_nodes_take_the_flat_names(self):
        text = ".ic v(xcol.x0.q)=0 v(xcol.x12.qb)={vdd}\n.save v(xcol.x15.q) v(wwlb)"
        self.assertEqual(columnsim.extracted_names(text),
                         ".ic v(xcol.x0_q)=0 v(xcol.x12_qb)={vdd}\n.save v(xcol.x15_q) v(wwlb)")

    def test_other_nodes_are_left_alone(self):
        text = "XCOL BL WL0 WWLA WWLB PRE_N SO VDD 0 column\n.meas tran q_one find v(xcol.x0.q) at=205n"
        renamed = columnsim.extracted_names(text)
        self.assertIn("XCOL BL WL0 WWLA WWLB PRE_N SO VDD 0 column", renamed)
        self.assertIn("v(xcol.x0_q)", renamed)
        self.assertNotIn("xcol.x0.q", renamed)

    def test_every_column_instance_is_renamed(self):
        text = ".nodeset v(xcolone.x3.q)=0 v(xcolzero.x15.qb)=0\nXCOLONE BL_ONE WWLA_ONE column"
        self.assertEqual(columnsim.extracted_names(text),
                         ".nodeset v(xcolone.x3_q)=0 v(xcolzero.x15_qb)=0\nXCOLONE BL_ONE WWLA_ONE column")

    def test_names_already_flat_do_not_change(self):
        text = "v(xcol.x3_q)"
        self.assertEqual(columnsim.extracted_names(text), text)


if __name__ == "__main__":
    unittest.main()
