#!/usr/bin/env bash
# ======================================================================================================================
# crossings.sh: each block's shortest bench at the four crossing corners
# ======================================================================================================================
# ac: core, cascodes, range, control; startup: bias; dac: DAC and level shifters; hd3: load rail and followers;
# absmax: input pair at the absolute maximum; vce: every npn13G2. Not part of CI.
set -uo pipefail
cd "$(dirname "$0")/.."
config=tools/crossings.toml
corners="x_slow_cold_hv x_fast_hot_lv x_rc_wcs_dev_ff x_rc_bcs_dev_ss"
benches=${BENCHES:-"ac startup dac hd3 absmax vce"}

# ---- one bench a worker, its corners one after another; logs in build/crossings --------------------------------------
mkdir -p build/crossings
for bench in $benches; do
  (
    for corner in $corners; do
      signoff sim "$config" "$bench" --corner "$corner" --samples 0 > "build/crossings/$bench.$corner.log" 2>&1
      echo "$bench $corner exit $?" >> "build/crossings/status.txt"
    done
  ) &
done
wait
grep -h "^row\|exit" build/crossings/*.log build/crossings/status.txt
