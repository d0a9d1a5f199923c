import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

SLIPS = [
    "wait_cut.patch",
    "votes_unsettled.patch",
    "votes_early.patch",
    "lat_en_early.patch",
    "reset_sync_removed.patch",
    "vote_threshold.patch",
    "clear_before_set.patch",
    "trim_code_together.patch",
]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed; the logic bench cannot run")
    return path


def bench_fails(folder):
    image = folder / "tb_pa_cal"
    subprocess.run(
        [tool("iverilog"), "-g2012", "-s", "tb_pa_cal", "-o", str(image),
         "rtl/tb_pa_cal.sv", "rtl/pa_cal.sv"],
        cwd=folder, check=True, capture_output=True, text=True, timeout=120,
    )
    run = subprocess.run(
        [tool("vvp"), "-n", str(image)],
        cwd=folder, check=True, capture_output=True, text=True, timeout=300,
    )
    lines = run.stdout.strip().splitlines()
    assert lines, "the bench printed nothing"
    match = re.fullmatch(r"fails = (\d+)", lines[-1])
    assert match, f"last line is not the figure: {lines[-1]!r}"
    return int(match.group(1))


def copy_rtl(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    return tmp_path


def test_clean_rtl_passes_the_bench(tmp_path):
    assert bench_fails(copy_rtl(tmp_path)) == 0


@pytest.mark.parametrize("patch", SLIPS)
def test_bench_catches_the_slip(tmp_path, patch):
    folder = copy_rtl(tmp_path)
    text = (FAULTS / patch).read_text()
    assert text.lower().startswith("deliberate test bug")
    subprocess.run(
        [tool("patch"), "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(FAULTS / patch)],
        cwd=folder, check=True, capture_output=True, text=True, timeout=60,
    )
    assert bench_fails(folder) > 0
