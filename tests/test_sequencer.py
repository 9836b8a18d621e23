import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from subpix.files import MeasureError
from subpix.sequencer_bench import bench_failures, reset_unknowns

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def test_bench_failures_counted():
    assert bench_failures(case("seq_bench_pass.log"), 8, 40) == 0
    assert bench_failures(case("seq_bench_fail.log"), 8, 40) == 2


@pytest.mark.parametrize("name, waits", [
    ("seq_bench_truncated.log", (8, 40)),
    ("seq_bench_miscount.log", (8, 40)),
    ("seq_bench_pass.log", (3000, 9000)),
])
def test_bench_summary_missing_miscounted_or_other_build_fails(name, waits):
    with pytest.raises(MeasureError):
        bench_failures(case(name), *waits)


def test_reset_unknowns_counted():
    assert reset_unknowns(case("seq_reset_pass.log"), 0, 16) == 0
    assert reset_unknowns(case("seq_reset_unknown.log"), 0, 16) == 2


def test_reset_summary_truncated_fails():
    with pytest.raises(MeasureError):
        reset_unknowns(case("seq_reset_truncated.log"), 0, 16)


def copy_with_rtl(tmp_path, old, new):
    for folder in ("rtl", "verif"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    rtl = tmp_path / "rtl" / "subpix_seq.sv"
    text = rtl.read_text()
    assert old in text
    rtl.write_text(text.replace(old, new, 1))
    return subprocess.run([sys.executable, "-m", "subpix.sequencer_bench", "reset", "--out", "run"],
                          cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))


def test_reset_test_finds_an_output_without_reset(tmp_path):
    result = copy_with_rtl(tmp_path, "            done <= 1'b0;\n        end else begin",
                           "        end else begin")
    assert result.returncode == 0, result.stderr
    # done stays unknown until the first calibration ends, once in each of the three builds
    assert "unknown_outputs = 3" in result.stdout


def test_broken_rtl_prints_no_figure(tmp_path):
    result = copy_with_rtl(tmp_path, "endmodule", "endmodul")
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
