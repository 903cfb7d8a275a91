"""Runs the project's own tests and closes with a count line."""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))


def main():
    suite = unittest.defaultTestLoader.discover(HERE, pattern="test_*.py", top_level_dir=HERE)
    result = unittest.TextTestRunner(verbosity=2).run(suite)
    failed = len(result.failures) + len(result.errors) + len(result.unexpectedSuccesses)
    passed = result.testsRun - failed - len(result.skipped) - len(result.expectedFailures)
    if result.expectedFailures:
        print("listed misses (known failing cases, kept in):")
        for test, _ in result.expectedFailures:
            print("  %s" % test.id())
    print("%d passed, %d failed" % (passed, failed))
    if result.skipped:
        raise SystemExit("a test was skipped, which this project never allows")
    return 1 if failed or result.testsRun == 0 else 0


if __name__ == "__main__":
    sys.exit(main())
