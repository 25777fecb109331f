"""Planted faults: each patch applies to the tree and each [[fault]] entry names one."""

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
PATCHES = sorted(FAULTS.glob("*.patch"))
CONFIG = ROOT / "signoff" / "laser_driver.toml"


def entries():
    return tomllib.loads(CONFIG.read_text()).get("fault", [])


def test_there_are_patches():
    assert PATCHES


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_deliberate_bug(patch):
    opening = patch.read_text().split("\n---", 1)[0]
    assert "deliberate test bug" in opening.splitlines()[0].lower()


@pytest.mark.skipif(shutil.which("patch") is None, reason="patch is not installed")
@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_the_tree(patch):
    # --force, so that a patch already applied to the tree fails here instead of being
    # taken as reversed
    done = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(patch)], cwd=ROOT,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "fuzz" not in done.stdout, done.stdout


def test_every_entry_names_an_existing_patch():
    named = [entry for entry in entries() if "patch" in entry]
    assert named
    for entry in named:
        assert (ROOT / entry["patch"]).is_file(), entry["patch"]
        assert Path(entry["patch"]).parent == Path("tests/faults")


def test_every_patch_has_an_entry():
    named = {ROOT / entry["patch"] for entry in entries() if "patch" in entry}
    assert set(PATCHES) <= named


def test_patched_entries_rebuild_the_netlist():
    for entry in entries():
        if "patch" in entry:
            assert "selmora.build" in entry.get("build", ""), entry["patch"]
