"""The README's example runs and prints what the README says."""

import doctest
from pathlib import Path


def test_readme_example():
    readme = Path(__file__).resolve().parent.parent / "README.md"
    result = doctest.testfile(str(readme), module_relative=False)
    assert result.attempted >= 2
    assert result.failed == 0
