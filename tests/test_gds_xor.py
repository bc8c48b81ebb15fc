# ----------------------------------------------------------------------
# test_gds_xor.py -- pass and fail cases of bin/gds_xor.py
# ----------------------------------------------------------------------
# Run: $PYTHON_EXE -m pytest -q tests/test_gds_xor.py
#
# Each case GDS is written at run time into tmp_path from a description
# in tests/cases/xor/. Both make_gds.py and gds_xor.py run through
# $PYTHON_EXE, because the interpreter that runs pytest may lack
# klayout.db. A failed GDS build fails the test; nothing is skipped.

import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

# ----------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------
REPO_ROOT      = Path(__file__).resolve().parents[1]
XOR_SCRIPT     = REPO_ROOT / "bin" / "gds_xor.py"
CASE_DIR       = REPO_ROOT / "tests" / "cases" / "xor"
MAKE_GDS       = CASE_DIR / "make_gds.py"
PYTHON_EXE     = os.environ.get("PYTHON_EXE", sys.executable)

RUN_TIMEOUT_S  = 120
GARBLED_BYTES  = 4096
GARBLED_SEED   = 13

EXIT_DIFFERS     = 1
EXIT_UNREADABLE  = 2


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------
def make_gds(case, tmp_path):
    """GDS of tests/cases/xor/CASE.txt in tmp_path."""
    gds_path = tmp_path / f"{case}.gds"
    result = subprocess.run(
        [PYTHON_EXE, str(MAKE_GDS), str(CASE_DIR / f"{case}.txt"),
         str(gds_path)],
        capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    assert result.returncode == 0, (
        f"make_gds.py {case} exit {result.returncode}:\n"
        f"{result.stdout}{result.stderr}")
    assert gds_path.is_file(), f"make_gds.py wrote no {gds_path}"
    return gds_path


def run_xor(*arguments):
    """Exit status and stdout lines of gds_xor.py."""
    result = subprocess.run(
        [PYTHON_EXE, str(XOR_SCRIPT)] + [str(arg) for arg in arguments],
        capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    lines = result.stdout.splitlines()
    assert lines, f"gds_xor.py printed nothing; stderr:\n{result.stderr}"
    return result.returncode, lines, result.stderr


def assert_pass(outcome, layer_count):
    status, lines, stderr = outcome
    report = "\n".join(lines) + "\n" + stderr
    assert status == 0, report
    assert lines[-1].startswith("XOR PASS"), report
    assert lines[-1].endswith(f": {layer_count} layers equal"), report


def assert_fail(outcome, expected_status, reason):
    status, lines, stderr = outcome
    report = "\n".join(lines) + "\n" + stderr
    assert status != 0, report
    assert status == expected_status, report
    assert lines[-1].startswith("XOR FAIL"), report
    assert reason in lines[-1], report
    assert not any(line.startswith("XOR PASS") for line in lines), report


# ----------------------------------------------------------------------
# Normal operation
# ----------------------------------------------------------------------
def test_equal_files_pass(tmp_path):
    gds_a = make_gds("equal_a", tmp_path)
    gds_b = make_gds("equal_b", tmp_path)
    outcome = run_xor(gds_a, gds_b)
    assert_pass(outcome, 3)
    assert outcome[1][-1].startswith("XOR PASS xor_case ")


def test_hierarchy_is_flattened(tmp_path):
    gds_a = make_gds("hier_a", tmp_path)
    gds_b = make_gds("equal_a", tmp_path)
    assert_pass(run_xor(gds_a, gds_b), 3)


def test_named_cell_among_two_top_cells_passes(tmp_path):
    gds_a = make_gds("two_top", tmp_path)
    gds_b = make_gds("equal_b", tmp_path)
    outcome = run_xor(gds_a, gds_b, "xor_case")
    assert_pass(outcome, 3)
    # Metal2 is drawn only in xor_spare
    assert "ignored 10/0: no polygons under xor_case in either file" \
        in outcome[1]


# ----------------------------------------------------------------------
# Geometry differences
# ----------------------------------------------------------------------
def test_shape_moved_one_grid_step_fails(tmp_path):
    gds_a = make_gds("equal_a", tmp_path)
    gds_b = make_gds("moved_b", tmp_path)
    outcome = run_xor(gds_a, gds_b)
    assert_fail(outcome, EXIT_DIFFERS, "1 of 3 layers differ")
    differs = [line for line in outcome[1] if line.startswith("differs")]
    assert differs == [
        "differs 5/0: 2 polygons, first at (0.800, -0.200) um"], differs


@pytest.mark.parametrize("extra_in", ["a", "b"])
def test_extra_layer_in_one_file_fails(tmp_path, extra_in):
    gds_extra = make_gds("extra_layer", tmp_path)
    gds_equal = make_gds("equal_a", tmp_path)
    gds_a, gds_b = ((gds_extra, gds_equal) if extra_in == "a"
                    else (gds_equal, gds_extra))
    outcome = run_xor(gds_a, gds_b)
    assert_fail(outcome, EXIT_DIFFERS, "1 of 4 layers differ")
    assert (f"differs 44/0: 1 polygons, first at (-0.420, -0.420) um;"
            f" only in {gds_extra}") in outcome[1]


def test_dbu_mismatch_fails(tmp_path):
    gds_a = make_gds("equal_a", tmp_path)
    gds_b = make_gds("fine_dbu", tmp_path)
    assert_fail(run_xor(gds_a, gds_b), EXIT_DIFFERS,
                "database units differ")


def test_top_cell_name_mismatch_fails(tmp_path):
    gds_a = make_gds("equal_a", tmp_path)
    gds_b = make_gds("renamed", tmp_path)
    assert_fail(run_xor(gds_a, gds_b), EXIT_DIFFERS,
                "top cell names differ")


# ----------------------------------------------------------------------
# Inputs that can't be compared
# ----------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    gds_a = make_gds("equal_a", tmp_path)
    gds_missing = tmp_path / "missing.gds"
    assert_fail(run_xor(gds_a, gds_missing), EXIT_UNREADABLE,
                "no such file")
    assert_fail(run_xor(gds_missing, gds_a), EXIT_UNREADABLE,
                "no such file")


def test_garbled_file_fails(tmp_path):
    gds_a = make_gds("equal_a", tmp_path)
    gds_garbled = tmp_path / "garbled.gds"
    gds_garbled.write_bytes(
        random.Random(GARBLED_SEED).randbytes(GARBLED_BYTES))
    assert_fail(run_xor(gds_a, gds_garbled), EXIT_UNREADABLE, "unreadable")


def test_truncated_file_fails(tmp_path):
    gds_a = make_gds("equal_a", tmp_path)
    gds_truncated = tmp_path / "truncated.gds"
    whole = gds_a.read_bytes()
    gds_truncated.write_bytes(whole[:len(whole) // 2])
    assert_fail(run_xor(gds_a, gds_truncated), EXIT_UNREADABLE,
                "unreadable")


def test_empty_layout_fails(tmp_path):
    gds_a = make_gds("empty", tmp_path)
    gds_b = tmp_path / "empty_copy.gds"
    gds_b.write_bytes(gds_a.read_bytes())
    assert_fail(run_xor(gds_a, gds_b), EXIT_UNREADABLE,
                "no layers to compare")


def test_no_top_cell_fails(tmp_path):
    gds_a = make_gds("no_cell", tmp_path)
    gds_b = make_gds("equal_a", tmp_path)
    assert_fail(run_xor(gds_a, gds_b), EXIT_UNREADABLE, "no top cell")


def test_two_top_cells_unnamed_fails(tmp_path):
    gds_a = make_gds("two_top", tmp_path)
    gds_b = make_gds("equal_a", tmp_path)
    assert_fail(run_xor(gds_a, gds_b), EXIT_UNREADABLE,
                "2 top cells (xor_case xor_spare), name one")


def test_missing_named_cell_fails(tmp_path):
    gds_a = make_gds("equal_a", tmp_path)
    gds_b = make_gds("equal_b", tmp_path)
    assert_fail(run_xor(gds_a, gds_b, "no_such_cell"), EXIT_UNREADABLE,
                "no cell no_such_cell")
