# ----------------------------------------------------------------------------
# test_cputime.py : bench CPU times from made-up run folders
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from canmatch import cputime

CONFIG = """
[[bench]]
name = "pattern"
deck = "benches/pattern.sp"

[[bench]]
name = "leakage"
deck = "benches/leakage.sp"
"""


def counts(points, iterations):
    return f"Transient iterations = {iterations}\nTransient timepoints = {points}\nAccepted timepoints = {points}\n"


def make_run(root, bench, run, seconds, text=None, points=1000, iterations=2500):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    if text is None:
        text = (f"Using KLU as Direct Linear Solver\n\n{counts(points, iterations)}{cputime.MARK} {seconds}\n"
                "Total elapsed time (seconds) = 9999\n")
    (folder / cputime.LOG_FILE).write_text(text)


def test_times_are_read_from_each_log_and_summed_by_bench(tmp_path):
    make_run(tmp_path, "pattern", "tt", 600)
    make_run(tmp_path, "pattern", "ss", 1200)
    make_run(tmp_path, "leakage", "ff", 60)
    times = cputime.run_times(tmp_path)
    assert sorted(run.seconds for run in times["pattern"]) == pytest.approx([600, 1200])
    assert [run.seconds for run in times["leakage"]] == pytest.approx([60])
    text = cputime.report(times)
    assert "30.0" in text and "20.0" in text and "31.0" in text


def test_counts_of_each_block_are_summed_and_the_longest_run_named(tmp_path):
    # two blocks: the bisection before a reset and the search after it
    make_run(tmp_path, "array", "ff", 0, counts(300, 700) + "Transient iterations for the last time point = 3\n"
             + counts(120, 250) + f"{cputime.MARK} 90\n")
    make_run(tmp_path, "margin", "ss_1", 400, points=3000, iterations=9000)
    make_run(tmp_path, "margin", "ss_2", 500, points=2000, iterations=5000)
    times = cputime.run_times(tmp_path)
    assert (times["array"][0].points, times["array"][0].iterations) == (420, 950)
    rows = {line.split()[0]: line.split() for line in cputime.report(times).splitlines()[1:]}
    # runs, total min, longest min, points, longest points, iterations
    assert rows["margin"] == ["margin", "2", "15.0", "8.3", "5000", "2000", "14000"]
    assert rows["array"][4:] == ["420", "420", "950"]
    assert rows["all"] == ["all", "3", "16.5", "5420", "14950"]


def test_last_line_of_a_log_counts(tmp_path):
    make_run(tmp_path, "margin", "ss_1", 0, f"{counts(10, 20)}{cputime.MARK} 12.5\nmore\n{cputime.MARK} 140.25\n")
    assert cputime.run_times(tmp_path)["margin"][0].seconds == pytest.approx(140.25)


def test_files_beside_the_benches_are_left_out(tmp_path):
    make_run(tmp_path, "energy", "tt", 120)
    (tmp_path / "spec" / "table.md").write_text("| row |\n")
    (tmp_path / "spec" / "values.csv").write_text("row,value\n")
    assert list(cputime.run_times(tmp_path)) == ["energy"]


@pytest.mark.parametrize("text", [
    None,
    "no time here\n",
    f"{counts(10, 20)}{cputime.MARK} soon\n",
    f"{cputime.MARK} 12.5\n",
    f"Transient iterations = 20\n{cputime.MARK} 12.5\n",
    f"{counts(10, 20).replace('= 10', '= many')}{cputime.MARK} 12.5\n",
])
def test_run_without_a_readable_time_fails(tmp_path, text):
    make_run(tmp_path, "energy", "tt", 120)
    if text is None:
        (tmp_path / "spec" / "energy" / "ss").mkdir()
    else:
        make_run(tmp_path, "energy", "ss", 0, text)
    with pytest.raises(cputime.TimeError):
        cputime.run_times(tmp_path)
    assert cputime.main([str(tmp_path)]) == 1


def test_every_bench_of_the_configuration_must_have_run(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG)
    make_run(tmp_path, "pattern", "tt", 600)
    assert cputime.main([str(tmp_path), "--config", str(config)]) == 1
    make_run(tmp_path, "leakage", "tt", 60)
    assert cputime.main([str(tmp_path), "--config", str(config)]) == 0


def test_no_run_fails(tmp_path):
    assert cputime.main([str(tmp_path)]) == 1
    (tmp_path / "spec").mkdir()
    assert cputime.main([str(tmp_path)]) == 1


def test_process_time_of_a_parent_is_printed(tmp_path):
    # the child reads the time of the python process that started it
    script = os.path.join(os.path.dirname(cputime.__file__), "cputime.py")
    name = cputime.process_name(os.getpid())
    busy = sum(range(3_000_000))
    result = subprocess.run([sys.executable, script, "--process", name], capture_output=True, text=True)
    assert result.returncode == 0 and busy
    line = result.stdout.strip().splitlines()[-1]
    seconds = float(cputime.LINE.match(line).group(1))
    assert 0.05 < seconds < cputime.process_seconds(os.getpid()) + 1.0
    missing = subprocess.run([sys.executable, script, "--process", "nosuchprocess"], capture_output=True, text=True)
    assert missing.returncode == 1


def test_command_bench_is_read_from_its_command_log(tmp_path):
    make_run(tmp_path, "pattern", "tt", 600)
    folder = tmp_path / "spec" / "flow" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"slack_slow_ns = 0.2\n{cputime.COMMAND_MARK} 61.5\n")
    times = cputime.run_times(tmp_path)
    assert times["flow"][0].seconds == pytest.approx(61.5)
    assert times["flow"][0].points == 0
    assert times["pattern"][0].seconds == pytest.approx(600)


def test_command_log_without_its_time_fails(tmp_path):
    folder = tmp_path / "spec" / "reset" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("unknown_outputs = 0\n")
    with pytest.raises(cputime.TimeError, match="command CPU seconds"):
        cputime.run_times(tmp_path)
