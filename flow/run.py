#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CORES = 3


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def metrics(log_dir, stage):
    path = log_dir / f"{stage}.json"
    if not path.is_file():
        fail(f"missing {path}")
    return json.loads(path.read_text())


def figure(table, key):
    value = table.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        fail(f"no figure {key}")
    return value


def main():
    started = time.time()
    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = ROOT / "build/flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # The platform's deck asks KLayout for four threads, so a copy with one thread is run.
    deck = FLOW_HOME / "platforms/sky130hd/drc/sky130hd.lydrc"
    local_deck = work / "sky130hd.lydrc"
    text, count = re.subn(r"threads\(\d+\)", "threads(1)", deck.read_text())
    if count != 1:
        fail(f"no thread setting in {deck}")
    local_deck.write_text(text)

    make = [
        "make", "-f", str(FLOW_HOME / "Makefile"),
        f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
        f"WORK_HOME={work}",
        f"NUM_CORES={CORES}",
        f"KLAYOUT_DRC_FILE={local_deck}",
    ]
    env = dict(os.environ, ISAR_ROOT=str(ROOT), FLOW_HOME=str(FLOW_HOME))
    with open(work / "make.log", "w") as log:
        for target in ("finish", "drc"):
            done = subprocess.run(make + [target], cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT)
            if done.returncode != 0:
                fail(f"make {target} exited {done.returncode}, see {work / 'make.log'}")

    design = "sky130hd/isar_trim/base"
    log_dir = work / "logs" / design
    reports = work / "reports" / design
    route = metrics(log_dir, "5_2_route")
    final = metrics(log_dir, "6_report")

    # setup and recovery, hold and removal, worst of both corners
    setup = figure(final, "finish__timing__setup__ws")
    hold = figure(final, "finish__timing__hold__ws")

    drc_count = reports / "6_drc_count.rpt"
    if not drc_count.is_file() or not drc_count.read_text().strip().isdigit():
        fail(f"no count in {drc_count}")
    violations = {
        "routing": figure(route, "detailedroute__route__drc_errors"),
        "antenna": figure(route, "detailedroute__antenna__violating__nets"),
        "klayout": int(drc_count.read_text()),
    }
    for kind in ("max_slew", "max_cap", "max_fanout", "setup_violation_count", "hold_violation_count"):
        violations[kind] = figure(final, f"finish__timing__drv__{kind}")
    for stage, table in (("route", route), ("finish", final)):
        errors = [value for key, value in table.items() if key.endswith("__flow__errors__count")]
        if not errors:
            fail(f"no error count in the {stage} metrics")
        violations[f"{stage}_errors"] = sum(errors)

    for kind, value in violations.items():
        print(f"# {kind} {value}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {int(sum(violations.values()))}")
    print(f"run_s = {time.time() - started:.0f}")


if __name__ == "__main__":
    main()
