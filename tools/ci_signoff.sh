#!/usr/bin/env bash
# Runs CEDAR's sign-off whole: `signoff run` on every configuration in signoff/ (each *.toml but the
# locked *.limits.toml), so that no more simulations than cores ever run at once (review of the drawn
# core, RV16: twenty at once on 8 cores slowed every run about three times). It prints each
# simulation's wall time from its run folder (the time from the deck being written to its last
# file), each configuration's wall and CPU time (user plus system of signoff and everything it ran),
# and the total CPU. Each configuration's verdict and exit code are signoff's; this script exits
# non-zero if any run did. Only SIGNOFF PASS is signed off.
#
# The first configuration (signoff/cedar.toml) runs with -j the machine's cores. Its last check, the
# planted faults, holds few simulations: signoff gives each of its four faults a quarter of the
# cores, and the four run at most 6 at once on 8 cores (the model bench at tt alone, one simulation
# at a time; the finish and legs benches on their two cores each; the logic's one bench), 8 on 16.
# So on 8 or more cores the other configurations (signoff/cedar_core.toml) start, one after another,
# with a quarter of the cores (-j 2 of 8), as soon as the first has begun its faults (signoff makes
# its folder build/signoff/NAME/faults when every other check has ended), and run beside them
# (signoff/pending, ci_time); on fewer cores, or if the first never reaches its faults, they run
# after it. Their logs are printed after the first's.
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
TIMEFORMAT='%R %U %S'

# run CONFIG JOBS: signoff run, its output in build/ci_signoff_NAME.log, its times in .time, its
# exit code in .rc
run() {
  local name
  name=$(basename "$1" .toml)
  rm -f "build/ci_signoff_$name.log" "build/ci_signoff_$name.time" "build/ci_signoff_$name.rc"
  { time signoff run "$1" -j "$2" > "build/ci_signoff_$name.log" 2>&1; } 2> "build/ci_signoff_$name.time"
  echo $? > "build/ci_signoff_$name.rc"
}

# report CONFIG: its output, each run's wall time, its wall and CPU time; adds to total_cpu, status
total_cpu=0
report() {
  local name rc times_line wall user sys found deck folder first last cpu
  name=$(basename "$1" .toml)
  if [ "$1" != "${configs[0]}" ]; then
    cat "build/ci_signoff_$name.log"
  fi
  rc=$(cat "build/ci_signoff_$name.rc" 2>/dev/null || echo none)
  if [ "$rc" != 0 ]; then
    echo "ci_signoff: signoff run $1 exited with $rc"
    case "$rc" in ''|*[!0-9]*) status=1 ;; *) status=$rc ;; esac
  fi
  times_line=$(tail -1 "build/ci_signoff_$name.time" 2>/dev/null)
  read -r wall user sys <<< "$times_line"
  if [ -z "${sys:-}" ]; then
    echo "ci_signoff: no time for $1 ($times_line)"
    status=1
    return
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
}

main_cfg=${configs[0]}
main_name=$(basename "$main_cfg" .toml)
rest=("${configs[@]:1}")
spare=$(( cores / 4 ))
echo "=== signoff run $main_cfg -j $cores"
rm -rf "build/ci_signoff_$main_name.log" "build/signoff/$main_name/faults"
run "$main_cfg" "$cores" &
main_pid=$!
# the first configuration's output, as it comes
until [ -e "build/ci_signoff_$main_name.log" ] || ! kill -0 "$main_pid" 2>/dev/null; do sleep 1; done
tail -n +1 -f --pid="$main_pid" "build/ci_signoff_$main_name.log" 2>/dev/null &
tail_pid=$!
rest_pid=
if [ ${#rest[@]} -gt 0 ] && [ "$cores" -ge 8 ]; then
  # wait for the faults' folder (signoff's output to a file is buffered) or the run's end
  while kill -0 "$main_pid" 2>/dev/null && [ ! -d "build/signoff/$main_name/faults" ]; do
    sleep 10
  done
  if kill -0 "$main_pid" 2>/dev/null; then
    for cfg in "${rest[@]}"; do
      echo "=== signoff run $cfg -j $spare (beside the faults of $main_cfg; its log follows that run's)"
    done
    ( for cfg in "${rest[@]}"; do run "$cfg" "$spare"; done ) &
    rest_pid=$!
  fi
fi
wait "$main_pid"
wait "$tail_pid" 2>/dev/null
report "$main_cfg"
if [ -n "$rest_pid" ]; then
  wait "$rest_pid"
  for cfg in "${rest[@]}"; do
    echo "=== signoff run $cfg -j $spare (ran beside the faults of $main_cfg)"
    report "$cfg"
  done
else
  for cfg in "${rest[@]}"; do
    echo "=== signoff run $cfg -j $cores"
    run "$cfg" "$cores"
    report "$cfg"
  done
fi
echo "signoff runs: $(( $(date +%s) - start )) s wall in all on $cores cores, total CPU $total_cpu s ($(( (total_cpu + 30) / 60 )) CPU-minutes, user plus system)"
exit $status
