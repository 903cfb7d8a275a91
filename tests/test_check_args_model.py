import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

from check_args import main  # noqa: E402


class ModelArguments(unittest.TestCase):
    def test_fine_sweep_on_the_model_only(self):
        self.assertEqual(main(["CORNER=tt", "SWEEP=-20:10:0.1", "MODEL=1"]), 0)
        self.assertEqual(main(["MODEL=1", "SWEEP=-20:10:0.1"]), 0)
        self.assertEqual(main(["SWEEP=-20:10:0.1", "MODEL=0"]), 2)
        self.assertEqual(main(["MODEL=0", "SWEEP=-20:10:1"]), 0)

    def test_model_sweep_bounds(self):
        self.assertEqual(main(["SWEEP=-20:10:0.04", "MODEL=1"]), 2)
        self.assertEqual(main(["SWEEP=-20:10:0.05", "MODEL=1"]), 0)
        self.assertEqual(main(["SWEEP=-20:10:0", "MODEL=1"]), 2)

    def test_bad_model(self):
        for value in ("", "2", "yes", "true", "01"):
            with self.subTest(value=value):
                self.assertEqual(main(["MODEL=%s" % value]), 2)


if __name__ == "__main__":
    unittest.main()
