#!/usr/bin/env python3
"""sar_ctrl in Icarus around the front end, through the self-checking bench and the reset test."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# FRONT END
# The one place that names the arrays and comparator around the logic.
AFE_MODULE = "sar_afe_model"
AFE_SOURCES = ["rtl/sar_afe_model.sv"]
AFE_PLUSARGS = ["+afe_params=tests/cases/afe_ideal.par"]

RTL = ["rtl/sar_ctrl.sv"]

# bench, its top file, the figures it must print
BENCHES = [
    ("tb_sar_ctrl", "tests/logic/tb_sar_ctrl.sv", ["failures", "conversions"]),
    ("tb_sar_ctrl_reset", "tests/logic/tb_sar_ctrl_reset.sv", ["failures", "x_outputs"]),
]


class BenchError(Exception):
    pass


def figures(text, names):
    """The integer figures NAMES from a bench log, each printed once as "name = N"."""
    found = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not m or m.group(1) not in names:
            continue
        name, value = m.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value}")
        found[name] = int(value)
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError("missing figure lines: " + ", ".join(missing))
    return found


def combine(main_bench, reset_test):
    """The bench's figures from the figures of its two benches."""
    return {
        "conversions": main_bench["conversions"],
        "failures": main_bench["failures"] + reset_test["failures"],
        "x_outputs": reset_test["x_outputs"],
    }


def run(cmd, log):
    with open(log, "w") as fh:
        rc = subprocess.run(cmd, cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT).returncode
    text = open(log).read()
    if rc != 0:
        sys.stderr.write(text[-4000:])
        raise BenchError(f"{cmd[0]} exited with {rc} (log {log})")
    return text


def bench(work, name, top, names):
    exe = os.path.join(work, name)
    run(["iverilog", "-g2012", "-Wall", f"-DSAR_AFE={AFE_MODULE}", "-o", exe, top, *AFE_SOURCES, *RTL],
        os.path.join(work, name + ".build.log"))
    text = run(["vvp", "-n", exe, *AFE_PLUSARGS], os.path.join(work, name + ".log"))
    for line in text.splitlines():
        if " FAIL " in line or "unknown output bits" in line:
            print(f"{name}: {line.strip()}")
    return figures(text, names)


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))
    os.makedirs(work, exist_ok=True)
    try:
        main_bench = bench(work, *BENCHES[0])
        reset_test = bench(work, *BENCHES[1])
    except BenchError as err:
        print(f"logic bench: {err}", file=sys.stderr)
        return 1
    for name, value in combine(main_bench, reset_test).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
