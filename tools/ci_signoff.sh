#!/usr/bin/env bash
# Runs CEDAR's sign-off whole (signoff run signoff/cedar.toml) and prints each simulation's wall
# time, from its run folder: the time from the deck being written to its last file. signoff's
# verdict and exit code are passed on unchanged; only SIGNOFF PASS is signed off.
set -uo pipefail
start=$(date +%s)
signoff run signoff/cedar.toml
status=$?
echo "Wall time per run (seconds, from the run folders under build/signoff/cedar/spec):"
if [ -d build/signoff/cedar/spec ]; then
  for deck in build/signoff/cedar/spec/*/*/run.sp build/signoff/cedar/spec/*/*/header.spice; do
    [ -e "$deck" ] || continue
    folder=$(dirname "$deck")
    first=$(stat -c %Y "$deck")
    last=$(find "$folder" -type f -printf '%T@\n' | sort -n | tail -1)
    awk -v name="${folder#build/signoff/cedar/spec/}" -v a="$last" -v b="$first" 'BEGIN { printf "  %-40s %6.0f\n", name, a - b }'
  done
else
  echo "  (no run folders: signoff ran no bench)"
fi
echo "signoff run: $(( $(date +%s) - start )) s in all"
exit $status
