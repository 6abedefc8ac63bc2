#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CORES = 3


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        sys.exit("run.py: FLOW_HOME does not hold the OpenROAD flow")

    # Yosys's abc writes its temporary files under TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp", PDK="ihp-sg13g2")
    environment.setdefault("PDK_ROOT", "/opt/pdk")

    # FRESH RUN
    # The stock Makefile does not track config.mk, so every run starts from synthesis.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # SYNTHESIS TO FINISH
    command = ["make", "-f", f"{flow_home}/Makefile", "DESIGN_CONFIG=flow/config.mk",
               f"NUM_CORES={CORES}", "finish"]
    with open(WORK / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=log,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.stderr.write((WORK / "flow.log").read_text()[-4000:])
        sys.exit(f"run.py: the flow stopped with exit code {result.returncode}, log in {WORK / 'flow.log'}")
    print(f"flow finished, log in {WORK / 'flow.log'}")


if __name__ == "__main__":
    main()
