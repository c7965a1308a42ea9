#!/usr/bin/env bash
# Livaro crossed-corner sweep
set -u
cd "$(dirname "$0")/.."
out=build/crossed
mkdir -p "$out"
summary="$out/summary.txt"
: > "$summary"

# run one bench at one corner and keep its figures and row verdicts
run() {
  local bench=$1 corner=$2
  echo "crossed: $bench at $corner" >&2
  signoff sim sweeps/crossed.toml "$bench" --corner "$corner" --out "$out/${bench}_$corner" > "$out/${bench}_$corner.log" 2>&1
  if ! grep -qE "^$bench $corner( mismatch)?: [a-z_0-9]+=" "$out/${bench}_$corner.log"; then
    echo "$bench $corner: the run gave no figures, see $out/${bench}_$corner.log" >> "$summary"
  fi
  grep -E "^($bench $corner( mismatch)?:|row )" "$out/${bench}_$corner.log" >> "$summary"
}

# every block at the two RC crossings, the comparators, retime and DACs also skewed
jobs=()
for corner in ss_rclow_cold ff_rchigh_hot; do
  for bench in int1_loop int2_loop sh_loop sh_step comp_trim dac_check retime_check bias_settle; do
    jobs+=("$bench $corner")
  done
done
for corner in sf_hot fs_cold; do
  for bench in comp_trim dac_check retime_check; do
    jobs+=("$bench $corner")
  done
done

# two runs at a time, one thread each
for job in "${jobs[@]}"; do
  while [ "$(jobs -rp | wc -l)" -ge 2 ]; do sleep 1; done
  run $job &
done
wait
grep -cE "missed|not measured|no figures" "$summary" | sed 's/^/crossed: rows missed or not measured: /' >&2
cat "$summary"
