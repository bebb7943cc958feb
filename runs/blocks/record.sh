#!/usr/bin/env bash
# Regenerates the block records in this folder (each .txt is generated and names its
# command). Two runs at a time, one ngspice thread each. From anywhere: runs/blocks/record.sh
set -euo pipefail
cd "$(dirname "$0")/../.."
run() {  # NAME BENCH CORNER [blockrun options]
  local name=$1 bench=$2 corner=$3; shift 3
  .venv/bin/python -m alfselfcal.blockrun "benches/blocks/$bench.sp" "build/blocks/$name" --corner "$corner" \
    --record "runs/blocks/$name.txt" "$@" > /dev/null
}
jobs_list=()
for c in typical slow_cold slow_hot fast_cold fast_hot; do
  jobs_list+=("bias_dac_dc_$c bias_dac_dc $c" "bias_dac_ratio_$c bias_dac_ratio $c")
done
jobs_list+=("bias_dac_settle_typical bias_dac_settle typical" "bias_dac_settle_slow_cold bias_dac_settle slow_cold"
  "sar_logic_hook_typical sar_logic_hook typical"
  "sar_logic_smoke_typical_rel203n sar_logic_smoke typical --param rel=203n"
  "sar_logic_smoke_typical_rel228n sar_logic_smoke typical --param rel=228n"
  "sar_logic_smoke_slow_cold_rel203n sar_logic_smoke slow_cold --param rel=203n"
  "sar_logic_smoke_fast_hot_rel228n sar_logic_smoke fast_hot --param rel=228n")
for job in "${jobs_list[@]}"; do
  # shellcheck disable=SC2086
  run $job &
  while [ "$(jobs -rp | wc -l)" -ge 2 ]; do wait -n; done
done
wait
