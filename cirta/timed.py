# ==============================================================================
# timed.py  Run a command and log its CPU time for the CPU table
# ==============================================================================
import resource
import subprocess
import sys
from pathlib import Path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python3 -m cirta.timed LOG COMMAND [ARGUMENT ...]", file=sys.stderr)
        return 2
    log, command = Path(argv[0]), argv[1:]
    log.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(command)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(f"command = {' '.join(command)}\nexit = {done.returncode}\n"
                   f"cpu_s = {children.ru_utime + children.ru_stime:.2f}\n")
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
