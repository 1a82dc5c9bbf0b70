#!/usr/bin/env bash
# Runs CEDAR's sign-off whole: `signoff run` on every configuration in signoff/ (each *.toml but the
# locked *.limits.toml), one after the other, each with -j the machine's cores, so that no more
# simulations than cores ever run at once (review of the drawn core, RV16: twenty at once on 8 cores
# slowed every run about three times). It prints each simulation's wall time from its run folder
# (the time from the deck being written to its last file), each configuration's wall and CPU time
# (user plus system of signoff and everything it ran), and the total CPU. Each configuration's
# verdict and exit code are signoff's; this script exits non-zero if any run did. Only SIGNOFF PASS
# is signed off.
set -uo pipefail
start=$(date +%s)
status=0
cores=$(nproc)
configs=()
for cfg in signoff/*.toml; do
  case "$cfg" in *.limits.toml) continue ;; esac
  configs+=("$cfg")
done
if [ ${#configs[@]} -eq 0 ]; then
  echo "ci_signoff: no configuration in signoff/"
  exit 1
fi
mkdir -p build
total_cpu=0
TIMEFORMAT='%R %U %S'
for cfg in "${configs[@]}"; do
  name=$(basename "$cfg" .toml)
  echo "=== signoff run $cfg -j $cores"
  { time signoff run "$cfg" -j "$cores" 2>&1; } 2> "build/ci_signoff_$name.time"
  rc=$?
  [ "$rc" -eq 0 ] || status=$rc
  times_line=$(tail -1 "build/ci_signoff_$name.time")
  read -r wall user sys <<< "$times_line"
  if [ -z "${sys:-}" ]; then
    echo "ci_signoff: no time for $cfg ($times_line)"
    status=1
    continue
  fi
  echo "Wall time per run of $name (seconds, from the run folders under build/signoff/$name/spec):"
  found=0
  for deck in build/signoff/"$name"/spec/*/*/run.sp build/signoff/"$name"/spec/*/*/header.spice; do
    [ -e "$deck" ] || continue
    found=1
    folder=$(dirname "$deck")
    first=$(stat -c %Y "$deck")
    last=$(find "$folder" -type f -printf '%T@\n' | sort -n | tail -1)
    awk -v name="${folder#build/signoff/$name/spec/}" -v a="$last" -v b="$first" 'BEGIN { printf "  %-40s %6.0f\n", name, a - b }'
  done
  [ "$found" -eq 1 ] || echo "  (no run folders: signoff ran no bench)"
  cpu=$(awk -v u="$user" -v s="$sys" 'BEGIN { printf "%.0f", u + s }')
  total_cpu=$(( total_cpu + cpu ))
  awk -v n="$name" -v w="$wall" -v c="$cpu" 'BEGIN { printf "signoff run %s: %.0f s wall, %d CPU-s (%.1f CPU-minutes, user plus system)\n", n, w, c, c / 60 }'
done
echo "signoff runs: $(( $(date +%s) - start )) s wall in all on $cores cores, total CPU $total_cpu s ($(( (total_cpu + 30) / 60 )) CPU-minutes, user plus system)"
exit $status
