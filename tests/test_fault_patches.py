"""Every planted fault of signoff/towl.toml still applies to the sources as they are."""

import pathlib
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]


def fault_patches():
    config = tomllib.loads((ROOT / "signoff" / "towl.toml").read_text())
    return [fault["patch"] for fault in config.get("fault", []) if "patch" in fault]


def test_every_fault_has_a_patch_file():
    patches = fault_patches()
    assert patches, "no [[fault]] with a patch"
    for patch in patches:
        assert (ROOT / patch).is_file(), patch


def test_every_patch_applies():
    for patch in fault_patches():
        result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", patch], cwd=ROOT, capture_output=True, text=True)
        assert result.returncode == 0, f"{patch} no longer applies: {result.stdout}{result.stderr}"


def test_every_patch_says_it_is_deliberate():
    for patch in fault_patches():
        first = (ROOT / patch).read_text().splitlines()[0]
        assert first.startswith("deliberate test bug"), patch
