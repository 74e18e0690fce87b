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
    make_run(tmp_path, "tone", "tt", f"cpu_s = {91 * 60}\n")
    assert main([str(tmp_path)]) == 1


def test_over_budget_passes_only_when_listed(tmp_path):
    make_run(tmp_path, "tone", "tt", f"cpu_s = {91 * 60}\n")
    pending = tmp_path / "pending"
    pending.write_text("cirta:spec:sfdr  not built yet here\ncpu-budget  the whole run takes more than 90 CPU-minutes\n")
    assert main([str(tmp_path), "--pending", str(pending)]) == 0


def test_listed_row_fails_once_the_budget_is_met(tmp_path):
    make_run(tmp_path, "tone", "tt", "cpu_s = 60\n")
    pending = tmp_path / "pending"
    pending.write_text("cpu-budget  the whole run takes more than 90 CPU-minutes\n")
    assert main([str(tmp_path), "--pending", str(pending)]) == 1


def test_missing_pending_list_fails(tmp_path):
    make_run(tmp_path, "tone", "tt", "cpu_s = 60\n")
    assert main([str(tmp_path), "--pending", str(tmp_path / "absent")]) == 1
