import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from fidra import reading, spice
from fidra.bench import skew

CELL = "fidra_celem_1"
STRIKE_TIME = 40e-9
STRIKE_WIDTH = 30e-12
STRIKE_STEPS = 10
STRIKE_CHARGE = 100e-15


@dataclass
class Circuit:
    name: str
    body: str
    storage: str = ""
    feedback: str = ""
    storage_follows_y: bool = True


def flattened(netlist, cell):
    """The body of an extracted subcircuit at the top level, so that its inner nets can be forced and struck."""
    try:
        return "\n".join(reading.subcircuit(netlist, cell).body)
    except reading.ReadError as error:
        raise SystemExit(f"review: {error}") from None


def kit_build(nand, oai):
    """Y = nand(nand(A, B), o21ai(A, B, Y)), from the kit's extracted cells."""
    return "\n".join([Path(nand).read_text(), Path(oai).read_text(),
                      "Xfirst n1 A B VDD VSS sg13g2_nand2_1", "Xsecond n2 A B Y VDD VSS sg13g2_o21ai_1",
                      "Xthird Y n1 n2 VDD VSS sg13g2_nand2_1"])


def header(section, temp):
    models = spice.kit_root() / "libs.tech" / "ngspice" / "models"
    return f".lib {models}/cornerMOSlv.lib mos_{section}\n.temp {temp}\n"


# EDGES

def edges(circuit, section, temp, vdd, load, folder):
    """Worst rise and fall of Y, 20 to 80 % slew of the worse rise, or the level at which Y stalls."""
    stop = skew.START + len(skew.EDGES) * skew.PHASE - 0.0037e-9
    deck = "\n".join([f"* {circuit.name} edges", header(section, temp), circuit.body,
                      f"Vsupply VDD 0 {vdd}", "Vground VSS 0 0",
                      f"Va A 0 PWL({skew.waveform('A', vdd)})", f"Vb B 0 PWL({skew.waveform('B', vdd)})",
                      f"Cload Y 0 {load * 1e15:g}f", f".tran 5p {stop * 1e9:.4f}n 0 5p",
                      ".control", "set wr_singlescale", "set wr_vecnames", "run",
                      "wrdata edges.txt v(a) v(b) v(y) i(vsupply)", ".endc", ".end", ""])
    spice.run(deck, folder, "edges")
    times, a, b, y, current = reading.read_data(Path(folder) / "edges.txt", 5)
    try:
        found = skew.measure(times, a, b, y, vdd)
    except skew.SkewError as error:
        start = float(re.search(r"at ([0-9.]+) ns", str(error)).group(1)) * 1e-9
        draw = abs(reading.level_at(times, current, start + skew.PHASE - skew.STEP)) * 1e6
        return {"stall": f"{error}, drawing {draw:.0f} uA"}
    rise = max((r for r in found if r["edge"] == "rise"), key=lambda r: r["delay"])
    fall = max((r for r in found if r["edge"] == "fall"), key=lambda r: r["delay"])
    index = [i for i, (pin, value, completes) in enumerate(skew.EDGES) if completes and value and pin == rise["input"]][0]
    start, end = skew.START + index * skew.PHASE, skew.START + (index + 1) * skew.PHASE
    low = reading.crossing(times, y, 0.2 * vdd, True, start, end)
    high = reading.crossing(times, y, 0.8 * vdd, True, start, end)
    return {"rise": rise["delay"], "fall": fall["delay"], "slew": high - low}


# BROKEN LOOP

def margin(circuit, section, temp, vdd, folder):
    """How far the storage node gets past the trip point of the keeper's inverter when Y rises with the loop broken."""
    before = 0.0 if not circuit.storage_follows_y else vdd
    common = [header(section, temp), circuit.body, f"Vsupply VDD 0 {vdd}", "Vground VSS 0 0"]
    trip = "\n".join(["* trip point", *common, f"Va A 0 {vdd}", "Vb B 0 0", f"Vforce {circuit.storage} 0 0",
                      f".dc Vforce 0 {vdd} 0.5m", ".control", "run",
                      f"meas dc trip when v({circuit.feedback})={vdd / 2} cross=1", ".endc", ".end", ""])
    level = "\n".join(["* storage level", *common, f"Va A 0 {vdd}", f"Vb B 0 {vdd}", f"Vforce {circuit.feedback} 0 {before}",
                       ".op", ".control", "run", f"print v({circuit.storage})", ".endc", ".end", ""])
    point = float(re.search(r"^trip\s*=\s*([-0-9.e+]+)", spice.run(trip, Path(folder) / "trip", "trip"), re.M).group(1))
    log = spice.run(level, Path(folder) / "level", "level")
    value = float(re.search(rf"^v\({circuit.storage}\)\s*=\s*([-0-9.e+]+)", log, re.M | re.I).group(1))
    return value - point if circuit.storage_follows_y else point - value


# STRIKE

def flips(circuit, node, charge, vdd, folder):
    """Whether Eq. (1) with charge on node, against its value, leaves Y wrong 5 ns later; A = 1, B = 0, Y held at 1."""
    at_one = node == "Y" or circuit.storage_follows_y
    ends = f"{node} 0" if at_one else f"0 {node}"
    shape = (f"{charge:.6e}/{STRIKE_WIDTH:g}*1.1283792*sqrt(max(time-{STRIKE_TIME:g},0)/{STRIKE_WIDTH:g})"
             f"*exp(-max(time-{STRIKE_TIME:g},0)/{STRIKE_WIDTH:g})")
    deck = "\n".join(["* strike", header("ss", 125), circuit.body, f"Vsupply VDD 0 {vdd}", "Vground VSS 0 0",
                      f"Va A 0 PWL(0 0 1n 0 1.1n {vdd})", f"Vb B 0 PWL(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)",
                      f"Bstrike {ends} I={shape}", ".tran 5p 45.0037n 0 5p", ".control", "run",
                      "meas tran before find v(y) at=39.9n", "meas tran after find v(y) at=45n", ".endc", ".end", ""])
    log = spice.run(deck, folder, "strike")
    before, after = (float(re.search(rf"^{name}\s*=\s*([-0-9.e+]+)", log, re.M).group(1)) for name in ("before", "after"))
    if before < 0.9 * vdd:
        raise SystemExit(f"review: {circuit.name} does not hold Y at 1 before the strike")
    return after < vdd / 2


def critical(circuit, node, vdd, folder):
    if not flips(circuit, node, STRIKE_CHARGE, vdd, Path(folder) / "top"):
        return None
    low, high = 0.0, STRIKE_CHARGE
    for step in range(STRIKE_STEPS):
        middle = (low + high) / 2
        if flips(circuit, node, middle, vdd, Path(folder) / f"step{step}"):
            high = middle
        else:
            low = middle
    return high


# TABLE

def ps(seconds):
    return f"{seconds * 1e12:.0f} ps"


def fc(charge):
    return "no flip at 100 fC" if charge is None else f"{charge * 1e15:.1f} fC"


def describe(result):
    if "stall" in result:
        return result["stall"]
    return f"rise {ps(result['rise'])}, slew {ps(result['slew'])}, fall {ps(result['fall'])}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python cells/fidra_celem_1/review.py",
                                     description="the repair review of fidra_celem_1 on two extracted netlists")
    parser.add_argument("old", help="the first drawing's extracted netlist")
    parser.add_argument("new", help="the present drawing's extracted netlist")
    parser.add_argument("--nand", required=True, help="extracted sg13g2_nand2_1")
    parser.add_argument("--oai", required=True, help="extracted sg13g2_o21ai_1")
    parser.add_argument("--out", default="build/review")
    args = parser.parse_args(argv)
    old = Circuit("first drawing", flattened(args.old, CELL), storage="Y", feedback="yn", storage_follows_y=True)
    new = Circuit("present drawing", flattened(args.new, CELL), storage="store", feedback="hold", storage_follows_y=False)
    kit = Circuit("kit cells", kit_build(args.nand, args.oai))
    out = Path(args.out)

    jobs = {}
    with ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        for circuit in (old, new, kit):
            key = circuit.name
            jobs[key, "fs108"] = pool.submit(edges, circuit, "fs", -40, 1.08, 10e-15, out / key / "fs108")
            jobs[key, "fs104"] = pool.submit(edges, circuit, "fs", -40, 1.04, 10e-15, out / key / "fs104")
            jobs[key, "tt20"] = pool.submit(edges, circuit, "tt", 25, 1.2, 20e-15, out / key / "tt20")
        for circuit in (old, new):
            key = circuit.name
            jobs[key, "margin"] = pool.submit(margin, circuit, "fs", -40, 1.08, out / key / "margin")
            jobs[key, "strike_y"] = pool.submit(critical, circuit, "Y", 1.08, out / key / "strike_y")
        jobs[new.name, "strike_store"] = pool.submit(critical, new, "store", 1.08, out / new.name / "strike_store")
    got = {key: job.result() for key, job in jobs.items()}

    rows = [("fs, -40 C, 1.08 V, 10 fF", "fs108"), ("fs, -40 C, 1.04 V, 10 fF", "fs104"), ("tt, 25 C, 1.2 V, 20 fF", "tt20")]
    print(".. list-table::\n   :header-rows: 1\n\n   * - case\n     - first drawing\n     - present drawing\n     - kit cells")
    for label, key in rows:
        print(f"   * - {label}")
        for circuit in (old, new, kit):
            print(f"     - {describe(got[circuit.name, key])}")
    print("   * - loop broken, fs, -40 C, 1.08 V, Y rising: storage node past the keeper inverter's trip point")
    for circuit in (old, new):
        print(f"     - {got[circuit.name, 'margin'] * 1000:+.0f} mV")
    print("     - ")
    print("   * - ss, 125 C, 1.08 V, no load, A = 1, B = 0, Y held at 1: least charge that flips the stored value")
    print(f"     - {fc(got[old.name, 'strike_y'])} on Y")
    print(f"     - {fc(got[new.name, 'strike_store'])} on store, {fc(got[new.name, 'strike_y'])} on Y")
    print("     - ")
    return 0


if __name__ == "__main__":
    sys.exit(main())
