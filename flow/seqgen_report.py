import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# anything beyond this is the timer's infinity, that is an unconstrained design
LARGEST_SLACK_NS = 1000.0


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text()


def count_drc(text):
    """Violations in a detailed-route DRC report; an empty report is a clean route."""
    count = 0
    for line in text.splitlines():
        if re.match(r"\s*violation type:", line):
            count += 1
    if count == 0 and text.strip():
        raise ReportError("DRC report has text but no violation entries")
    return count


def parse_final(text):
    """Slack by (check, corner) and the antenna count from seqgen_final.rpt."""
    slacks = {}
    antennas = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "antenna" and len(words) == 2:
            if antennas is not None:
                raise ReportError(f"line {number}: second antenna count")
            if not re.fullmatch(r"\d+", words[1]):
                raise ReportError(f"line {number}: antenna count {words[1]!r}")
            antennas = int(words[1])
        elif words[0] in CHECKS and len(words) == 3 and words[1] in CORNERS:
            key = (words[0], words[1])
            if key in slacks:
                raise ReportError(f"line {number}: second {words[0]} slack at {words[1]}")
            try:
                slack = float(words[2])
            except ValueError:
                raise ReportError(f"line {number}: slack {words[2]!r}") from None
            if not math.isfinite(slack) or abs(slack) > LARGEST_SLACK_NS:
                raise ReportError(f"line {number}: slack {words[2]} (unconstrained paths?)")
            slacks[key] = slack
        else:
            raise ReportError(f"line {number}: cannot read {line!r}")
    missing = [f"{check} {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slacks]
    if missing:
        raise ReportError("no slack for " + ", ".join(missing))
    if antennas is None:
        raise ReportError("no antenna count")
    return slacks, antennas


def worst(slacks, check):
    """Worst slack of one check over the corners, and the corner that holds it."""
    corner = min(CORNERS, key=lambda name: slacks[(check, name)])
    return slacks[(check, corner)], corner


def figures(drc_text, final_text):
    slacks, antennas = parse_final(final_text)
    setup, setup_corner = worst(slacks, "setup")
    hold, hold_corner = worst(slacks, "hold")
    return {
        "route_violations": count_drc(drc_text) + antennas,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "setup_corner": setup_corner,
        "hold_corner": hold_corner,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the seqgen flow run")
    parser.add_argument("--drc", required=True, help="detailed-route DRC report (5_route_drc.rpt)")
    parser.add_argument("--final", required=True, help="summary from final_timing.tcl (seqgen_final.rpt)")
    args = parser.parse_args(argv)
    try:
        result = figures(read(args.drc), read(args.final))
    except ReportError as error:
        print(f"seqgen_report: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"worst setup at {result['setup_corner']}, worst hold at {result['hold_corner']}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
