"""The planted faults' patches still apply to the tree, in seconds.

signoff's faults check applies each patch to a copy after the whole spec run; a patch whose context
has moved (a comment edited beside the slipped line) then fails there, late. Here each patch that a
configuration lists is dry-run with no fuzz against the working tree, and its first line is read.
"""

import re
import shutil
import subprocess

import pytest

from conftest import ROOT

CONFIGS = sorted((ROOT / "signoff").glob("*.toml"))


def listed_patches():
    found = []
    for cfg in CONFIGS:
        if cfg.name.endswith(".limits.toml"):
            continue
        found += re.findall(r'^patch\s*=\s*"([^"]+)"', cfg.read_text(), flags=re.M)
    return sorted(set(found))


def test_every_patch_is_listed_and_every_listed_patch_exists():
    listed = listed_patches()
    on_disk = sorted(str(p.relative_to(ROOT)) for p in (ROOT / "tests" / "faults").glob("*.patch"))
    assert listed, "no [[fault]] patch found in signoff/*.toml"
    assert listed == on_disk


@pytest.mark.parametrize("name", listed_patches())
def test_patch_applies_without_fuzz(name):
    assert shutil.which("patch"), "patch is not installed"
    text = (ROOT / name).read_text()
    assert text.lower().startswith("deliberate test bug"), f"{name}: its first line must say it is a deliberate test bug"
    assert "\n+" in text and "\n-" in text, f"{name}: no changed line"
    run = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-s"], input=text, cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, f"{name} no longer applies: {run.stdout}{run.stderr}"


def test_a_patch_with_moved_context_fails(tmp_path):
    """The check itself: a hunk whose context line is garbled must not apply."""
    name = listed_patches()[0]
    text = (ROOT / name).read_text()
    head, _, diff = text.partition("diff --git")
    lines = ("diff --git" + diff).splitlines(keepends=True)
    context = next(i for i, line in enumerate(lines) if line.startswith(" ") and line.strip())
    lines[context] = " garbled context that no file holds\n"
    run = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-s"], input=head + "".join(lines), cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode != 0
