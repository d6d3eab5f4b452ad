"""Spectrum of a coherent record, with no window: SNDR, SFDR and ENOB."""

import math
import sys

import numpy as np


class RecordError(Exception):
    """The record is missing, garbled, too short or not the expected tone."""


def read_record(path, length):
    """Codes from a text file, one number a line; exactly `length` of them."""
    try:
        with open(path) as fh:
            lines = [ln.strip() for ln in fh if ln.strip()]
    except OSError as e:
        raise RecordError("cannot read %s: %s" % (path, e)) from None
    values = []
    for ln in lines:
        try:
            v = float(ln)
        except ValueError:
            raise RecordError("%s: not a number: %r" % (path, ln)) from None
        if not math.isfinite(v):
            raise RecordError("%s: not finite: %r" % (path, ln))
        values.append(v)
    if len(values) != length:
        raise RecordError("%s: %d values, expected %d" % (path, len(values), length))
    return np.array(values)


def analyse(record, cycles, full_scale=1024.0):
    """SNDR, SFDR, ENOB (dB, dB, bits), the signal level in dBFS and the spectrum in dBFS by bin."""
    x = np.asarray(record, dtype=float)
    n = len(x)
    if n < 16 or n % 2:
        raise RecordError("record of %d points" % n)
    if not np.all(np.isfinite(x)):
        raise RecordError("record holds a value that is not finite")
    if not 0 < cycles < n // 2 or math.gcd(int(cycles), n) != 1:
        raise RecordError("%r cycles in %d points is not a coherent prime-to-length record" % (cycles, n))
    spec = np.fft.rfft(x - x.mean())
    power = np.abs(spec) ** 2
    power[0] = 0.0
    if int(np.argmax(power)) != cycles:
        raise RecordError("largest bin %d, the tone should be in bin %d" % (int(np.argmax(power)), cycles))
    signal = power[cycles]
    rest = power.copy()
    rest[cycles] = 0.0
    noise = rest.sum()
    spur = rest.max()
    if noise <= 0.0:
        raise RecordError("no noise or distortion at all: the record is not a conversion")
    sndr = 10.0 * math.log10(signal / noise)
    sfdr = 10.0 * math.log10(signal / spur)
    # dBFS against a full-scale sine of amplitude full_scale / 2, which puts (A n / 2)^2 into its bin
    ref = (full_scale / 2.0 * n / 2.0) ** 2
    with np.errstate(divide="ignore"):
        dbfs = 10.0 * np.log10(np.maximum(power, 1e-300) / ref)
    return dict(sndr_db=sndr, sfdr_db=sfdr, enob=(sndr - 1.76) / 6.02,
                signal_dbfs=10.0 * math.log10(signal / ref), dbfs=dbfs)


def write_spectrum(path, dbfs):
    """The spectrum as text: bin and level in dBFS, one bin a line."""
    with open(path, "w") as fh:
        fh.write("bin dbfs\n")
        for k, v in enumerate(dbfs):
            fh.write("%d %.3f\n" % (k, max(v, -300.0)))


def main(argv):
    if len(argv) != 4:
        print("usage: spectrum.py RECORD LENGTH CYCLES", file=sys.stderr)
        return 2
    try:
        r = analyse(read_record(argv[1], int(argv[2])), int(argv[3]))
    except (RecordError, ValueError) as e:
        print("spectrum: %s" % e, file=sys.stderr)
        return 1
    for name in ("sndr_db", "sfdr_db", "enob", "signal_dbfs"):
        print("%s = %.3f" % (name, r[name]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
