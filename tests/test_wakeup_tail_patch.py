import re
import subprocess
from pathlib import Path

from measure import wakeup_tail

ROOT = Path(__file__).parent.parent
PATCH = ROOT / "tests" / "cases" / "wakeup_tail.patch"


def patched_deck(tmp_path):
    output = tmp_path / "wakeup_tail.sp"
    subprocess.run(["patch", "-s", "-o", str(output), str(ROOT / "benches" / "wakeup.sp"), str(PATCH)], check=True)
    return output.read_text()


def test_patch_says_it_is_test_only():
    assert PATCH.read_text().startswith("Test-only change: never apply it to the design.")


def test_patched_deck_sets_the_offset_in_one_amplifier(tmp_path):
    deck = patched_deck(tmp_path)
    assert ".include $ROOT/build/tail/lfp.spice" in deck
    assert re.search(r"(?m)^alter @v\.xdut\.xcore\.xa1a\.xlfp\.vos\[dc\] = ", deck)
    assert "xa1b.xlfp.vos" not in deck


def test_patched_deck_writes_what_the_measure_reads(tmp_path):
    written = re.search(r"(?m)^wrdata tail\.txt (.*)$", patched_deck(tmp_path))[1].split()
    assert ["time", *written] == wakeup_tail.COLUMNS
