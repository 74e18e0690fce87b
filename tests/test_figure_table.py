# ==============================================================================
# test_figure_table.py  Figure tables from signoff sim logs
# ==============================================================================
import importlib.util
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts/figure_table.py"
spec = importlib.util.spec_from_file_location("figure_table", SCRIPT)
figure_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figure_table)

LOG = """\
loop ss_hot_low: dc_loop_db=64.635, phase_margin_deg=77.646
row loop_phase_margin, met on the schematic: 68.7 deg
loop ff_cold_high/3: dc_loop_db=63.267, phase_margin_deg=68.736
response ss_hot_low: error: ngspice failed
"""


def test_summary_lines_are_read_by_bench_and_point():
    found = figure_table.read(LOG)
    assert found["loop"]["ss_hot_low"]["phase_margin_deg"] == "77.646"
    assert found["loop"]["ff_cold_high/3"]["dc_loop_db"] == "63.267"
    assert "response" not in found


def test_a_run_without_figures_shows_as_failed(tmp_path, capsys):
    log = tmp_path / "sim.log"
    log.write_text(LOG)
    assert figure_table.main([str(log), "--corners", "ss_hot_low,ff_cold_high,ff_hot_low",
                              "--bench", "loop=phase_margin_deg", "--bench", "response=gain_10k_db"]) == 0
    text = capsys.readouterr().out
    rows = [line.split() for line in text.splitlines()]
    assert ["ff_cold_high", "68.736"] in rows and ["ff_hot_low", "failed"] in rows
    assert ["ss_hot_low", "failed"] in rows


def test_missing_log_fails(tmp_path):
    assert figure_table.main([str(tmp_path / "absent.log"), "--corners", "tt"]) == 1
