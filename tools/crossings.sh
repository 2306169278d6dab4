#!/bin/sh
# ============================================================================
# crossings.sh          shortest benches at the corner crossings
# ============================================================================
# Slow-cold is a sign-off corner already. Fast-hot and slow-hot at 1.08 V and
# slow-cold at 1.32 V go through signoff sim. For passives against
# transistors, the sign-off decks of the two extreme corners are run again by
# ngspice with the other corner's resistor and capacitor libraries.
set -eu
cd "$(dirname "$0")/.."
config=signoff/maira.toml
out=build/crossings
rm -rf "$out"

# ----------------------------------------------------------------------------
# Fast and hot at the low supply
# ----------------------------------------------------------------------------
for bench in ac startup tc dacpin dac; do
  echo "== $bench ff_hot vdd=1.08"
  signoff sim $config $bench --corner ff_hot --at vdd=1.08 --out "$out/low_supply" | grep -v '^Not a sign-off'
done

# ----------------------------------------------------------------------------
# Slow and hot at the low supply
# ----------------------------------------------------------------------------
for bench in ac startup tc dacpin dac; do
  echo "== $bench ss_cold temp=85"
  signoff sim $config $bench --corner ss_cold --at temp=85 --out "$out/slow_hot" | grep -v '^Not a sign-off'
done

# ----------------------------------------------------------------------------
# Slow and cold at the high supply
# ----------------------------------------------------------------------------
for bench in ac startup tc dacpin dac; do
  echo "== $bench ss_cold vdd=1.32"
  signoff sim $config $bench --corner ss_cold --at vdd=1.32 --out "$out/slow_high" | grep -v '^Not a sign-off'
done

# ----------------------------------------------------------------------------
# Fast and cold at the high supply
# ----------------------------------------------------------------------------
# The output common mode strayed furthest from 0.6 V here while it followed
# the supply.
echo "== startup ff_hot temp=0"
signoff sim $config startup --corner ff_hot --at temp=0 --out "$out/fast_cold" | grep -v '^Not a sign-off'

# ----------------------------------------------------------------------------
# vmid reference at every crossing
# ----------------------------------------------------------------------------
for crossing in "ff_hot vdd=1.08" "ss_cold temp=85" "ss_cold vdd=1.32" "ff_hot temp=0"; do
  set -- $crossing
  echo "== ref_cell $1 $2"
  signoff sim signoff/maira_ref.toml ref_cell --corner "$1" --at "$2" --out "$out/reference" | grep -v '^Not a sign-off'
done

# ----------------------------------------------------------------------------
# Passives against transistors
# ----------------------------------------------------------------------------
for pair in "ss_cold wcs bcs" "ff_hot bcs wcs"; do
  set -- $pair
  corner=$1; own=$2; other=$3
  signoff sim $config ac tc dacpin dac --corner "$corner" --out "$out/$corner" >/dev/null
  for deck in "$out/$corner"/spec/*/*/run.sp; do
    dir=$(dirname "$deck")
    sed -e "s/res_$own/res_$other/; s/cap_$own/cap_$other/" "$deck" > "$dir/crossed.sp"
    cp "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
    (cd "$dir" && PDK=ihp-sg13g2 PDK_ROOT=${PDK_ROOT:-/opt/pdk} ngspice -b crossed.sp > crossed.log 2>&1) || { echo "ngspice failed in $dir"; exit 1; }
    echo "== $corner with res_$other cap_$other: $(basename "$(dirname "$dir")") $(basename "$dir")"
    grep -E '^(gain_db|bw_khz|alpha_c[0-9]+|tg_kohm|tap_kohm|string_ua) ' "$dir/crossed.log" || echo "no figure: see $dir/crossed.log"
  done
done
