#!/usr/bin/env bash
# ------------------------------------------------------------------
# timed.sh   run one build step and print its time
# ------------------------------------------------------------------
step=$1
shift
start=$(date +%s%N)
"$@"
status=$?
end=$(date +%s%N)
awk -v step="$step" -v ns="$((end - start))" -v status="$status" \
    'BEGIN { printf "time: %-32s %8.1f s  (exit %d)\n", step, ns / 1e9, status }'
exit $status
