# ============================================================================
# test_fault_patches.py    fault patches still apply to the tree
# ============================================================================

import subprocess
import tomllib

import pytest

from conftest import ROOT

FAULTS = ROOT / "tests" / "faults"
PATCHES = sorted(FAULTS.glob("*.patch"))
CONFIGS = ["rflib", "lna24"]


def listed_patches():
    listed = set()
    for config in CONFIGS:
        with open(ROOT / "signoff" / f"{config}.toml", "rb") as handle:
            entries = tomllib.load(handle).get("fault", [])
        listed |= {entry["patch"] for entry in entries if "patch" in entry}
    return listed


# A patch that no longer applies makes signoff's faults check fail on the
# copy, far from the edit that broke it, so each one is tried here first.
@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies(patch):
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(patch)],
                            cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_deliberate(patch):
    assert patch.read_text().lower().startswith("deliberate test bug")


def test_every_patch_is_a_fault():
    assert {str(patch.relative_to(ROOT)) for patch in PATCHES} == listed_patches()
