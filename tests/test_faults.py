import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_has_a_patch():
    named = [line.split('"')[1] for line in (ROOT / "signoff" / "microstore.toml").read_text().splitlines()
             if line.startswith("patch = ")]
    assert sorted(Path(name).name for name in named) == [patch.name for patch in PATCHES]


@pytest.mark.parametrize("patch", PATCHES, ids=lambda patch: patch.stem)
def test_fault_patch_applies_to_the_tree(patch):
    text = patch.read_text()
    assert text.startswith("Deliberate test bug:")
    result = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
