import re
from pathlib import Path

TESTS = Path(__file__).resolve().parent


def test_every_expected_failure_is_a_listed_miss():
    listed = {line.split()[0] for line in (TESTS / "misses.txt").read_text().splitlines()
              if line.strip() and not line.startswith("#")}
    found = set()
    for path in sorted(TESTS.glob("test_*.py")):
        for name in re.findall(r"@pytest\.mark\.xfail\(strict=True.*\n(?:@.*\n)*def (\w+)", path.read_text()):
            found.add(f"tests/{path.name}::{name}")
    assert found == listed
