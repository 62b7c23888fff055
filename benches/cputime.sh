#!/bin/sh
# Processor time of a deck's ngspice run

# Walk up to the ngspice process that called this shell
pid=$PPID
while [ "$pid" -gt 1 ]; do
    if [ "$(cat "/proc/$pid/comm")" = ngspice ]; then
        # Read its user and system time from the kernel, since ngspice's own rusage
        # command prints wall time on this build
        awk -v tick="$(getconf CLK_TCK)" \
            '{ printf "ngspice processor time %.2f s (user %.2f s, system %.2f s)\n", ($14 + $15) / tick, $14 / tick, $15 / tick }' \
            "/proc/$pid/stat"
        exit 0
    fi
    pid=$(awk '{ print $4 }' "/proc/$pid/stat")
done
echo "cputime.sh: no ngspice process above this shell" >&2
exit 1
