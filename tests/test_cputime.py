# ----------------------------------------------------------------------------
# test_cputime.py : bench run times from made-up run folders
# ----------------------------------------------------------------------------

import os

import pytest

from canmatch import cputime


def make_run(root, bench, run, seconds):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / cputime.START_FILE).write_text("ngspice -b run.sp\n")
    (folder / cputime.END_FILE).write_text("done\n")
    os.utime(folder / cputime.START_FILE, (1000, 1000))
    os.utime(folder / cputime.END_FILE, (1000 + seconds, 1000 + seconds))


def test_times_are_summed_by_bench(tmp_path):
    make_run(tmp_path, "pattern", "tt", 600)
    make_run(tmp_path, "pattern", "ss", 1200)
    make_run(tmp_path, "leakage", "ff", 60)
    times = cputime.run_times(tmp_path)
    assert sorted(times["pattern"]) == pytest.approx([600, 1200])
    assert times["leakage"] == pytest.approx([60])
    text = cputime.report(times)
    assert "pattern" in text and "30.0" in text and "20.0" in text


def test_folder_without_log_and_files_beside_benches_are_left_out(tmp_path):
    make_run(tmp_path, "energy", "tt", 120)
    (tmp_path / "spec" / "energy" / "ss").mkdir()
    (tmp_path / "spec" / "table.md").write_text("| row |\n")
    (tmp_path / "spec" / "values.csv").write_text("row,value\n")
    assert list(cputime.run_times(tmp_path)) == ["energy"]


def test_no_run_fails(tmp_path):
    assert cputime.main([str(tmp_path)]) == 1
