#!/usr/bin/env bash
# crossings: the shortest benches at the supply, temperature and passives crossings
set -euo pipefail
jobs=${1:-4}
out=build/crossings
benches=${CROSS_BENCHES:-"gain loop settle droop comp_offset tgate_ron offset_dc sa_offset dac_levels cap_ratio"}
# the drawn leaves' benches run from benches/design.toml (their rows are in their own configurations),
# with their rows' mismatch samples; the channel's from the crossing's configuration, with its rows'
leaf_samples() {
  case "$1" in
    sa_offset) echo "--samples 30" ;;
    dac_levels) echo "--samples 20" ;;
    cap_ratio) echo "--samples 0" ;;
    *) echo "" ;;
  esac
}
export -f leaf_samples
# list the crossings: name | configuration | corner | --at arguments
crossings="ss_1v98|signoff/ullint.toml|ss|--at vdd=1.98
ff_1v62|signoff/ullint.toml|ff|--at vdd=1.62
ss_105c|signoff/ullint.toml|ss|--at temp=105
ff_m40c_1v62|signoff/ullint.toml|ff|--at temp=-40 --at vdd=1.62
ss_rclo|benches/design.toml|ss_rclo|
ff_rchi|benches/design.toml|ff_rchi|"
# list every run: each bench at each crossing
rm -rf "$out"; mkdir -p "$out"
runs=()
while IFS='|' read -r name cfg corner at; do
  for b in $benches; do runs+=("$name|$cfg|$corner|$at|$b"); done
done <<< "$crossings"
# run one bench at one crossing into its own folder; a failed run fails the target
run_one() {
  IFS='|' read -r name cfg corner at b <<< "$1"
  d="build/crossings/$name/$b"; mkdir -p "$d"
  extra=$(leaf_samples "$b")
  [ -n "$extra" ] && cfg=benches/design.toml
  # shellcheck disable=SC2086
  if signoff sim "$cfg" "$b" --corner "$corner" $at $extra -j 1 --out "$d" > "$d.log" 2>&1; then
    echo "ran $name $b"
  else
    echo "FAILED $name $b (see $d.log)"; return 1
  fi
}
export -f run_one
# run them JOBS at a time
printf '%s\n' "${runs[@]}" | xargs -P "$jobs" -I{} bash -c 'run_one "$@"' _ {}
# gather each run's rows into one table
{
  echo "# crossings (signoff sim, schematic or extracted as signoff/ullint.toml lists the cells)"
  while IFS='|' read -r name cfg corner at; do
    echo; echo "## $name: $cfg, corner $corner $at"
    for b in $benches; do
      echo; echo "### $b"; grep -h "^$b \|^row " "$out/$name/$b.log" || true
    done
  done <<< "$crossings"
} > "$out/table.md"
echo "crossings: $out/table.md"
