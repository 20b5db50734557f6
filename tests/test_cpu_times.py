# ==============================================================================
#  test_cpu_times.py - CPU listing of the sign-off runs
# ==============================================================================

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import cpu_times  # noqa: E402


def write(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_command_log_beside_timed_runs_is_skipped(tmp_path):
    run = tmp_path / "spec" / "snm" / "tt"
    write(run, "command.log", "snm: read_snm_mv = 300\n")
    write(run, "snm_q.log", "Total elapsed time (seconds) = 2.5 \n")
    write(run, "snm_qb.log", "Total elapsed time (seconds) = 1.5 \n")
    assert cpu_times.runs(tmp_path)[("snm", "tt")] == (4.0, "rusage")


def test_run_without_time_is_not_read(tmp_path):
    write(tmp_path / "spec" / "model" / "tt", "command.log", "model: split_error_pct = 3\n")
    write(tmp_path / "spec" / "write_margin" / "ss", "flip.log", "Total elapsed time (seconds) = 2 \n")
    write(tmp_path / "spec" / "write_margin" / "ss", "write_dc.log", "no time here\n")
    found = cpu_times.runs(tmp_path)
    assert found[("model", "tt")][0] is None
    assert found[("write_margin", "ss")][0] is None


def test_each_deck_is_listed_against_the_cap(tmp_path, capsys):
    write(tmp_path / "spec" / "macro" / "ss", "macro.log", "Total analysis time (seconds) = 612.5\n")
    write(tmp_path / "spec" / "macro" / "tt", "macro.log", "Total analysis time (seconds) = 410.0\n")
    sys.argv = ["cpu_times.py", str(tmp_path)]
    assert cpu_times.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert any(line.split()[:2] == ["macro", "ss"] and line.endswith("over") for line in lines)
    assert any(line.split()[:2] == ["macro", "tt"] and line.endswith("within") for line in lines)
    assert lines[-1] == "cpu_times: 1 decks over 600 s: macro/ss/macro"
