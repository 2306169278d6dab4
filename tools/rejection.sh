#!/bin/sh
# ============================================================================
# rejection.sh          supply and common-mode rejection over mismatch
# ============================================================================
set -eu
cd "$(dirname "$0")/.."
made_by=${1:+$1 (tools/rejection.sh)}
made_by=${made_by:-tools/rejection.sh}
out=build/rejection
config=$out/rejection.toml
summary=doc/runs/rejection.txt
corners="tt ss_cold"
ctrls=0.25,0.5,0.75
samples=30
cores=3
mkdir -p "$out" doc/runs
rm -f "$summary"

# ----------------------------------------------------------------------------
# Scratch configuration
# ----------------------------------------------------------------------------
# The copy drops the planted faults and adds the rejection bench without a
# row, so signoff/maira.toml and its sign-off run stay as they are.
python3 - signoff/maira.toml "$config" <<'EOF'
import re
import sys

source, target = sys.argv[1:3]
chunks = re.split(r"(?m)^(?=\[)", open(source).read())
kept = [chunk for chunk in chunks if not chunk.startswith("[[fault]]")]
text = "".join(kept).rstrip("\n") + "\n"
text += '\n[[bench]]\nname = "rejection"\ndeck = "benches/rejection.sp"\n'
open(target, "w").write(text)
EOF
signoff validate "$config"

# ----------------------------------------------------------------------------
# Mismatch sweeps
# ----------------------------------------------------------------------------
status=0
for corner in $corners; do
  command="signoff sim $config rejection --corner $corner --samples $samples --at ctrl=$ctrls -j $cores --out $out/$corner"
  echo "== $command"
  echo "\$ $command" > "$out/$corner.log"
  if ! $command >> "$out/$corner.log" 2>&1; then
    echo "signoff sim failed at $corner, see $out/$corner.log"
    status=1
  fi
done

# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------
python3 - "$made_by" "$out" "$ctrls" $samples $corners > "$summary" <<'EOF' || status=1
import math
import re
import sys

made_by, out, ctrls, samples = sys.argv[1:5]
corners = sys.argv[5:]
ctrls = ctrls.split(",")
samples = int(samples)
names = ["gain_db", "psrr_db", "cmrr_db", "psrr_cm_db"]
failed = 0


def read_figures(log):
    figures = {}
    try:
        text = open(log).read()
    except OSError:
        return figures, "no log"
    error = re.search(r"Error:.*", text)
    if error:
        return figures, error.group(0).strip()
    for name in names:
        match = re.search(rf"(?m)^{name} = (\S+)$", text)
        if match:
            figures[name] = float(match.group(1))
    missing = [name for name in names if name not in figures]
    return figures, "no " + ", ".join(missing) if missing else ""


def statistics(values):
    mean = sum(values) / len(values)
    if len(values) < 2:
        return mean, float("nan"), min(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma, min(values)


print(f"# Made by {made_by}: psrr_db and cmrr_db at 10 kHz, {samples} mismatch samples at {' and '.join(corners)}")
print()
for corner in corners:
    for line in open(f"{out}/{corner}.log"):
        print(line.rstrip())
    print()

print("The table gives the mean, sigma (n-1) and worst (smallest) value in dB over the samples that ran.")
print()
print(f"{'corner':<8} {'ctrl':>5} {'runs':>6}   {'psrr mean':>9} {'sigma':>6} {'worst':>6}   {'cmrr mean':>9} {'sigma':>6} {'worst':>6}")
details = []
for corner in corners:
    for ctrl in ctrls:
        table = {name: [] for name in names}
        for sample in range(1, samples + 1):
            run = f"{out}/{corner}/spec/rejection/{corner}_ctrl_{ctrl}_sample_{sample}"
            figures, problem = read_figures(f"{run}/run.log")
            if problem:
                failed += 1
                details.append(f"{corner} ctrl={ctrl} sample {sample}: FAILED ({problem}), see {run}/run.log")
                continue
            for name, value in figures.items():
                table[name].append(value)
            values = " ".join(f"{name}={figures[name]:.4g}" for name in names)
            details.append(f"{corner} ctrl={ctrl} sample {sample}: {values}")
        runs = len(table["psrr_db"])
        row = f"{corner:<8} {ctrl:>5} {runs:>3}/{samples:<2}"
        for name in ("psrr_db", "cmrr_db"):
            if runs:
                mean, sigma, worst = statistics(table[name])
                row += f"   {mean:9.1f} {sigma:6.1f} {worst:6.1f}"
            else:
                row += f"   {'-':>9} {'-':>6} {'-':>6}"
        print(row)

print()
print("Every sample is listed below with its differential gain (gain_db). psrr_cm_db is that gain over the output")
print("common mode per volt of supply. The common-mode loop holds the outputs at vdd/2, so it stays near gain_db + 6 dB.")
print()
for line in details:
    print(line)
if failed:
    print()
    print(f"FAILED: {failed} of {samples * len(corners) * len(ctrls)} runs")
    sys.exit(1)
EOF

cat "$summary"
if [ $status -ne 0 ]; then
  echo "rejection: a run or the summary failed, see $summary" >&2
fi
exit $status
