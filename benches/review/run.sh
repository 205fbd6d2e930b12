#!/usr/bin/env bash
# Runs the review probes of benches/review (second review of the plan, cases 1 to 4, and the
# iso_pw diode check) into build/review/, one run folder each, and prints their RESULT lines.
# Review probes, not benches of the sign-off. No Makefile target on purpose: the sign-off
# never depends on them.
#   bash benches/review/run.sh            all runs, three at a time
# A run fails the script (non-zero exit, message naming the run) when ngspice is missing,
# the kit library is missing, ngspice exits non-zero, its log holds an error, a NaN or an
# unset vector, or the run printed another number of RESULT lines than its deck makes.
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
out="$root/build/review"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
lib="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

command -v ngspice >/dev/null 2>&1 || { echo "run.sh: ngspice not found on PATH" >&2; exit 1; }
[ -f "$lib" ] || { echo "run.sh: kit library not found: $lib" >&2; exit 1; }

# run NAME DECK SECTION ONLY_NOMINAL EXPECTED_RESULT_LINES
# SECTION other than tt rewrites the deck's one .lib line to that section of the kit library.
run() {
  local name=$1 deck=$2 section=$3 nominal=$4 expect=$5
  local dir="$out/$name"
  rm -rf "$dir"
  mkdir -p "$dir"
  cp "$here/$deck" "$here/bridge_rdac_probe.spice" "$dir/"
  if [ "$section" != tt ]; then
    sed -i "s|^\(\.lib \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice\) tt\$|\1 $section|" "$dir/$deck"
    grep -q "^\.lib .*sky130.lib.spice $section\$" "$dir/$deck" \
      || { echo "run.sh: $name: could not set section $section in $deck" >&2; return 1; }
  fi
  {
    echo "set num_threads=1"
    echo "set ngbehavior=hsa"
    [ "$nominal" = 1 ] && echo "set only_nominal"
    true
  } > "$dir/.spiceinit"
  if ! (cd "$dir" && ngspice -b "$deck" > log.txt 2>&1); then
    echo "run.sh: $name: ngspice exited non-zero, see $dir/log.txt" >&2
    return 1
  fi
  # The kit's diodes warn "IKR too small - model effect disabled"; that line is not an error.
  if grep -v "IKR too small" "$dir/log.txt" \
      | grep -E -i -q "error|invalid|no such|oops|fatal|timestep too small|(^|[^a-z])(nan|inf)([^a-z]|$)"; then
    echo "run.sh: $name: the log holds an error or a non-number, see $dir/log.txt" >&2
    return 1
  fi
  local got
  got=$(awk '/^RESULT/ {n++} END {print n+0}' "$dir/log.txt")
  if [ "$got" != "$expect" ]; then
    echo "run.sh: $name: $got RESULT lines, expected $expect, see $dir/log.txt" >&2
    return 1
  fi
  grep "^RESULT" "$dir/log.txt" > "$dir/results.txt"
}

mkdir -p "$out"
date -u +"review runs started %Y-%m-%d %H:%M UTC" > "$out/run_date.txt"
(cd "$root" && git rev-parse --short HEAD 2>/dev/null || echo "no git") >> "$out/run_date.txt"
(cd "$root" && git status --porcelain -- benches/review | grep -q . && echo "benches/review: uncommitted work tree" || echo "benches/review: as committed") >> "$out/run_date.txt"

names=(isopw case1/tt case1/ll case2 case3 case4/tt case4/ll case4/hh)
decks=(iso_pw_diode_rs_check.sp case1_integrator_swing.sp case1_integrator_swing.sp
       case2_chop_offset_readout.sp case3_loop_rcom.sp
       case4_dac_range_tc.sp case4_dac_range_tc.sp case4_dac_range_tc.sp)
sections=(tt tt ll tt tt tt ll hh)
nominal=(0 0 0 0 0 0 1 1)
expect=(6 16 16 7 12 93 21 21)

# At most three ngspice processes at once (the project shares 8 cores).
pids=()
fail=0
for i in "${!names[@]}"; do
  run "${names[$i]}" "${decks[$i]}" "${sections[$i]}" "${nominal[$i]}" "${expect[$i]}" &
  pids+=($!)
  if [ "${#pids[@]}" -ge 3 ]; then
    wait "${pids[0]}" || fail=1
    pids=("${pids[@]:1}")
  fi
done
for p in "${pids[@]}"; do wait "$p" || fail=1; done

for n in "${names[@]}"; do
  echo "== $n"
  [ -f "$out/$n/results.txt" ] && cat "$out/$n/results.txt"
done
cat "$out/run_date.txt"
if [ "$fail" != 0 ]; then
  echo "run.sh: at least one run failed (messages above)" >&2
  exit 1
fi
