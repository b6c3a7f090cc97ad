import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SDC = ROOT / "flow" / "constraint.sdc"
SOURCES = [ROOT / "rtl" / "mbist.sv", *sorted((ROOT / "flow").iterdir()), ROOT / "mk" / "flow.mk"]
DESIGN = "mbist"
RESULTS = Path("results/ihp-sg13g2") / DESIGN / "base"

# each corner is timed alone, with the kit's Liberty of that corner
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C",
}

# a slack this large means that no path was constrained
UNCONSTRAINED_NS = 1e3

# the router's own checker on the final layout, fill cells included
ROUTE_TCL = """\
read_db {odb}
drt::check_drc -output_file {drc}
set category [[ord::get_db_block] findMarkerCategory DRC]
puts "drc_violations [expr {{$category eq "NULL" ? "missing" : [$category getMarkerCount]}}]"
puts "antenna_nets [ant::check_antennas "" 0]"
"""

# Both corners use the flow's one extraction, made with the platform's nominal rules. A load that the
# SDC sets is timed wrongly until the SPEF is read again, so it is read twice.
# Unconnected outputs, such as the clock tree's dummy loads, carry no parasitics and are not counted.
TIMING_TCL = """\
set ::clock_tree_built 1
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_spef {spef}
read_sdc {sdc}
read_spef {spef}
foreach library [get_libs *] {{ puts "library [get_name $library]" }}

with_output_to_variable annotation {{ report_parasitic_annotation -report_unannotated }}
set unannotated 0
foreach line [split $annotation \\n] {{
    set name [string trim $line]
    if {{$name eq "" || [string match Found* $name]}} continue
    set pin [get_pins -quiet $name]
    if {{[llength $pin] && [$pin net] eq "NULL"}} continue
    incr unannotated
}}
puts "unannotated_drivers $unannotated"

puts "checks_clean [check_setup -verbose]"
puts "setup_slack [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
"""


class FigureError(Exception):
    pass


def fields(text, key):
    """The values after KEY on lines that start with it; exactly one such line must exist."""
    found = [line.split()[1:] for line in text.splitlines() if line.split()[:1] == [key]]
    if len(found) != 1:
        raise FigureError(f"{len(found)} lines of '{key}', one expected")
    return found[0]


def count(text, key):
    values = fields(text, key)
    if len(values) != 1 or not re.fullmatch(r"\d+", values[0]):
        raise FigureError(f"'{key}' is not a count: {' '.join(values)}")
    return int(values[0])


def slack(text, key):
    values = fields(text, key)
    try:
        value = float(values[0]) if len(values) == 1 else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise FigureError(f"'{key}' is not a number: {' '.join(values)}")
    if abs(value) >= UNCONSTRAINED_NS:
        raise FigureError(f"'{key}' of {value} ns: no constrained path")
    return value


def route_violations(text):
    """Router violations of the final layout: DRC markers and nets breaking the antenna rule."""
    return count(text, "drc_violations") + count(text, "antenna_nets")


def corner_slacks(text, corner):
    """Worst setup and hold slack in ns from the timing report of one corner."""
    libraries = [line.split()[1:] for line in text.splitlines() if line.split()[:1] == ["library"]]
    if libraries != [[LIBRARIES[corner]]]:
        raise FigureError(f"the {corner} report loaded {libraries}, not {LIBRARIES[corner]} alone")
    if count(text, "unannotated_drivers"):
        raise FigureError(f"the {corner} report has connected drivers without parasitics")
    if count(text, "checks_clean") != 1:
        raise FigureError(f"the {corner} report found unconstrained or unclocked paths (check_setup)")
    return slack(text, "setup_slack"), slack(text, "hold_slack")


def figures(route, slow, fast):
    """The five figures from the route report and the two corner reports."""
    found = {"route_violations": route_violations(route)}
    for corner, text in (("slow", slow), ("fast", fast)):
        setup, hold = corner_slacks(text, corner)
        found[f"setup_slack_{corner}_ns"] = setup
        found[f"hold_slack_{corner}_ns"] = hold
    return found


def run(command, script, report):
    """Run a tool on one script and keep its output as the report."""
    report.parent.mkdir(parents=True, exist_ok=True)
    script_path = report.with_suffix(".tcl")
    script_path.write_text(script)
    result = subprocess.run([*command, str(script_path)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, check=False)
    report.write_text(result.stdout)
    if result.returncode:
        raise FigureError(f"{command[0]} stopped with status {result.returncode}; see {report}")
    return result.stdout


def measure(work):
    """Check the final layout and time it at each corner, with reports in WORK/figures."""
    done = work / "flow.done"
    if not done.is_file():
        raise FigureError(f"{done} is missing: the flow did not finish")
    stale = [str(source.relative_to(ROOT)) for source in SOURCES if source.stat().st_mtime > done.stat().st_mtime]
    if stale:
        raise FigureError(f"the flow is older than {', '.join(stale)}")
    results = work / RESULTS
    final = {suffix: results / f"6_final.{suffix}" for suffix in ("odb", "v", "spef")}
    for path in final.values():
        if not path.is_file() or not path.stat().st_size:
            raise FigureError(f"{path} is missing or empty")

    reports = work / "figures"
    route = run(["openroad", "-threads", "2", "-no_init", "-no_splash", "-exit"],
                ROUTE_TCL.format(odb=final["odb"], drc=reports / "drc.rpt"), reports / "route.rpt")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    timing = {}
    for corner, library in LIBRARIES.items():
        liberty = kit / f"{library}.lib"
        if not liberty.is_file():
            raise FigureError(f"{liberty} is missing")
        script = TIMING_TCL.format(liberty=liberty, netlist=final["v"], design=DESIGN, spef=final["spef"], sdc=SDC)
        timing[corner] = run(["sta", "-no_init", "-no_splash", "-exit"], script, reports / f"{corner}.rpt")
    return figures(route, timing["slow"], timing["fast"])


def main():
    parser = argparse.ArgumentParser(description="Routing and slack figures of the BIST's flow")
    parser.add_argument("work", type=Path, help="the flow's folder, build/flow")
    arguments = parser.parse_args()
    try:
        found = measure(arguments.work.resolve())
    except (FigureError, OSError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {found['route_violations']}")
    for corner in LIBRARIES:
        print(f"setup_slack_{corner}_ns = {found[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {found[f'hold_slack_{corner}_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
