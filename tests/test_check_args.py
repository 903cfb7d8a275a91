import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))

from check_args import main  # noqa: E402


class Arguments(unittest.TestCase):
    def test_good(self):
        self.assertEqual(main(["CORNER=ss", "TEMP=-40", "PIN=-10", "SWEEP=-20:10:1", "CODE=auto"]), 0)
        self.assertEqual(main(["CODE=15", "PIN=+10", "TEMP=85"]), 0)

    def test_bad(self):
        for argument in ("CORNER=nokit", "TEMP=-41", "TEMP=cold", "PIN=-10dBm", "PIN=25",
                         "SWEEP=-20:10", "SWEEP=10:-20:1", "SWEEP=-20:10:0", "SWEEP=-20:10:0.1",
                         "CODE=16", "CODE=-1", "CODE=", "SPEED=1"):
            with self.subTest(argument=argument):
                self.assertEqual(main([argument]), 2)


if __name__ == "__main__":
    unittest.main()
