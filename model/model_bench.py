#!/usr/bin/env python3
"""The real-number model with this corner's block parameters on a -1 dBFS coherent sine."""

import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import afe_params  # noqa: E402
import spectrum    # noqa: E402
import trim        # noqa: E402

POINTS, CYCLES = 4096, 1019
SOURCES = ["benches/model_sine.sv", "rtl/sar_afe_model.sv", "rtl/sar_ctrl.sv"]


def build(work):
    """The Icarus image of the model bench in work."""
    image = os.path.join(work, "model_sine.vvp")
    cmd = ["iverilog", "-g2012", "-o", image] + [os.path.join(ROOT, s) for s in SOURCES]
    proc = subprocess.run(cmd, capture_output=True, text=True)
    if proc.returncode != 0 or not os.path.isfile(image):
        raise RuntimeError("iverilog failed: %s" % (proc.stdout + proc.stderr).strip()[-500:])
    return image


def run(image, params_path, codes_path, args):
    """Run the model bench; the codes it kept, as integers."""
    if os.path.exists(codes_path):
        os.remove(codes_path)
    cmd = ["vvp", "-n", image, "+afe_params=%s" % params_path, "+codes=%s" % codes_path] + args
    proc = subprocess.run(cmd, capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    with open(codes_path + ".log", "w") as fh:
        fh.write(out)
    if proc.returncode != 0 or "FATAL" in out or "ERROR" in out:
        raise RuntimeError("the model run failed: %s" % out.strip()[-500:])
    m = re.search(r"^codes = (\d+)$", out, re.M)
    h = re.search(r"^hazards = (\d+)$", out, re.M)
    if not m or not h:
        raise RuntimeError("the model run printed no codes or hazards line")
    if int(h.group(1)) != 0:
        raise RuntimeError("the model run counted %s hazards" % h.group(1))
    codes = [int(v) for v in spectrum.read_record(codes_path, int(m.group(1)))]
    if any(not 0 <= c <= 1023 for c in codes):
        raise RuntimeError("a code outside 0..1023")
    return codes


def static_codes(params_path, work, vds):
    """Codes of the model for static differential inputs vds (V); the first is the discarded conversion's."""
    os.makedirs(work, exist_ok=True)
    inputs = os.path.join(work, "static_inputs.txt")
    with open(inputs, "w") as fh:
        for v in vds:
            fh.write("%.9g\n" % v)
    return run(build(work), params_path, os.path.join(work, "static_codes.txt"), ["+inputs=%s" % inputs])


def main():
    try:
        env = {k: os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                          "SIGNOFF_TEMP")}
        vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as e:
        print("model: missing or bad environment %s" % e, file=sys.stderr)
        return 2
    work = env["SIGNOFF_DIR"]
    t0 = time.time()
    try:
        p = afe_params.extract(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], os.path.join(work, "afe"), vdd, temp,
                               os.environ.get("SIGNOFF_CAP") or "typ", log=lambda s: print(s, file=sys.stderr))
        par = os.path.join(work, "afe.par")
        afe_params.write(p, par)
        t1 = time.time()
        codes = run(build(work), par, os.path.join(work, "codes.txt"),
                    ["+points=%d" % POINTS, "+cycles=%d" % CYCLES, "+dbfs=-1"])
        r = spectrum.analyse(codes, CYCLES)
        spectrum.write_spectrum(os.path.join(work, "spectrum.txt"), r["dbfs"])
    except (RuntimeError, spectrum.RecordError, trim.RecordError, OSError) as e:
        print("model: %s" % e, file=sys.stderr)
        return 1
    print("sndr_db = %.3f" % r["sndr_db"])
    print("sfdr_db = %.3f" % r["sfdr_db"])
    print("enob = %.3f" % r["enob"])
    print("signal_dbfs = %.3f" % r["signal_dbfs"])
    for name in sorted(p):
        print("%s = %.6g" % (name, p[name]))
    print("extract_s = %.1f" % (t1 - t0))
    print("model_s = %.1f" % (time.time() - t1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
