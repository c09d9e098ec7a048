"""Towlo flow report parsing"""

import math
import re

# Slacks beyond this are OpenSTA's stand-in for a check with no path
LARGEST_SLACK_NS = 1e6

CLOCK_GATES = {"ref_clock_gate": "sky130_fd_sc_hd__and2_1", "div_clock_gate": "sky130_fd_sc_hd__and2_1"}

HARMLESS_WARNINGS = (
    re.compile(r"There (?:is|are) \d+ input ports? missing set_input_delay\.$"),
    re.compile(r"There (?:is|are) \d+ output ports? missing set_output_delay\.$"),
    re.compile(r"There (?:is|are) \d+ unconstrained endpoints?\.$"),
)


class ReportError(Exception):
    pass


def tester_pins():
    """Ports that carry no timed path: the static tester inputs and PASS."""
    names = ["EN", "TM", "PASS", "WIN[0]", "WIN[1]"]
    for bus in ("LO", "HI"):
        names += [f"{bus}[{bit}]" for bit in range(17)]
    return set(names)


def parse_count(text):
    try:
        count = int(text)
    except ValueError:
        raise ReportError(f"count '{text}' is not a whole number") from None
    if count < 0:
        raise ReportError(f"negative count {count}")
    return count


def missing_clock_gates(netlist):
    """Root clock gates that the routed netlist no longer holds as written in the RTL."""
    missing = []
    for name, cell in CLOCK_GATES.items():
        if not re.search(rf"^\s*{cell}\s+{name}\s*\(", netlist, flags=re.MULTILINE):
            missing.append(f"{name} ({cell})")
    return missing


def route_violations(route_log, drc_report):
    """Violations left by the last detailed-route pass, checked against its report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$",
                        route_log, flags=re.MULTILINE)
    if not counts:
        raise ReportError("the route log has no final violation count (DRT-0199)")
    count = parse_count(counts[-1])
    if drc_report is None:
        raise ReportError("the detailed-route DRC report is missing")
    listed = len(re.findall(r"^\s*violation type:", drc_report, flags=re.MULTILINE))
    if listed != count:
        raise ReportError(f"the route log counts {count} violations but its report lists {listed}")
    return count


def antenna_violations(check_log):
    """Nets and pins that break the antenna rule, from check_antennas."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations?\.", check_log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\S+) pin violations?\.", check_log)
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError(f"expected one antenna summary, found {len(nets)} net and {len(pins)} pin lines")
    return parse_count(nets[0]), parse_count(pins[0])


def worst_slacks(sta_log):
    """Worst setup and hold slack (ns) from report_worst_slack -max and -min."""
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)\s*$", sta_log, flags=re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"expected one 'worst slack {kind}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"worst {kind} slack '{found[0]}' is not a number") from None
        if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
            raise ReportError(f"worst {kind} slack {found[0]} means no path was timed")
        slacks["setup" if kind == "max" else "hold"] = value
    return slacks


def corner_slack(views):
    """The worst setup or hold slack over a corner's Liberty views."""
    if not views:
        raise ReportError("no Liberty view was timed")
    for slacks in views:
        if set(slacks) != {"setup", "hold"}:
            raise ReportError(f"expected setup and hold slack, got {sorted(slacks)}")
    return min(min(slacks["setup"], slacks["hold"]) for slacks in views)


def setup_problems(sta_log, allowed_names):
    """check_setup warnings other than the untimed tester pins."""
    match = re.search(r"^towlo check_setup begin\n(.*?)^towlo check_setup end$", sta_log,
                      flags=re.MULTILINE | re.DOTALL)
    if not match:
        raise ReportError("the timing log has no check_setup section")
    problems = []
    harmless = False
    for line in match.group(1).splitlines():
        if not line.strip():
            continue
        if line.startswith("Warning: "):
            message = line[len("Warning: "):].strip()
            harmless = any(pattern.match(message) for pattern in HARMLESS_WARNINGS)
            if not harmless:
                problems.append(message)
        elif line.startswith(" "):
            name = line.strip()
            if harmless and name not in allowed_names:
                problems.append(f"{name} is left untimed")
        else:
            raise ReportError(f"unexpected check_setup line: {line.strip()}")
    return problems
