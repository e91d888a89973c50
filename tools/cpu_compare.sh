#!/usr/bin/env bash
# The dc bench at tt and dcin = -0.5 on the first landing's design and on this tree, started
# together so that both see the same machine load.
set -euo pipefail

first=${1:-c8b446c}
out=build/cpu
rm -rf "$out"
mkdir -p "$out/first"

# BUILD BOTH
git archive "$first" | tar -x -C "$out/first"
(cd "$out/first" && make netlist logic > make.log 2>&1)
make netlist logic layout > "$out/make.log" 2>&1

# RUN SIDE BY SIDE
run() { signoff sim signoff/moodsm.toml dc --corner tt --samples 0 --at dcin=-0.5; }
(cd "$out/first" && run > ../first.log 2>&1) &
first_job=$!
run > "$out/now.log" 2>&1 &
now_job=$!
wait "$first_job" || { tail -5 "$out/first.log"; exit 1; }
wait "$now_job" || { tail -5 "$out/now.log"; exit 1; }

# REPORT
figure() {
  local value
  value=$(grep -o "$2=[^,]*" "$out/$1.log" | head -1 | cut -d= -f2)
  [ -n "$value" ] || { echo "no $2 in $out/$1.log" >&2; return 1; }
  echo "$value"
}
for name in mean_plain mean_balanced idd_ma cpu_s; do
  before=$(figure first "$name")
  after=$(figure now "$name")
  printf '%-14s first %-10s now %s\n' "$name" "$before" "$after"
done
awk -v now="$after" -v first="$before" 'BEGIN { printf "cpu_ratio = %.3f\n", now / first }'
