#!/bin/sh
# ============================================================================
# ngspice_cpu.sh  record the calling ngspice's CPU time
# ============================================================================

# Walk up from the shell that ngspice's shell command started to ngspice
# itself, and append its user time in seconds to cpu_seconds in the run
# folder.
pid=$PPID
while [ "$pid" -gt 1 ] && [ "$(cat /proc/$pid/comm 2>/dev/null)" != ngspice ]; do
    pid=$(awk '{print $4}' /proc/$pid/stat 2>/dev/null || echo 1)
done
if [ "$pid" -le 1 ]; then
    echo "ngspice_cpu.sh: no ngspice above process $$" >&2
    exit 1
fi
awk -v tick="$(getconf CLK_TCK)" '{printf "%.2f\n", $14 / tick}' /proc/$pid/stat >> cpu_seconds
