#!/bin/sh
# ============================================================================
# gain_law.sh           gain and bandwidth against control and supply
# ============================================================================
set -eu
cd "$(dirname "$0")/.."
out=build/gain-law
config=$out/maira.toml
cores=${CORES:-3}
rm -rf "$out"
mkdir -p "$out"

# ----------------------------------------------------------------------------
# Configuration without the planted faults
# ----------------------------------------------------------------------------
awk '/^\[/ { fault = ($0 == "[[fault]]") } !fault' signoff/maira.toml > "$config"

# ----------------------------------------------------------------------------
# AC bench at tt over supply and control
# ----------------------------------------------------------------------------
supplies="1.08 1.2 1.32"
controls=$(awk 'BEGIN { for (step = 0; step <= 20; step++) printf "%.3f\n", 0.25 + 0.025 * step }')

# The sweep takes the gain rows outside their own control points, so signoff
# exits 1 on missed rows. Only a status above 1 means it could not run, and a
# point without figures is caught below.
status=0
signoff sim "$config" ac --corner tt -j "$cores" \
  --at vdd="$(echo $supplies | tr ' ' ',')" --at ctrl="$(echo $controls | tr ' ' ',')" \
  --out "$out/sim" > "$out/sim.log" 2>&1 || status=$?
if [ "$status" -gt 1 ]; then
  cat "$out/sim.log"
  echo "gain_law.sh: signoff sim exited with $status"
  exit 1
fi

# ----------------------------------------------------------------------------
# One line per point
# ----------------------------------------------------------------------------
echo "# ac at tt process and temperature, runs in $out/sim/spec/ac"
printf '%-6s %-6s %9s %9s\n' vdd ctrl gain_db bw_khz
missing=0
for vdd in $supplies; do
  for ctrl in $controls; do
    line=$(awk -v vdd="$vdd" -v ctrl="$ctrl" '
      $1 == "ac" && $2 == "tt" {
        split($3, c, "="); split($4, v, "[=:]")
        if (c[2] + 0 == ctrl + 0 && v[2] + 0 == vdd + 0) { print; exit }
      }' "$out/sim.log")
    gain=$(echo "$line" | sed -n 's/.*[:,] gain_db=\([^,]*\).*/\1/p')
    bandwidth=$(echo "$line" | sed -n 's/.*[:,] bw_khz=\([^,]*\).*/\1/p')
    if [ -n "$gain" ] && [ -n "$bandwidth" ] && [ "$gain" != none ] && [ "$bandwidth" != none ]; then
      printf '%-6s %-6s %9s %9s\n' "$vdd" "$ctrl" "$gain" "$bandwidth"
    else
      reason=${line#*: }
      [ -n "$line" ] || reason="no line in sim.log"
      printf '%-6s %-6s failed: %s\n' "$vdd" "$ctrl" "$reason"
      missing=$((missing + 1))
    fi
  done
done

if [ "$missing" -gt 0 ]; then
  echo "gain_law.sh: $missing points without figures, see $out/sim.log"
  exit 1
fi
