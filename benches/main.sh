#!/usr/bin/env bash
# Typical-corner loop with its progress
set -uo pipefail
cd "$(dirname "$0")/.."
out=build/main
log=$out/spec/loop/tt/command.log

# Start the loop bench in the background
rm -rf "$out" build/main.log
echo "main: the whole transistor loop at tt for 85 reference cycles, about 20 to 40 processor minutes on one core"
echo "main: the bench's progress follows, then the figures and rows that signoff judged"
signoff sim signoff/crissa.toml loop --corner tt -j 1 --out "$out" > build/main.log 2>&1 &
sim=$!

# Report the time every two minutes, because the loop run prints nothing for 15 to 25 minutes
(
    while sleep 120 && kill -0 "$sim" 2>/dev/null; do
        echo "main: $((SECONDS / 60)) minutes so far"
    done
) &
clock=$!

# Follow the bench's log until signoff ends
until [ -f "$log" ] || ! kill -0 "$sim" 2>/dev/null; do sleep 1; done
[ -f "$log" ] && tail -n +1 -f --pid="$sim" "$log"
wait "$sim"
status=$?
kill "$clock" 2>/dev/null

# Print signoff's own summary of the run
echo "main: signoff sim exited with $status"
cat build/main.log
exit "$status"
