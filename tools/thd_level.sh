#!/bin/sh
# ============================================================================
# thd_level.sh          distortion against output level at tt
# ============================================================================
set -eu
cd "$(dirname "$0")/.."
out=build/thd-level
config=$out/maira.toml
cores=${CORES:-3}
rm -rf "$out"
mkdir -p "$out"

# ----------------------------------------------------------------------------
# Configuration without the planted faults
# ----------------------------------------------------------------------------
awk '/^\[/ { fault = ($0 == "[[fault]]") } !fault' signoff/maira.toml > "$config"

# ----------------------------------------------------------------------------
# THD bench at tt and maximum gain over output level
# ----------------------------------------------------------------------------
levels=$(awk 'BEGIN { for (step = 1; step <= 8; step++) printf "%.1f\n", 0.1 * step }')

# Row thd_level holds the run to 400 mVpp, so signoff exits 1 at the other
# levels. Only a status above 1 means it could not run, and a level without
# figures is caught below.
status=0
signoff sim "$config" thd --corner tt -j "$cores" \
  --at ctrl=0.75 --at vout_pp="$(echo $levels | tr ' ' ',')" \
  --out "$out/sim" > "$out/sim.log" 2>&1 || status=$?
if [ "$status" -gt 1 ]; then
  cat "$out/sim.log"
  echo "thd_level.sh: signoff sim exited with $status"
  exit 1
fi

# ----------------------------------------------------------------------------
# One line per level
# ----------------------------------------------------------------------------
echo "# thd at tt, ctrl 0.75, runs in $out/sim/spec/thd"
printf '%-7s %9s %9s\n' vout_pp vout_mvpp thd_db
missing=0
for level in $levels; do
  line=$(awk -v level="$level" '
    $1 == "thd" && $2 == "tt" && $3 == "ctrl=0.75" {
      split($4, v, "[=:]")
      if (v[2] + 0 == level + 0) { print; exit }
    }' "$out/sim.log")
  swing=$(echo "$line" | sed -n 's/.*[:,] vout_mvpp=\([^,]*\).*/\1/p')
  distortion=$(echo "$line" | sed -n 's/.*[:,] thd_db=\([^,]*\).*/\1/p')
  if [ -n "$swing" ] && [ -n "$distortion" ] && [ "$swing" != none ] && [ "$distortion" != none ]; then
    printf '%-7s %9s %9s\n' "$level" "$swing" "$distortion"
  else
    reason=${line#*: }
    [ -n "$line" ] || reason="no line in sim.log"
    printf '%-7s failed: %s\n' "$level" "$reason"
    missing=$((missing + 1))
  fi
done

if [ "$missing" -gt 0 ]; then
  echo "thd_level.sh: $missing levels without figures, see $out/sim.log"
  exit 1
fi
