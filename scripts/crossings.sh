#!/usr/bin/env bash
# each block's shortest bench at the crossings, outside CI. every bench runs even when
# one before it fails, and the script fails at the end if any did
set -uo pipefail
cd "$(dirname "$0")/.."

config=bench/crossings.toml
devices=ff_low_hot,ff_high_cold,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
plate=tt_hall_cold,tt_hall_hot
out=build/crossings
jobs=${JOBS:-4}
rm -rf "$out"
mkdir -p "$out"

failed=0
run() {
    local bench=$1 corners=$2
    echo "== $bench at $corners" | tee -a "$out/summary.log"
    signoff sim "$config" "$bench" --corner "$corners" --samples 0 -j "$jobs" --out "$out/$bench" \
        >"$out/$bench.log" 2>&1
    local status=$?
    grep -E "^$bench |^row " "$out/$bench.log" | tee -a "$out/summary.log"
    if [ "$status" -ne 0 ]; then
        echo "exit status $status, see $out/$bench.log" | tee -a "$out/summary.log"
        failed=1
    fi
}

for bench in startup stability powerup ibias_block biasbuf_block refbuf_block inamp_block avg_block drv_block drv_skew; do
    run "$bench" "$devices"
done
run spin "$plate"

exit $failed
