#!/usr/bin/env bash
# The dc bench at tt and dcin = -0.5, three runs started together so that all see the same machine
# load: the first landing's tree as it was (first), the same tree with this tree's transient options
# (first_options: KLU, 1 pC charge tolerance, 4 ns step ceiling), and this tree (now). first against
# first_options is the solver alone on one netlist; first against now is the whole change.
set -euo pipefail

first=${1:-c8b446c}
out=build/cpu
rm -rf "$out"
mkdir -p "$out/first" "$out/first_options"

# BUILD ALL THREE
git archive "$first" | tar -x -C "$out/first"
git archive "$first" | tar -x -C "$out/first_options"
deck="$out/first_options/benches/dc.py"
grep -q '^tran 2n {stop}$' "$deck" || { echo "no transient line to change in $deck" >&2; exit 1; }
sed -i -e 's/^tran 2n {stop}$/tran 2n {stop} 0 4n/' -e 's/^\(\.param u_dc=.*\)$/\1\n.option klu chgtol=1e-12/' "$deck"
grep -q '^.option klu chgtol=1e-12$' "$deck" || { echo "no modulator deck in $deck" >&2; exit 1; }
for tree in first first_options; do (cd "$out/$tree" && make netlist logic > make.log 2>&1); done
make netlist logic layout > "$out/make.log" 2>&1

# RUN SIDE BY SIDE
run() { signoff sim signoff/moodsm.toml dc --corner tt --samples 0 --at dcin=-0.5; }
(cd "$out/first" && run > ../first.log 2>&1) &
first_job=$!
(cd "$out/first_options" && run > ../first_options.log 2>&1) &
options_job=$!
run > "$out/now.log" 2>&1 &
now_job=$!
# signoff sim exits 1 here for the rows that the dc bench can't serve yet (model_agreement), so
# the runs are judged by the figures that they print
wait "$first_job" || true
wait "$options_job" || true
wait "$now_job" || true

# REPORT
figure() {
  local value
  value=$(grep -o "$2=[^,]*" "$out/$1.log" | head -1 | cut -d= -f2)
  [ -n "$value" ] || { echo "no $2 in $out/$1.log" >&2; return 1; }
  echo "$value"
}
for name in mean_plain mean_balanced idd_ma cpu_s; do
  before=$(figure first "$name")
  options=$(figure first_options "$name")
  after=$(figure now "$name")
  printf '%-14s first %-10s first_options %-10s now %s\n' "$name" "$before" "$options" "$after"
done
awk -v options="$options" -v now="$after" -v first="$before" \
  'BEGIN { printf "cpu_ratio_options = %.3f\ncpu_ratio = %.3f\n", options / first, now / first }'
