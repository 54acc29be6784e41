#!/bin/sh
# ============================================================================
# ngspice_cpu.sh    CPU time of the ngspice process that calls it
# ============================================================================
# Run from a deck's .control block as `shell sh $ROOT/tools/ngspice_cpu.sh`.
# ngspice's own "Total analysis time" is elapsed time, so the deck prints its
# user plus system time from /proc instead. The shell that ngspice starts may
# sit between the two, so the walk goes up to the first ngspice.

pid=$PPID
while [ "$pid" -gt 1 ]; do
    if [ "$(cat /proc/$pid/comm)" = ngspice ]; then
        awk -v hz="$(getconf CLK_TCK)" '{ printf "cpu_s = %.2f\n", ($14 + $15) / hz }' /proc/$pid/stat
        exit 0
    fi
    pid=$(awk '{ print $4 }' /proc/$pid/stat)
done
echo "ngspice_cpu: no ngspice process above $$" >&2
exit 1
