import argparse
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from column_run import ROOT, BenchError, convert, environment, printed, report, run_deck
from pigsac import falling_edges, rising_edges, sample, sign_error, testmode_error

N = 256
HALF = 128
PAIR_DECK = ROOT / "benches" / "pair.sp"
PAIR_SOLVER = ".option method=gear reltol=1e-5 klu"
GATE_STEP = 2e-3  # known step on gate B for the transconductance run
FORCED_SHIFT = 3 * 1.0 / HALF  # three counts of a 128-cycle half at 1.0 V, on the threshold of MA
CHARGES = ("qa0", "qb0", "qa1", "qb1")
WINDOWS = 3.8e-6  # the two charge windows of the pair deck together


# HELD LEVELS

def held_levels(waves, vdd):
    """V_R and V_S at the end of the last PH2 before the swap window of the test-mode conversion."""
    time = waves.time
    swaps = rising_edges(time, waves["xcolumn.swap"], float(environment()["SIGNOFF_VDDD"]) / 2)
    ph1_ends = falling_edges(time, waves["ph1"], vdd / 2)
    at = ph1_ends[ph1_ends < swaps[0]][-2] + 49e-9
    return (float(sample(time, waves["xcolumn.vr"], [at])[0]),
            float(sample(time, waves["xcolumn.vs"], [at])[0]))


# NETLIST COPIES

def subcircuit(text, name):
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return match


def mirror_device(netlist):
    """Model and sizes of the mirror device MP1 of the feedback netlist."""
    body = subcircuit(netlist, "feedback").group(0)
    line = re.search(r"^xmp1 \S+ \S+ \S+ \S+ (.*)$", body, flags=re.MULTILINE | re.IGNORECASE)
    if not line:
        raise BenchError("no device MP1 in the feedback netlist")
    return line.group(1).strip()


def forced_netlist(netlist, shift):
    """The netlist with the threshold of follower A raised by shift, through a source in series with its gate.

    Follower A is every device of vi_pair with its gate on GA and a terminal on DA, so that a drawn
    follower split into parts is shifted whole.
    """
    match = subcircuit(netlist, "vi_pair")
    lines = match.group(0).split("\n")
    found = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 4 and fields[0][0] in "xXmM" and fields[2].lower() == "ga" \
                and "da" in (fields[1].lower(), fields[3].lower()):
            fields[2] = "forced_gate"
            lines[index] = " ".join(fields)
            found += 1
    if not found:
        raise BenchError("no follower with its gate on GA and a terminal on DA in the vi_pair netlist")
    lines.insert(-1, f"vforced GA forced_gate {shift:.6g}")
    return netlist[:match.start()] + "\n".join(lines) + netlist[match.end():]


MISMATCH_LIB = re.compile(r"^(\.lib \S+ \S+)_mismatch$", re.MULTILINE)


def nominal_header(header):
    """The corner header with the mismatch-free model sections."""
    return MISMATCH_LIB.sub(r"\1", header)


# FOLLOWER-PAIR BENCH

def pair_charge(name, header, netlist, common, step):
    """Drain charge of A less that of B over equal whole-cycle windows before and after the sink exchange."""
    folder = Path(environment()["SIGNOFF_DIR"])
    (folder / f"{name}_header.spice").write_text(header)
    (folder / f"{name}_cells.spice").write_text(netlist)
    title, body = PAIR_DECK.read_text().split("\n", 1)
    body = body.replace("MIRROR_DEVICE", mirror_device(netlist))
    body = re.sub(r"^\.param common = .*$", f".param common = {common:.6g}", body, flags=re.MULTILINE)
    body = re.sub(r"^\.param step = .*$", f".param step = {step:.6g}", body, flags=re.MULTILINE)
    includes = (f".include {name}_header.spice\n.include {name}_cells.spice\n"
                f".include {ROOT / 'spice' / 'pigsac_bias.spice'}\n{PAIR_SOLVER}\n")
    log, _ = run_deck(f"{title}\n{includes}{body}", name)
    charge = {key: values[-1] for key, values in printed(log, CHARGES, name).items()}
    return (charge["qa0"] - charge["qb0"]) + (charge["qa1"] - charge["qb1"])


def pair_offset(header, netlist, reference, common, tag):
    """Gate-B shift that nulls the average drain-current difference, less that of the mismatch-free pair.

    The mismatch-free pair is the reference netlist on the corner's models without mismatch.
    """
    # The three decks are independent, so they run side by side
    with ThreadPoolExecutor(max_workers=3) as pool:
        runs = (pool.submit(pair_charge, f"pair_{tag}", header, netlist, common, 0.0),
                pool.submit(pair_charge, f"pair_{tag}_step", header, netlist, common, GATE_STEP),
                pool.submit(pair_charge, f"pair_{tag}_nominal", nominal_header(header), reference, common, 0.0))
        base, stepped, nominal = (run.result() for run in runs)
    slope = (stepped - base) / GATE_STEP
    if not all(math.isfinite(charge) for charge in (base, stepped, nominal)):
        raise BenchError(f"a pair charge is not a number: {base}, {stepped}, {nominal}")
    if slope == 0:
        raise BenchError("the gate step moved no drain charge")
    return (nominal - base) / slope, slope


# TEST MODE

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--forced", action="store_true", help="shift the threshold of MA by three counts")
    forced = parser.parse_args().forced

    env = environment()
    vdd = float(env["SIGNOFF_VDD"])
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    netlist = reference = Path(env["SIGNOFF_NETLIST"]).read_text()
    copy = None
    if forced:
        netlist = forced_netlist(netlist, FORCED_SHIFT)
        copy = Path(env["SIGNOFF_DIR"]) / "forced_cells.spice"
        copy.write_text(netlist)

    result, waves, _ = convert(0.0, N, test=True, name="testmode", netlist=copy)
    v_r, v_s = held_levels(waves, vdd)
    vref_shift = v_r - float(re.search(r"^\.param vrep = (\S+)$", (ROOT / "benches" / "conversion.sp").read_text(),
                                       flags=re.MULTILINE).group(1))
    offset_v, slope = pair_offset(header, netlist, reference, (v_r + v_s) / 2, "forced" if forced else "seed")
    offset_counts = offset_v / vref_shift * HALF

    report("c1", result.c1)
    report("c2", result.c2)
    report("estimate_lsb", result.estimate)
    report("held_vr_v", v_r)
    report("held_vs_v", v_s)
    report("vref_shift_v", vref_shift)
    report("pair_gm_us", abs(slope) / WINDOWS * 1e6)
    report("pair_offset_mv", offset_v * 1e3)
    report("pair_offset_lsb", offset_counts)
    report("error_lsb", testmode_error(result.c1, result.c2, offset_counts))
    report("sign_errors", sign_error(result.c1, result.c2, offset_counts))


if __name__ == "__main__":
    main()
