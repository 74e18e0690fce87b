#!/bin/sh
# ==============================================================================
# cpu_time.sh  CPU time of the calling ngspice process
# ==============================================================================
# ngspice's shell command may or may not fork a shell between, so walk up to
# the nearest ngspice process.
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm)" != ngspice ]; do
    pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
[ "$pid" -gt 1 ] || { echo "cpu_time: no ngspice process above" >&2; exit 1; }
awk -v ticks="$(getconf CLK_TCK)" '{ printf "cpu_s = %.2f\n", ($14 + $15) / ticks }' /proc/$pid/stat
