#!/usr/bin/env python3
# Draws the datasheet's curves into doc/ from the records that `make datasheet-plots` names.
# Each PNG carries a text chunk naming this script as its generator.

import argparse
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import energy  # noqa: E402

CU_TYP = 15.87e-15
VREFP, VCM = 0.9, 0.45
TAG = {"Software": "doc/plots.py (generated)"}


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=90, metadata=TAG)
    plt.close(fig)


# ---- reference energy against code -------------------------------------------------------
def transistor_energies(charges):
    """Mean-free per-conversion energy in pJ from the adc bench's charges.txt, conversion 0 dropped."""
    per = {}
    with open(charges) as f:
        head = f.readline().split()
        if head[:2] != ["conversion", "code"]:
            raise ValueError("%s: not a charge table" % charges)
        for line in f:
            field = line.split()
            if len(field) != 7:
                raise ValueError("%s: unparsed line %r" % (charges, line))
            k, code = int(field[0]), int(field[1])
            qp, qc = float(field[5]), float(field[6])
            e = per.setdefault(k, [code, 0.0])
            e[1] += (qp * VREFP + qc * VCM) * 1e-3          # fC * V = fJ, to pJ
    if len(per) < 2:
        raise ValueError("%s: no conversions" % charges)
    return [(code, e) for k, (code, e) in sorted(per.items()) if k > 0]


def plot_energy(charges, png):
    unit = CU_TYP * (VREFP ** 2) * 1e12
    codes = list(range(1024))
    walks = [energy.walk_dca(c) for c in codes]
    walk = [(w.sum("VREFP") + w.sum("VCM")) * unit for w in walks]
    points = transistor_energies(charges)
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    ax.plot(codes, walk, lw=0.6, label="charge walk (model/energy.py)")
    ax.plot([c for c, _ in points], [e for _, e in points], "o", ms=5, label="transistors, extracted array")
    ax.axhline(0.25, ls="--", lw=0.8, color="k", label="energy row, 0.25 pJ")
    ax.set_xlabel("output code")
    ax.set_ylabel("VREFP + VCM energy (pJ)")
    ax.set_xlim(0, 1023)
    ax.set_ylim(0, 0.3)
    ax.legend(fontsize=8, loc="lower center")
    save(fig, png)


# ---- offset before and after trim ------------------------------------------------------------
def offsets(values):
    rows = {"offset": {}, "offset_before": {}}
    with open(values) as f:
        for r in csv.DictReader(f):
            if r["row"] in rows:
                corner, _, sample = r["where"].partition(" sample ")
                if not sample:
                    raise ValueError("%s: %s without a sample" % (values, r["row"]))
                rows[r["row"]].setdefault(corner, []).append((int(sample), float(r["value"])))
    if not rows["offset"] or not rows["offset_before"]:
        raise ValueError("%s: no offset rows" % values)
    return rows


def plot_offset(values, png):
    rows = offsets(values)
    fig, ax = plt.subplots(figsize=(8.0, 3.2))
    for i, corner in enumerate(sorted(rows["offset"])):
        for name, mark in (("offset_before", "x"), ("offset", "o")):
            pts = sorted(rows[name].get(corner, []))
            ax.plot([s + 0.1 * i for s, _ in pts], [v for _, v in pts], mark, color="C%d" % i,
                    label="%s %s" % (corner, "before" if name == "offset_before" else "after"))
    ax.axhline(1.2, ls="--", lw=0.8, color="k", label="offset row, 1.2 mV")
    ax.set_yscale("log")
    ax.set_xlabel("mismatch sample")
    ax.set_ylabel("|offset| (mV)")
    ax.legend(fontsize=6, ncol=2, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    save(fig, png)


# ---- model spectrum ------------------------------------------------------------------------
def two_columns(path):
    pts = []
    with open(path) as f:
        head = f.readline().split()
        if not head or head[0] not in ("bin", "code"):
            raise ValueError("%s: no header line" % path)
        for line in f:
            if not line.strip():
                continue
            field = line.split()
            if len(field) < 2:
                raise ValueError("%s: unparsed line %r" % (path, line))
            pts.append(tuple(float(x) for x in field[:3]))
    if not pts:
        raise ValueError("%s: empty" % path)
    return pts


def plot_spectrum(path, png, title):
    pts = two_columns(path)
    fig, ax = plt.subplots(figsize=(6.4, 3.2))
    ax.plot([p[0] for p in pts[1:]], [p[1] for p in pts[1:]], lw=0.6)
    ax.set_ylim(-140, 5)
    ax.set_xlabel("FFT bin (4096 samples, 2 MS/s)")
    ax.set_ylabel("dBFS")
    ax.set_title(title, fontsize=9)
    save(fig, png)


def plot_linearity(path, png, title):
    pts = two_columns(path)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True)
    a1.plot([p[0] for p in pts], [p[1] for p in pts], lw=0.6)
    a1.set_ylabel("DNL (LSB)")
    a2.plot([p[0] for p in pts], [p[2] for p in pts], lw=0.6)
    a2.set_ylabel("INL (LSB)")
    a2.set_xlabel("code")
    a1.set_title(title, fontsize=9)
    save(fig, png)


def main(argv=None):
    p = argparse.ArgumentParser()
    p.add_argument("--charges", required=True)
    p.add_argument("--values", required=True)
    p.add_argument("--spectrum", required=True)
    p.add_argument("--linearity", required=True)
    p.add_argument("--corner", required=True)
    a = p.parse_args(argv)
    out = os.path.join(ROOT, "doc")
    plot_energy(a.charges, os.path.join(out, "energy_code.png"))
    plot_offset(a.values, os.path.join(out, "offset_trim.png"))
    plot_spectrum(a.spectrum, os.path.join(out, "model_spectrum.png"), "model, %s" % a.corner)
    plot_linearity(a.linearity, os.path.join(out, "model_inl_dnl.png"), "model, %s" % a.corner)
    return 0


if __name__ == "__main__":
    sys.exit(main())
