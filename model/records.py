#!/usr/bin/env python3
"""Records of the model too long for CI: DNL and INL from a ramp, SNDR over the input frequency."""

import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import linearity    # noqa: E402
import model_bench  # noqa: E402
import spectrum     # noqa: E402

HITS = 32                                      # conversions a code on the ramp
POINTS = 4096
CYCLES = [13, 101, 509, 1019, 1531, 2039]      # prime to 4096; 1019 is the bench's 497.6 kHz
F_S = 2e6


def main(argv):
    if len(argv) != 3:
        print("usage: records.py PARAMS OUT", file=sys.stderr)
        return 2
    par, out = os.path.abspath(argv[1]), argv[2]
    os.makedirs(out, exist_ok=True)
    try:
        if not os.path.isfile(par):
            raise RuntimeError("missing parameter file %s" % par)
        image = model_bench.build(out)
        codes = model_bench.run(image, par, os.path.join(out, "ramp_codes.txt"),
                                ["+points=%d" % (1024 * HITS), "+ramp"])
        dnl, inl = linearity.dnl_inl(codes)
        with open(os.path.join(out, "linearity.txt"), "w") as fh:
            fh.write("code dnl_lsb inl_lsb\n")
            for c, (d, i) in enumerate(zip(dnl, inl), start=1):
                fh.write("%d %.4f %.4f\n" % (c, d, i))
        print("dnl_max_lsb = %.3f" % np.max(np.abs(dnl)))
        print("inl_max_lsb = %.3f" % np.max(np.abs(inl)))
        rows = ["cycles f_in_khz sndr_db sfdr_db"]
        for k in CYCLES:
            c = model_bench.run(image, par, os.path.join(out, "sine_%d.txt" % k),
                                ["+points=%d" % POINTS, "+cycles=%d" % k, "+dbfs=-1"])
            r = spectrum.analyse(c, k)
            rows.append("%d %.2f %.3f %.3f" % (k, k * F_S / POINTS / 1e3, r["sndr_db"], r["sfdr_db"]))
            print("sndr_%d_db = %.3f" % (k, r["sndr_db"]))
        with open(os.path.join(out, "sndr_freq.txt"), "w") as fh:
            fh.write("\n".join(rows) + "\n")
    except (RuntimeError, OSError, spectrum.RecordError, linearity.RecordError) as e:
        print("records: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
