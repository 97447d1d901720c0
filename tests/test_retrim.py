import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import retrim  # noqa: E402


class Labels(unittest.TestCase):
    def test_labels_match_the_model_bench(self):
        self.assertEqual(retrim.label(-40.0, 1.98), "m40c_1v98")
        self.assertEqual(retrim.label(85.0, 1.62), "p85c_1v62")

    def test_trim_sets(self):
        self.assertEqual(retrim.trims_asked({}), retrim.TRIMS)
        self.assertEqual(len(retrim.trims_asked({"SIGNOFF_TRIM_SET": "5"})), 5)
        self.assertEqual(len(retrim.trims_asked({"SIGNOFF_TRIM_SET": "5.0"})), 5)
        for wrong in ("3", "five", ""):
            with self.assertRaises(SystemExit):
                retrim.trims_asked({"SIGNOFF_TRIM_SET": wrong})


class ModelError(unittest.TestCase):
    def test_worst_difference_either_sign(self):
        transistor = {"retrim_gain_min_db_m40c_1v98": 10.0, "retrim_gain_max_db_p85c_1v62": 14.0}
        model = {"retrim_gain_min_db_m40c_1v98": 10.3, "retrim_gain_max_db_p85c_1v62": 13.2,
                 "retrim_gain_min_db_m40c_1v62": 5.0}
        self.assertAlmostEqual(retrim.model_error(transistor, model), 0.8)

    def test_no_common_trim_fails(self):
        with self.assertRaises(measure.MeasureError):
            retrim.model_error({"retrim_gain_min_db_p27c_1v80": 12.0}, {"retrim_gain_min_db_m40c_1v98": 12.0})


if __name__ == "__main__":
    unittest.main()
