#!/usr/bin/env bash
# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
# Logs go to build/crossings; crossings/record.py writes the record from them.
set -u
cd "$(dirname "$0")/.."
config=crossings/abbcal_crossings.toml
out=build/crossings
rm -rf "$out"
mkdir -p "$out"
{
  echo "commit $(git rev-parse HEAD)"
  echo "changes $(git status --porcelain --untracked-files=no | wc -l)"
} >"$out/source.txt"

run() {
  local name=$1
  shift
  echo "$name: signoff sim $config $*" >"$out/$name.log"
  signoff sim "$config" "$@" --out "$out/$name" >>"$out/$name.log" 2>&1
  echo "exit $?" >>"$out/$name.log"
}

# Blocks at every crossing, nominal devices
for corner in ss_hot_low ff_hot_low ff_cold_high ss_cold_lowrc ff_hot_highrc; do
  for bench in code_sweep cmfb_loop comp_loop comp_offset transmit; do
    run "${bench}_${corner}" "$bench" --corner "$corner" --samples 0
  done
done

# Steps with mismatch at the Iref and load extremes
run steps_mismatch_iref110_53ohm code_sweep --corner tt --at iref=110u --at rload=53 --samples 10
run steps_mismatch_iref90_48ohm code_sweep --corner tt --at iref=90u --at rload=48 --samples 10

# One whole-loop calibration at the worst crossing, from the far end code
run calibrate_ss_hot_low calibrate --corner ss_hot_low --at iref=110u --at rload=53 --at start_code=127

# The model from the block runs at ff_hot's own 1.98 V, scaled by its supply slopes to 1.62 V,
# against the transistors at 1.62 V, where the slopes of the main source and the bits differ
# most (design review R35)
run model_agreement_ff_hot_low model_agreement --corner ff_hot_low --at block_vdd=1.98

python3 crossings/record.py "$out" >doc/crossings.rst
