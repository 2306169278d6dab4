# ============================================================================
# ctrl.py                maira_ctrl testbench in Icarus
# ============================================================================
import os
import re
import subprocess
import sys

folder = os.environ.get("SIGNOFF_DIR", "build/ctrl")
os.makedirs(folder, exist_ok=True)
image = os.path.join(folder, "maira_ctrl_tb.vvp")

build = subprocess.run(["iverilog", "-g2012", "-o", image,
                        "rtl/maira_ctrl.sv", "benches/maira_ctrl_tb.sv"])
if build.returncode != 0:
    sys.exit("ctrl: iverilog failed")

run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
sys.stdout.write(run.stdout)
sys.stderr.write(run.stderr)
if run.returncode != 0:
    sys.exit("ctrl: vvp failed")

lines = re.findall(r"^failures = \d+$", run.stdout, re.MULTILINE)
if len(lines) != 1:
    sys.exit(f"ctrl: {len(lines)} 'failures = N' lines, expected one")
