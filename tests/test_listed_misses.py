import re

from conftest import REPOSITORY

REASON = re.compile(r"xfail\([^)]*reason=\"([^\"]*)\"", re.DOTALL)


def test_every_listed_miss_stands_in_the_pending_list():
    """A test that is expected to fail names its row, and the row must be there."""
    rows = {line.split()[0] for line in (REPOSITORY / "signoff" / "pending").read_text().splitlines()
            if line and not line.startswith("#")}
    assert REASON.findall('@pytest.mark.xfail(strict=True,\n    reason="a listed miss, plan:x:y")') == [
        "a listed miss, plan:x:y"]
    for path in sorted((REPOSITORY / "tests").glob("test_*.py")):
        if path.name == "test_listed_misses.py":
            continue
        for reason in REASON.findall(path.read_text()):
            found = re.search(r"plan:\S+", reason)
            assert found, f"{path.name}: the expected failure '{reason}' names no pending row"
            assert found.group(0) in rows, f"{path.name}: {found.group(0)} is not in signoff/pending"
