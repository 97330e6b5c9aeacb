#!/usr/bin/env bash
# Benches at corners moved by --at settings, one record a run under $RECORDS
set -uo pipefail
cd "$(dirname "$0")/.."

read -r -a benches <<< "${BENCHES:-term comp_dc comp_ac comp_ramp startup delay clock_path trip_margin sampler_demux}"
read -r -a crossings <<< "${CROSSINGS:-ff_hot_low_supply ss_cold_low_rc ff_cold_high_rc}"
jobs=${JOBS:-4}
python=${PYTHON:-python3}
records=${RECORDS:-runs/crossed}
work=build/$(basename "$records")

# The corner's process stays as named; --at moves the rest.
corner_of() {
  case $1 in
    ff_hot_low_supply) echo ff_cold ;;
    ss_cold_low_rc) echo ss_cold ;;
    ff_cold_high_rc) echo ff_cold ;;
    *_double_wire) echo "${1%_double_wire}" ;;
    *) return 1 ;;
  esac
}

settings_of() {
  case $1 in
    ff_hot_low_supply) echo "temp=100 vdd=0.665" ;;
    ss_cold_low_rc) echo "rscale=0.85 cscale=0.85" ;;
    ff_cold_high_rc) echo "rscale=1.15 cscale=1.15" ;;
    *_double_wire) echo "cwire=0.3e-15" ;;
    *) return 1 ;;
  esac
}

run_one() {
  local bench=$1 crossing=$2 corner settings at=() status
  corner=$(corner_of "$crossing") && settings=$(settings_of "$crossing") || {
    echo "corner-study: no crossing named $crossing" >&2
    return 1
  }
  for setting in $settings; do at+=(--at "$setting"); done
  local out=$work/$bench.$crossing record=$records/$bench.$crossing.txt
  rm -rf "$out" "$out.signoff.log" "$out.record.log"
  mkdir -p "$work" "$records"

  echo "corner-study: $bench at $crossing"
  signoff sim signoff/dhotrio.toml "$bench" --corner "$corner" "${at[@]}" --out "$out" > "$out.signoff.log" 2>&1
  status=$?

  # A run that failed is reported by signoff as "BENCH CORNER ...: reason; see LOG".
  # A row missed at the crossing is no failure of the run, and its line is kept.
  if ! grep -q -E "^$bench [^:]*: .*; see [^ ]+$" "$out.signoff.log" &&
     "$python" benches/record.py "$bench" "$corner" "$out" $settings > "$record.new" 2> "$out.record.log"; then
    grep "^row " "$out.signoff.log" | sed 's/^/# signoff: /' >> "$record.new"
    mv "$record.new" "$record"
    return 0
  fi

  # failure: the header, then the tails of signoff's report and the bench's log
  rm -f "$record.new"
  local log inner
  log=$(find "$out/spec/$bench" -maxdepth 2 \( -name command.log -o -name run.log \) 2>/dev/null | head -n 1)
  {
    echo "# $bench at $corner with $settings, schematic, FAILED (signoff exit $status), printed by: signoff sim signoff/dhotrio.toml $bench --corner $corner ${at[*]}"
    echo "# signoff:"
    tail -n 10 "$out.signoff.log" | sed 's/^/#   /'
    cat "$out.record.log" 2>/dev/null | sed 's/^/#   /'
    if [ -n "$log" ]; then
      echo "# last lines of ${log#"$out"/}:"
      tail -n 30 "$log" | sed 's/^/#   /'
      # a command bench names the ngspice log that stopped it, most often the newest
      inner=$(ls -t "$(dirname "$log")"/*.log 2>/dev/null | grep -v -e '/command\.log$' -e '/run\.log$' | head -n 1)
      if [ -n "$inner" ]; then
        echo "# last lines of ${inner#"$out"/}:"
        tail -n 15 "$inner" | sed 's/^/#   /'
      fi
    else
      echo "# the bench left no log"
    fi
  } > "$record"
  echo "corner-study: $bench at $crossing FAILED, see $record"
  return 1
}

if [ "${1:-}" = "--one" ]; then
  run_one "$2" "$3"
  exit
fi

cores=$(nproc)
if [ "$jobs" -gt "$cores" ]; then
  echo "corner-study: JOBS=$jobs, using $cores" >&2
  jobs=$cores
fi
# the benches in the order given at every crossing, so the longest can be named first
for bench in "${benches[@]}"; do
  for crossing in "${crossings[@]}"; do
    echo "$bench $crossing"
  done
done | xargs -n 2 -P "$jobs" bash "$0" --one

failed=()
for crossing in "${crossings[@]}"; do
  for bench in "${benches[@]}"; do
    head -n 1 "$records/$bench.$crossing.txt" 2>/dev/null | grep -q "^# .*, FAILED" && failed+=("$bench.$crossing")
    [ -f "$records/$bench.$crossing.txt" ] || failed+=("$bench.$crossing (no record)")
  done
done
if [ ${#failed[@]} -gt 0 ]; then
  echo "corner-study: FAIL: ${failed[*]}"
  exit 1
fi
echo "corner-study: all $(( ${#benches[@]} * ${#crossings[@]} )) runs recorded under $records"
