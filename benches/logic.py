import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
DUT = ROOT / "rtl" / "pigsac_seq.sv"
TESTBENCH = ROOT / "rtl" / "tb" / "pigsac_seq_tb.sv"
RESET_TEST = ROOT / "rtl" / "tb" / "pigsac_seq_reset_tb.sv"

BENCH_SUMMARY = re.compile(r"^mismatches = (\d+) in (\d+) checked cycles$", re.MULTILINE)
RESET_SUMMARY = re.compile(r"^unknown output bits = (\d+) at (\d+) check points$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


def run(command, log):
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(name, testbench, folder, summary):
    binary = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", binary, DUT, testbench],
        folder / f"{name}_compile.log")
    output = run(["vvp", "-n", binary], folder / f"{name}.log")
    found = summary.findall(output)
    if len(found) != 1:
        raise BenchError(f"{name}: expected one summary line, found {len(found)}, see {folder / name}.log")
    errors, checked = (int(value) for value in found[0])
    if checked == 0:
        raise BenchError(f"{name}: nothing was checked")
    if errors:
        print(f"{name}: {errors} of {checked}, first lines of {folder / name}.log:", file=sys.stderr)
        print("\n".join(output.splitlines()[:10]), file=sys.stderr)
    return errors


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    failures = simulate("bench", TESTBENCH, folder, BENCH_SUMMARY)
    unknown = simulate("reset", RESET_TEST, folder, RESET_SUMMARY)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
