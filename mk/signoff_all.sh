#!/usr/bin/env bash
# Sign-off runs side by side
set -u
logs=build/signoff/logs
rm -rf "$logs"
mkdir -p "$logs"
start=$(date +%s)

# start every configuration at once, each with its own log
for config in "$@"; do
    name=$(basename "$config" .toml)
    echo "signoff run $config, log in $logs/$name.log"
    (
        began=$(date +%s)
        signoff run "$config" > "$logs/$name.log" 2>&1
        status=$?
        echo "$status" > "$logs/$name.status"
        echo "signoff run $config ended with exit $status after $(( $(date +%s) - began )) s of wall time"
    ) &
done
wait

# print each log, and fail if any run failed or left no exit status
failed=0
for config in "$@"; do
    name=$(basename "$config" .toml)
    echo
    echo "==== signoff run $config ===="
    cat "$logs/$name.log"
    status=$(cat "$logs/$name.status" 2>/dev/null || echo "unknown")
    echo "==== signoff run $config: exit $status"
    [ "$status" = 0 ] || failed=1
done
echo
echo "all sign-off runs took $(( $(date +%s) - start )) s of wall time"
echo "CPU time of this script's children (user, system):"
times
exit "$failed"
