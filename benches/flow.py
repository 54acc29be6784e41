#!/usr/bin/env python3
# ============================================================================
# flow.py    ORFS flow and corner timing of the calibration logic
# ============================================================================

import json
import os
import pathlib
import re
import resource
import shutil
import signal
import subprocess
import sys

ROOT         = pathlib.Path(__file__).resolve().parent.parent
CONFIG       = ROOT / "flow" / "config.mk"
SDC          = ROOT / "flow" / "constraint.sdc"
DESIGN       = "kb_cal_fsm"
PLATFORM     = "ihp-sg13g2"
NUM_CORES    = 2
FLOW_MINUTES = 20
STA_MINUTES  = 3

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# ----------------------------------------------------------------------------
# Routing grid
# ----------------------------------------------------------------------------
# The platform's tracks miss the cells' grid. Tracks on the 0.48 um site
# pitch and the 0.42 um row division, with a layer adjustment of 0.3, cut the
# routing time to about a third.

TRACKS_TCL = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE_TCL = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# ----------------------------------------------------------------------------
# Corner timing
# ----------------------------------------------------------------------------

STA_TCL = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

report_checks -path_delay max -format full_clock_expanded -fields {{slew cap fanout}} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {{slew cap fanout}} -digits 3
puts "check_setup_clean = [check_setup -verbose]"
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"

set area 0.0
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {{
  set master [$inst getMaster]
  if {{[$master isFiller] || ![string match CORE* [$master getType]]}} {{
    continue
  }}
  set area [expr {{$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}}]
}}
puts "area_um2 = [format %.2f $area]"
exit
"""


def fail(message):
    sys.exit(f"flow: {message}")


def run_folder():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    flow_home = pathlib.Path(os.environ["FLOW_HOME"]).resolve()
    if folder.is_relative_to(flow_home):
        fail(f"run folder {folder} lies inside $FLOW_HOME")
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        fail(f"run folder {folder} lies in the source tree outside build/")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def figure(text, name, source):
    found = re.findall(rf"(?m)^{name} = (-?\d+(?:\.\d+)?)$", text)
    if not found:
        fail(f"no {name} in {source}")
    return found[-1]


# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------

def run_flow(folder):
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    tracks = folder / "tracks.tcl"
    fastroute = folder / "fastroute.tcl"
    tracks.write_text(TRACKS_TCL)
    fastroute.write_text(FASTROUTE_TCL)

    # Yosys's abc hangs under a long TMPDIR, so its scratch goes to /tmp
    env = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(pathlib.Path(env["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}",
               f"MAKE_TRACKS={tracks}", f"FASTROUTE_TCL={fastroute}"]
    log = folder / "flow.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=folder, env=env, stdout=stream,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            fail(f"the flow ran past {FLOW_MINUTES} minutes, see {log}")
    if code != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        fail(f"the flow stopped with exit code {code}:\n" + "\n".join(tail))
    return work


# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------
# The router's metrics and its DRC report must agree, so that a missing or
# truncated report is never read as a clean route.

def route_violations(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    metrics_file = logs / "5_2_route.json"
    if not metrics_file.is_file():
        fail(f"missing {metrics_file}")
    metrics = json.loads(metrics_file.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        fail(f"no {key} in {metrics_file}")
    count = int(metrics[key])

    report = reports / "5_route_drc.rpt"
    if report.is_file():
        listed = len(re.findall(r"(?m)^\s*violation type:", report.read_text()))
        if listed != count:
            fail(f"{report} lists {listed} violations against {count} in {metrics_file}")
    elif count != 0:
        fail(f"missing {report}")
    return count


# ----------------------------------------------------------------------------
# Corner timing
# ----------------------------------------------------------------------------

def time_corner(folder, work, corner):
    results = work / "results" / PLATFORM / DESIGN / "base"
    liberty = pathlib.Path(os.environ["PDK_ROOT"]) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib" \
        / LIBERTY[corner]
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (liberty, odb, spef):
        if not path.is_file():
            fail(f"missing {path}")

    script = folder / f"sta_{corner}.tcl"
    script.write_text(STA_TCL.format(liberty=liberty, odb=odb, sdc=SDC, spef=spef))
    log = folder / f"sta_{corner}.log"
    try:
        done = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=folder,
                              capture_output=True, text=True, timeout=STA_MINUTES * 60)
    except subprocess.TimeoutExpired:
        fail(f"timing at the {corner} corner ran past {STA_MINUTES} minutes")
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        fail(f"timing at the {corner} corner stopped with exit code {done.returncode}, see {log}")
    if re.search(r"(?m)^\[ERROR", done.stdout + done.stderr):
        fail(f"timing at the {corner} corner reported an error, see {log}")

    if figure(done.stdout, "check_setup_clean", log) != "1":
        fail(f"check_setup found unconstrained or unclocked paths at the {corner} corner, see {log}")
    setup = figure(done.stdout, "setup_slack_ns", log)
    hold = figure(done.stdout, "hold_slack_ns", log)
    area = figure(done.stdout, "area_um2", log)

    # OpenSTA gives an unconstrained design a huge slack rather than an error
    for value in (setup, hold):
        if abs(float(value)) > 1e3:
            fail(f"slack {value} ns at the {corner} corner is not a timed path, see {log}")
    return setup, hold, area


def main():
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"${name} is not set")

    folder = run_folder()
    work = run_flow(folder)
    violations = route_violations(work)
    setup_slow, hold_slow, area = time_corner(folder, work, "slow")
    setup_fast, hold_fast, _ = time_corner(folder, work, "fast")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"route_violations = {violations}")
    print(f"setup_slack_slow_ns = {setup_slow}")
    print(f"hold_slack_slow_ns = {hold_slow}")
    print(f"setup_slack_fast_ns = {setup_fast}")
    print(f"hold_slack_fast_ns = {hold_fast}")
    print(f"area_um2 = {area}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
