import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests/faults").glob("*.patch"))


# the fault check's patch -p1 takes drifted context with fuzz and may plant the fault in the
# wrong place, so each patch must still apply exactly
@pytest.mark.parametrize("patch", PATCHES, ids=[patch.stem for patch in PATCHES])
def test_fault_applies_to_the_tree(patch):
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, f"{patch.name} no longer applies: {result.stderr.strip()}"
