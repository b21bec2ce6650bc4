#!/bin/bash
# ============================================================================
# design_run.sh   one design run of a bench through signoff sim
# ============================================================================
# usage: design_run.sh glitch|linearity|typical CORNER TEMP RANGE DELAY SEEDS
set -u -o pipefail

kind=$1 corner=$2 temp=$3 range=$4 delay=$5 seeds=$6
config=${DESIGN_CONFIG:-signoff/ratiosteer.toml}
results=${DESIGN_RESULTS:-build/results}
runs=${DESIGN_RUNS:-build/signoff}

fail() { echo "error: $*" >&2; exit 2; }

# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------
case $corner in
  typical) name=tt ;;
  slow)    name=ss_hot ;;
  fast)    name=ff_cold ;;
  *)       fail "CORNER=$corner is not allowed; use typical, slow or fast" ;;
esac
at=()
# Each parameter takes its own --at, since commas make a sweep.
if [ -n "$temp" ]; then
  [[ $temp =~ ^-?[0-9]+$ ]] && [ "$temp" -ge -40 ] && [ "$temp" -le 105 ] \
    || fail "TEMP=$temp is not allowed; use a whole number from -40 to 105"
  [ "$corner" = slow ] && [ "$temp" -lt 27 ] && name=ss_cold
  at+=(--at "temp=$temp")
fi
case $range in
  hi) at+=(--at range_hi=1) ;;
  lo) at+=(--at range_hi=0) ;;
  "") ;;
  *)  fail "RANGE=$range is not allowed; use hi or lo" ;;
esac
case $delay in
  on)  at+=(--at delay_on=1) ;;
  off) at+=(--at delay_on=0) ;;
  "")  ;;
  *)   fail "DELAY=$delay is not allowed; use on or off" ;;
esac
[[ $seeds =~ ^[0-9]+$ ]] && [ "$seeds" -ne 1 ] \
  || fail "SEEDS=$seeds is not allowed; use 0 or a whole number from 2 up"

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------
# A glitch run gives the one record asked for, so --samples 0 leaves out the
# mismatch samples that the glitch row adds at its corner.
# A failed run leaves its log in build/results/failed and no figure file.
# Each run prints a line as it starts and one with its figure as it ends,
# and LOG=1 prints its whole log after that.
# The end line gives the bench's first row as signoff judged it, or for a
# bench that no row names its figure from the run's logs, since signoff's
# own line of figures is cut short. A run with neither has failed.
figure_of() {
  local log=$1 out=$2 bench=$3 figure=$4 row
  row=$(grep -m 1 -E "^row " "$log" | sed 's/^row //')
  if [ -n "$row" ]; then
    echo "$row"
  else
    # Benches with no post step echo their figures in run.log.
    { cat "$out"/spec/"$bench"/*/post.log "$out"/spec/"$bench"/*/run.log 2> /dev/null || true; } \
      | grep -m 1 -o -E "^$figure = \S+"
  fi
}

run() {
  local bench=$1 tag=$2 figure=$3; shift 3
  local log=$results/$bench.$tag.txt out=$runs/design.$bench.$tag start=$SECONDS summary=""
  mkdir -p $results/failed
  rm -f "$log"
  echo "$(date +%T) start $bench $tag: signoff sim $config $bench $*"
  if signoff sim $config "$bench" --out $out "$@" > "$log.tmp" 2>&1 \
     && ! grep -q -E "not measured|gave no value|ERROR" "$log.tmp" \
     && summary=$(figure_of "$log.tmp" $out "$bench" "$figure") && [ -n "$summary" ]; then
    mv "$log.tmp" "$log"
    echo "$(date +%T) end   $bench $tag after $((SECONDS - start)) s: $summary"
    [ "${LOG:-0}" = 1 ] && cat "$log"
    return 0
  else
    mv "$log.tmp" "$results/failed/$bench.$tag.txt"
    echo "$(date +%T) end   $bench $tag after $((SECONDS - start)) s: failed, see $results/failed/$bench.$tag.txt" >&2
    return 1
  fi
}

case $kind in
  glitch)
    tag=$corner${temp:+_$temp}_$range\_$delay
    LOG=1 run glitch "$tag" glitch_pvs --corner $name --samples 0 "${at[@]}" ;;
  linearity)
    LOG=1 run linearity "$range"_$seeds dnl_max_lsb --corner tt --samples "$seeds" "${at[@]}" ;;
  typical)
    status=0
    # One range at a time, since a second run of a bench empties its folder.
    for r in 1 0; do
      pids=()
      for segment in 0 1 2 3 4 5 6 7; do
        run typical_ramp$segment "range_hi_$r" max_error_lsb --corner tt --at range_hi=$r &
        pids+=($!)
      done
      for pid in "${pids[@]}"; do wait $pid || status=1; done
    done
    for r in 1 0; do
      run glitch "typical_range_hi_$r" glitch_pvs --corner tt --samples 0 --at range_hi=$r --at delay_on=1 || status=1
    done
    grep -h "max_error_lsb" $results/typical_ramp*.txt 2>/dev/null
    exit $status ;;
  *)
    fail "unknown run $kind" ;;
esac
