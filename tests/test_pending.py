"""Listed misses in the pending list"""

import pytest

from tests.conftest import listed_misses


def test_rows_are_read(tmp_path):
    print("a pending list with two test rows, a wildcard and comments")
    path = tmp_path / "pending"
    path.write_text("# comment tests:test_x.py::test_y no\nfai:spec:q   stretch\ntests:*   any\n"
                    "tests:test_a.py::test_b   misses by 2%\ntests:tests/test_c.py::test_d   slow corner\n")
    assert listed_misses(path) == {"test_a.py::test_b": "misses by 2%", "tests/test_c.py::test_d": "slow corner"}


def test_row_without_reason_is_refused(tmp_path):
    print("a test row with no reason")
    path = tmp_path / "pending"
    path.write_text("tests:test_a.py::test_b\n")
    with pytest.raises(pytest.UsageError, match="no reason"):
        listed_misses(path)


def test_missing_list_fails(tmp_path):
    print("no pending list")
    with pytest.raises(FileNotFoundError):
        listed_misses(tmp_path / "none")
