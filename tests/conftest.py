import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import pytest

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


@pytest.fixture
def case():
    """The text of a test input from tests/cases/."""
    def read(name):
        with open(os.path.join(CASES, name)) as handle:
            return handle.read()
    return read
