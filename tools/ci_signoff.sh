#!/usr/bin/env bash
# Runs CEDAR's sign-off whole: `signoff run` on every configuration in signoff/ (each *.toml but the
# locked *.limits.toml), all at once, and prints each simulation's wall time from its run folder (the time from
# the deck being written to its last file). Each configuration's verdict and exit code are signoff's;
# this script exits non-zero if any run did. Only SIGNOFF PASS is signed off.
set -uo pipefail
start=$(date +%s)
status=0
configs=()
for cfg in signoff/*.toml; do
  case "$cfg" in *.limits.toml) continue ;; esac
  configs+=("$cfg")
done
if [ ${#configs[@]} -eq 0 ]; then
  echo "ci_signoff: no configuration in signoff/"
  exit 1
fi
# All configurations at once, each into its own log (printed whole afterwards, in order): the small
# ones then run beside the large one rather than after it.
mkdir -p build
for cfg in "${configs[@]}"; do
  name=$(basename "$cfg" .toml)
  ( signoff run "$cfg" > "build/ci_signoff_$name.log" 2>&1; echo $? > "build/ci_signoff_$name.rc" ) &
done
wait
for cfg in "${configs[@]}"; do
  name=$(basename "$cfg" .toml)
  echo "=== signoff run $cfg"
  cat "build/ci_signoff_$name.log"
  rc=$(cat "build/ci_signoff_$name.rc" 2>/dev/null || echo 1)
  [ "$rc" -eq 0 ] || status=$rc
  echo "Wall time per run of $name (seconds, from the run folders under build/signoff/$name/spec):"
  if [ -d "build/signoff/$name/spec" ]; then
    for deck in build/signoff/"$name"/spec/*/*/run.sp build/signoff/"$name"/spec/*/*/header.spice; do
      [ -e "$deck" ] || continue
      folder=$(dirname "$deck")
      first=$(stat -c %Y "$deck")
      last=$(find "$folder" -type f -printf '%T@\n' | sort -n | tail -1)
      awk -v name="${folder#build/signoff/$name/spec/}" -v a="$last" -v b="$first" 'BEGIN { printf "  %-40s %6.0f\n", name, a - b }'
    done
  else
    echo "  (no run folders: signoff ran no bench)"
  fi
done
echo "signoff run: $(( $(date +%s) - start )) s in all"
exit $status
