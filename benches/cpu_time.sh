#!/bin/sh
# prints the cpu time of the ngspice process that runs this script through its shell command
pid=$$
while [ "$pid" -gt 1 ]; do
    case $(cat /proc/$pid/comm) in
        ngspice*) break ;;
    esac
    pid=$(awk '{print $4}' /proc/$pid/stat)
done
if [ "$pid" -le 1 ]; then
    echo "cpu_time: no ngspice process above this script" >&2
    exit 1
fi
awk -v hz="$(getconf CLK_TCK)" '{printf "cpu_time: %.1f s\n", ($14 + $15) / hz}' /proc/$pid/stat
