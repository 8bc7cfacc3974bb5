#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/kohstrip_trim/base
logs=$work/logs/sky130hd/kohstrip_trim/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
period=100

fail() {
  echo "flow: $*" >&2
  exit 1
}

# stock flow
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "a step of the stock flow failed, see build/flow/flow.log"
fi
echo "flow: stock flow took $(( $(date +%s) - start )) s" >&2

for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "$file is missing"
done

# routing violations and size
read -r drc cells die < <(python3 - "$logs" <<'PY'
import json, sys
route = json.load(open(sys.argv[1] + "/5_2_route.json"))
final = json.load(open(sys.argv[1] + "/6_report.json"))
print(int(route["detailedroute__route__drc_errors"]),
      int(final["finish__design__instance__count__stdcell"])
      - int(final["finish__design__instance__count__class:tap_cell"]),
      float(final["finish__design__die__area"]))
PY
) || fail "routing or size metrics missing"
[ -n "${die:-}" ] || fail "routing or size metrics missing"
echo "flow: $cells cells besides taps and fill, die $die um2" >&2

# one corner a session
# The fanout count crashes OpenROAD unless the checks have been reported first.
cat > "$work/report.tcl" <<'TCL'
read_liberty $env(CORNER_LIB)
read_db $env(RESULTS)/6_final.odb
read_sdc $env(ROOT)/flow/kohstrip_trim.sdc
set_propagated_clock [all_clocks]
read_spef $env(RESULTS)/6_final.spef
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "setup = [format %.4f [worst_slack -max]]"
puts "hold = [format %.4f [worst_slack -min]]"
puts "slew = [sta::max_slew_violation_count]"
puts "capacitance = [sta::max_capacitance_violation_count]"
puts "fanout = [sta::max_fanout_violation_count]"
TCL

figure() {
  local value
  value=$(sed -n "s/^$1 = \\(-\\{0,1\\}[0-9][0-9.]*\\)\$/\\1/p" "$2")
  [ -n "$value" ] || fail "no $1 in $(basename "$2")"
  echo "$value"
}

violations=$drc
for corner in slow fast; do
  case $corner in
    slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  log=$work/report_$corner.log
  CORNER_LIB=$lib RESULTS=$results ROOT=$root \
    openroad -no_init -no_splash -exit "$work/report.tcl" > "$log" 2>&1 \
    || fail "the $corner report failed, see build/flow/report_$corner.log"
  ! grep -q '^\[ERROR\|^Error' "$log" || fail "errors in build/flow/report_$corner.log"

  setup=$(figure setup "$log")
  hold=$(figure hold "$log")
  for check in slew capacitance fanout; do
    violations=$(( violations + $(figure $check "$log") ))
  done

  # an unconstrained design reports an infinite slack
  slack=$(python3 -c "print(min($setup, $hold))")
  python3 -c "import sys; sys.exit(max($setup, $hold) >= $period)" \
    || fail "no constrained path at the $corner corner"
  echo "flow: $corner corner, setup $setup ns, hold $hold ns" >&2
  declare "slack_$corner=$slack"
done

echo "violations = $violations"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
