#!/usr/bin/env python3
"""Crissa logic flow"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "flow"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}


class FlowError(Exception):
    pass


def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow at {home} (set FLOW_HOME)")
    return home


def make_command(home, *targets):
    return ["make", "-C", str(home), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={BUILD}", *targets]


def environment():
    env = dict(os.environ)
    env.update(CRISSA_ROOT=str(ROOT), NUM_CORES=os.environ.get("CRISSA_FLOW_CORES", "2"))
    return env


def run_stages(home, env):
    with open(BUILD / "make.log", "w") as log:
        for stage in STAGES:
            print(f"flow: {stage}", flush=True)
            done = subprocess.run(make_command(home, stage), env=env, stdout=log, stderr=subprocess.STDOUT)
            if done.returncode != 0:
                raise FlowError(f"stage {stage} failed, see {BUILD / 'make.log'}")


def liberty(home, env, variable):
    done = subprocess.run(make_command(home, "--no-print-directory", f"print-{variable}"), env=env,
                          capture_output=True, text=True)
    prefix = f"{variable}: "
    lines = [line for line in done.stdout.splitlines() if line.startswith(prefix)]
    files = lines[0][len(prefix):].split() if lines else []
    if done.returncode != 0 or not files or not all(Path(name).is_file() for name in files):
        raise FlowError(f"the flow gave no usable {variable}: {done.stdout}{done.stderr}")
    return files


def judge(home, env):
    results = BUILD / "results" / "asap7" / "crissa_ctrl" / "base"
    timing = BUILD / "timing"
    timing.mkdir(parents=True, exist_ok=True)
    for corner, variable in CORNERS.items():
        print(f"flow: timing at the {corner} corner", flush=True)
        corner_env = dict(env)
        corner_env.update(
            CRISSA_CORNER=corner,
            CRISSA_LIBERTY=" ".join(liberty(home, env, variable)),
            CRISSA_ODB=str(results / "6_final.odb"),
            CRISSA_SPEF=str(results / "6_final.spef"),
            CRISSA_SDC=str(ROOT / "flow" / "constraint.sdc"),
            CRISSA_REPORT=str(timing / f"timing_{corner}.rpt"),
            CRISSA_ANTENNA=str(timing / f"antenna_{corner}.rpt"),
        )
        with open(timing / f"timing_{corner}.log", "w") as log:
            done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                   str(ROOT / "flow" / "timing.tcl")],
                                  env=corner_env, stdout=log, stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise FlowError(f"timing at the {corner} corner failed, see {log.name}")


def main():
    try:
        home = flow_home()
        env = environment()

        # Start from an empty build folder
        shutil.rmtree(BUILD, ignore_errors=True)
        BUILD.mkdir(parents=True)

        run_stages(home, env)
        judge(home, env)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: reports in {BUILD}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
