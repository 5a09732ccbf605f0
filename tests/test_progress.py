import io
import os
import sys
import time
from pathlib import Path

import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "benches"))
from progress import follow  # noqa: E402
from row_table import table, views  # noqa: E402


def test_bench_lines_are_shown_and_the_end_stops_it(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: one pixel row\nbench: 0.85 us, auto-zero at code 959, gain 1\n"
                                      "aselect#branch_1_1 -2.5e-11\nbench: 1.80 us, ramp down from code 975 over 32 codes\n"
                                      "No. of Data Rows : 9895\nbench: 9.99 us, never shown\n")
    out = io.StringIO()
    follow(tmp_path, time.time() - 5, out=out, poll=0.01, limit=5)
    shown = out.getvalue().splitlines()
    assert [line.split("] ", 1)[1] for line in shown] == [
        "0.85 us, auto-zero at code 959, gain 1", "1.80 us, ramp down from code 975 over 32 codes",
        "ngspice has finished, measuring"]


def test_an_old_log_is_not_followed(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("bench: 0.85 us, auto-zero at code 959, gain 1\n")
    os.utime(log, (time.time() - 3600, time.time() - 3600))
    out = io.StringIO()
    follow(tmp_path, time.time(), out=out, poll=0.01, limit=3)
    assert out.getvalue() == ""


def test_views_split_drawn_and_schematic_cells(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[cell]]\nname = "a"\nschematic = "a.sp"\n\n[[cell]]\nname = "b"\nlayout = "b.gds"\n'
                      'extracted = "b.spice"\n')
    assert views(config) == (["b"], ["a"])


def test_views_read_the_cells_of_included_files(tmp_path):
    cells = tmp_path / "cells.toml"
    cells.write_text('[[cell]]\nname = "a"\nschematic = "a.sp"\n\n[[cell]]\nname = "b"\nlayout = "b.gds"\n')
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "models"\n')
    config = tmp_path / "c.toml"
    config.write_text(f'include = ["{limits}", "{cells}"]\n\n[[cell]]\nname = "c"\nschematic = "c.sp"\n')
    assert views(config) == (["b"], ["c", "a"])


def row(lg_error, hg_error):
    results = {"lg": {"code": 108, "input": 108 - lg_error, "error": lg_error, "step": 0.98e-3},
               "hg": {"code": 324, "input": 324 - hg_error, "error": hg_error, "step": 0.98e-3}}
    worst = max(results, key=lambda read: abs(results[read]["error"]))
    return {"codes": {"lg_reset_code": 960, "lg_signal_code": 852, "hg_reset_code": 961, "hg_signal_code": 637},
            "results": results, "gain_ratio": 3.0, "error": abs(results[worst]["error"]), "worst_read": worst,
            "droop": 1e-6}


@pytest.mark.parametrize("errors, read, verdict", [((0.4, -1.1), "hg", "met"), ((-2.5, 0.3), "lg", "missed")])
def test_table_names_the_worst_read_and_judges_it(errors, read, verdict):
    text = table(row(*errors), ["bramp_array"], ["bramp_comp"])
    assert f"({read} read) against at most 2 LSB: {verdict}" in text
    assert "low gain      960     852       108" in text
    assert "extracted layout: bramp_array" in text
