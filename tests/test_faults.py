"""The planted faults (tests/faults/*.patch): each still applies to the tree as it is, and each says
first that it is a deliberate test bug. A patch whose context has moved on (a comment changed
around the line it plants) would leave its [[fault]] entry unable to plant anything; the layout
fault, which runs only with --release, is not planted by CI's run at all, so this is where such a
patch shows. Nothing is applied: `git apply --check` reads the tree only."""
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_there_are_four_planted_faults():
    assert [p.name for p in PATCHES] == [
        "deser_f2_clock_swapped.patch", "flow_output_delay_after_edge.patch",
        "iir_cdac_bit0_gate.patch", "logic_fir_vote_sign.patch"]


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_applies_to_the_tree(patch):
    assert shutil.which("git"), "git not found on PATH"
    res = subprocess.run(["git", "apply", "--check", str(patch)], cwd=ROOT,
                         capture_output=True, text=True)
    assert res.returncode == 0, res.stderr


@pytest.mark.parametrize("patch", PATCHES, ids=lambda p: p.stem)
def test_patch_says_it_is_a_deliberate_test_bug(patch):
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_a_patch_whose_context_moved_does_not_apply(tmp_path):
    # the layout fault's patch with one context line changed, as the old one was after the clock
    # recovery's outputs came into the constraints' comment: it must be refused
    text = (ROOT / "tests" / "faults" / "flow_output_delay_after_edge.patch").read_text()
    old = "# hold requirement beyond the edge itself."
    assert old in text
    bad = tmp_path / "moved.patch"
    bad.write_text(text.replace(old, "# no hold requirement at all."))
    res = subprocess.run(["git", "apply", "--check", str(bad)], cwd=ROOT,
                         capture_output=True, text=True)
    assert res.returncode != 0
