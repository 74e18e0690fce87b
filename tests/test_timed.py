# ==============================================================================
# test_timed.py  CPU time log of a command
# ==============================================================================
import re
import sys

from cirta.cpu_table import timed_runs
from cirta.timed import main


def test_cpu_time_of_a_busy_child_is_logged(tmp_path):
    log = tmp_path / "busy.log"
    busy = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.3: pass\n"
    assert main([str(log), sys.executable, "-c", busy]) == 0
    seconds = float(re.search(r"cpu_s = (\S+)", log.read_text())[1])
    assert 0.25 < seconds < 3
    assert timed_runs([log])[0][0] == "busy"


def test_failing_command_keeps_its_status(tmp_path):
    log = tmp_path / "fails.log"
    assert main([str(log), sys.executable, "-c", "raise SystemExit(3)"]) == 3
    assert "exit = 3" in log.read_text()


def test_missing_command_is_a_usage_error(tmp_path):
    assert main([str(tmp_path / "x.log")]) == 2
