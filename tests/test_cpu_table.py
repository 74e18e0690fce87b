# ==============================================================================
# test_cpu_table.py  CPU time table of a sign-off run
# ==============================================================================
import pytest

from cirta.cpu_table import CpuError, main, runs, table


def make_run(root, bench, point, text, log="run.log"):
    folder = root / "spec" / bench / point
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def test_runs_are_summed(tmp_path):
    make_run(tmp_path, "tone", "tt", "x = 1\ncpu_s = 120\n")
    make_run(tmp_path, "tone", "ff_hot", "cpu_s = 60\n")
    make_run(tmp_path, "wake", "tt", "cpu_s = 30\n", log="command.log")
    text, whole = table(runs(tmp_path))
    assert whole == pytest.approx(3.5)
    assert "tone" in text and "wake" in text


def test_longest_run_does_not_depend_on_order(tmp_path):
    make_run(tmp_path, "dnl", "a", "cpu_s = 10\n")
    make_run(tmp_path, "dnl", "b", "cpu_s = 50\n")
    first = table(runs(tmp_path))[0]
    other = tmp_path / "other"
    make_run(other, "dnl", "a", "cpu_s = 50\n")
    make_run(other, "dnl", "b", "cpu_s = 10\n")
    assert table(runs(other))[0] == first


def test_run_without_figure_fails(tmp_path):
    make_run(tmp_path, "tone", "tt", "cpu_s = 12\n")
    make_run(tmp_path, "loop", "tt", "phase_margin_deg = 70\n")
    with pytest.raises(CpuError, match="cpu_s"):
        runs(tmp_path)


def test_missing_run_folder_fails(tmp_path):
    assert main([str(tmp_path)]) == 1


def test_garbled_figure_fails(tmp_path):
    make_run(tmp_path, "tone", "tt", "cpu_s = fast\n")
    with pytest.raises(CpuError):
        runs(tmp_path)


def test_over_budget_fails(tmp_path):
    for point in range(12):
        make_run(tmp_path, "tone", f"s{point}", f"cpu_s = {8.5 * 60}\n")
    assert main([str(tmp_path)]) == 1


def test_budget_met_passes(tmp_path):
    for point in range(11):
        make_run(tmp_path, "tone", f"s{point}", f"cpu_s = {8.5 * 60}\n")
    assert main([str(tmp_path)]) == 0


def test_one_run_over_its_cap_fails(tmp_path):
    make_run(tmp_path, "tone", "tt", f"cpu_s = {9.5 * 60}\n")
    make_run(tmp_path, "loop", "tt", "cpu_s = 1\n")
    assert main([str(tmp_path)]) == 1


def test_timed_logs_are_added(tmp_path):
    make_run(tmp_path, "tone", "tt", f"cpu_s = {8 * 60}\n")
    timed = tmp_path / "filter_core.log"
    timed.write_text(f"cpu_s = {93 * 60}\n")
    assert main([str(tmp_path)]) == 0
    assert main([str(tmp_path), "--timed", str(timed)]) == 1
    assert main([str(tmp_path), "--timed", str(tmp_path / "absent.log")]) == 1


def test_over_budget_passes_only_when_listed(tmp_path):
    make_run(tmp_path, "tone", "tt", f"cpu_s = {101 * 60}\n")
    pending = tmp_path / "pending"
    pending.write_text("cirta:spec:sfdr  not built yet here\ncpu-budget  the whole run takes more than 100 CPU-minutes\n")
    assert main([str(tmp_path), "--pending", str(pending)]) == 0


def test_listed_row_is_reported_when_this_run_meets_the_budget(tmp_path, capsys):
    make_run(tmp_path, "tone", "tt", "cpu_s = 60\n")
    pending = tmp_path / "pending"
    pending.write_text("cpu-budget  the whole run takes more than 100 CPU-minutes\n")
    assert main([str(tmp_path), "--pending", str(pending)]) == 0
    assert "meet the budget of 100 and the cap of 9 in this run; the row cpu-budget stands" in capsys.readouterr().out


def test_listed_row_needs_its_reason_when_the_budget_is_met(tmp_path):
    make_run(tmp_path, "tone", "tt", "cpu_s = 60\n")
    pending = tmp_path / "pending"
    pending.write_text("cpu-budget\n")
    assert main([str(tmp_path), "--pending", str(pending)]) == 1


def test_missing_pending_list_fails(tmp_path):
    make_run(tmp_path, "tone", "tt", "cpu_s = 60\n")
    assert main([str(tmp_path), "--pending", str(tmp_path / "absent")]) == 1


def test_whole_run_adds_what_the_benches_do_not_print(tmp_path):
    make_run(tmp_path, "tone", "tt", f"cpu_s = {8 * 60}\n")
    whole = tmp_path / "cirta.log"
    whole.write_text(f"cpu_s = {10 * 60}\n")
    assert main([str(tmp_path), "--whole", str(whole)]) == 0
    text, total = table(runs(tmp_path) + [("other", "whole", 120.0)])
    assert total == pytest.approx(10)
    whole.write_text(f"cpu_s = {7 * 60}\n")
    assert main([str(tmp_path), "--whole", str(whole)]) == 1
