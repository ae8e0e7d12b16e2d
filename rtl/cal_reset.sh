#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
out=${1:-${SIGNOFF_DIR:-build/rtl}}
mkdir -p "$out"

command -v iverilog >/dev/null || { echo "iverilog is not installed" >&2; exit 1; }
iverilog -g2012 -o "$out/tb_cal_reset" rtl/kusnap_cal.sv rtl/kusnap_trim_latch.sv rtl/tb_cal_reset.sv
vvp -n "$out/tb_cal_reset" > "$out/tb_cal_reset.log"

# each figure exactly once, or the run fails
for name in unknown_outputs write_cases write_new_code write_other_code broken_rule_seen; do
    line=$(grep -E "^$name = [0-9]+\$" "$out/tb_cal_reset.log" || true)
    [ "$(printf '%s\n' "$line" | grep -c .)" = 1 ] || { cat "$out/tb_cal_reset.log" >&2; echo "no $name line" >&2; exit 1; }
    echo "$line"
done
