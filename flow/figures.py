"""The flow bench's figures from the reports of flow/run.sh; a missing or garbled report stops it."""

import argparse
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text()


def one(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} matches, expected one")
    return float(found[0])


def slacks(text, corner):
    """Setup and hold slack in ns from one corner's session log."""
    seen = re.findall(r"^corner (\S+)", text, re.MULTILINE)
    if seen != [corner]:
        raise ReportError(f"session corners {seen}, expected [{corner!r}]")
    setup = one(rf"^worst slack max ({NUMBER})\s*$", text, f"{corner} setup slack")
    hold = one(rf"^worst slack min ({NUMBER})\s*$", text, f"{corner} hold slack")
    return setup, hold


def worst(sessions):
    """Worst setup and hold over {corner: text}; both corners must be there."""
    if not sessions:
        raise ReportError("no timing session")
    figures = [slacks(text, corner) for corner, text in sessions.items()]
    return min(s for s, _ in figures), min(h for _, h in figures)


def power_uw(text):
    """Total power of report_power (watts) in uW."""
    row = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%",
                     text, re.MULTILINE)
    if len(row) != 1:
        raise ReportError(f"power: {len(row)} Total rows, expected one")
    internal, switching, leakage, total = (float(x) for x in row[0])
    if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-12:
        raise ReportError("power: the Total row does not add up")
    annotated = re.findall(r"^unannotated\s+(\d+)", text, re.MULTILINE)
    if annotated != ["0"]:
        raise ReportError(f"power: unannotated pins {annotated}, expected ['0']")
    return total * 1e6


def route_violations(log, drc):
    """The router's last violation count; its DRC report must agree."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log)
    if not counts:
        raise ReportError("route: no final violation count in the router's log")
    listed = len(re.findall(r"^\s*violation type:", drc, re.MULTILINE))
    return max(int(counts[-1]), listed)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    parser.add_argument("--typ", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc", required=True)
    args = parser.parse_args(argv)
    try:
        setup, hold = worst({"slow": read(args.slow), "fast": read(args.fast)})
        for corner in ("slow", "fast"):
            s, h = slacks(read(getattr(args, corner)), corner)
            print(f"setup_slack_{corner}_ns = {s:.4f}")
            print(f"hold_slack_{corner}_ns = {h:.4f}")
        power = power_uw(read(args.typ))
        violations = route_violations(read(args.route_log), read(args.drc))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"logic_power_uw = {power:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
