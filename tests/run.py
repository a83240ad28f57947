import re
import sys
import unittest
from pathlib import Path

# Prints "passed NAME" or "failed NAME" for every test and then "ran N" on
# stdout, for tests/run.tcl to count, and the reason for each failure on stderr.


class Result(unittest.TestResult):
    def __init__(self):
        super().__init__()
        self.started = set()

    def startTest(self, test):
        super().startTest(test)
        self.started.add(test.id())


def tests_of(suite):
    for item in suite:
        if isinstance(item, unittest.TestSuite):
            yield from tests_of(item)
        else:
            yield item


def name_of(test):
    """A test's id, with a subtest charged to its test and a failed fixture
    such as "setUpClass (test_assemble.Arrays)" named as one word."""
    test = getattr(test, "test_case", test)
    fixture = re.match(r"(\w+) \((\S+)\)$", test.id())
    return f"{fixture.group(2)}.{fixture.group(1)}" if fixture else test.id()


here = Path(__file__).resolve().parent
suite = unittest.defaultTestLoader.discover(str(here), pattern="test_*.py", top_level_dir=str(here))
tests = list(tests_of(suite))
result = Result()
suite.run(result)

# SKIPS AND FAILURES
# A skip counts as a failure, because every test here must run.
reasons = {}
for test, text in result.failures + result.errors:
    reasons.setdefault(name_of(test), []).append(text)
for test, text in result.skipped:
    reasons.setdefault(name_of(test), []).append(f"skipped: {text}\n")
for test in result.unexpectedSuccesses:
    reasons.setdefault(name_of(test), []).append("passed, but is marked as an expected failure\n")
for test in tests:
    if test.id() not in result.started:
        reasons.setdefault(name_of(test), []).append("did not run\n")

# RESULTS
names = [name_of(test) for test in tests]
names += [name for name in reasons if name not in names]
for name in names:
    if name in reasons:
        print(f"==== {name} FAILED", file=sys.stderr)
        print("".join(reasons[name]), file=sys.stderr)
        print(f"failed {name}")
    else:
        print(f"passed {name}")
print(f"ran {len(names)}")
