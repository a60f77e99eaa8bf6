# Case counting for the Python tests


class Checks:
    """Prints PASS or FAIL for each case under a prefix and counts them."""

    def __init__(self, prefix):
        self.prefix = prefix
        self.passed = 0
        self.failed = 0

    def __call__(self, name, condition):
        print(("PASS " if condition else "FAIL ") + f"{self.prefix}.{name}")
        self.passed += bool(condition)
        self.failed += not condition

    def summary(self):
        print(f"{self.prefix}: {self.passed} passed, {self.failed} failed")
        return self.failed == 0
