#!/usr/bin/env bash
# Comparator .noise at tt, ss_cold and ff_hot through noise/abbcal_noise.toml, then the record.
set -eu
cd "$(dirname "$0")/.."
out=build/noise
rm -rf "$out"
mkdir -p "$out"
{
  echo "commit $(git rev-parse HEAD)"
  echo "changes $(git status --porcelain --untracked-files=no | wc -l)"
} >"$out/source.txt"

for corner in tt ss_cold ff_hot; do
  if ! signoff sim noise/abbcal_noise.toml comp_noise --corner "$corner" --out "$out/$corner" >"$out/$corner.log" 2>&1; then
    cat "$out/$corner.log"
    exit 1
  fi
done

# The record is replaced only when every corner gave its figures.
python3 noise/comp_noise.py record "$out" >"$out/comparator_noise.rst"
mv "$out/comparator_noise.rst" doc/comparator_noise.rst
