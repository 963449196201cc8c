import argparse
import sys
import time
from pathlib import Path

from fidra.char import chain, constraints, library, logic, simulate
from fidra.char.simulate import CharError
from fidra.corners import CornerError, read
from fidra.description import DescriptionError
from fidra.reading import ReadError
from fidra.rules import ROOT
from fidra.spice import SpiceError


def point(results, out):
    """One line for each measured event, for runs at a single grid point."""
    print("cell,corner,pin,output,edge,side,slew_ns,load_pf,delay_ps,transition_ps,energy_fj", file=out)
    for (cell, corner), found in results.items():
        for trial in found["trials"]:
            for edge, result in trial.results["events"].items():
                event = trial.measured_event(edge)
                print(f"{cell},{corner},{event.pin},{event.output},{library.EDGES[edge]},{trial.side},{trial.slew:g},{trial.load:g},"
                      f"{result['delay'] * 1e12:.3f},{result['transition'] * 1e12:.3f},{result['energy'] * 1e15:.4f}", file=out)


def report(line):
    print(f"fidra.char: {line}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fidra.char", description="NLDM Liberty from ngspice runs on the extracted cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlist", default="build/extracted/{cell}.spice")
    parser.add_argument("--lef", default="cells/{cell}/{cell}.lef")
    parser.add_argument("--limits", default="signoff/fidra.limits.toml")
    parser.add_argument("--out", default="build/lib/fidra_{corner}.lib")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--corner", action="append", help="only this corner (default: every corner of the limits)")
    parser.add_argument("--point", nargs=2, type=float, metavar=("SLEW_NS", "LOAD_PF"), help="simulate one grid point and print it")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        corners = read(args.limits)
        if args.corner:
            unknown = set(args.corner) - {corner.name for corner in corners}
            if unknown:
                raise CharError(f"{args.limits} has no corner {', '.join(sorted(unknown))}")
            corners = [corner for corner in corners if corner.name in args.corner]
        descriptions = {cell: simulate.describe(cell, ROOT) for cell in args.cells}
        fills = [cell for cell, description in descriptions.items() if not description.inputs and not description.outputs]
        jobs = [simulate.job(descriptions[cell], args.netlist.format(cell=cell)) for cell in args.cells if cell not in fills]
        grid, progress = {}, report
        if args.point:
            simulate.on_grid(*args.point)
            grid, progress = {"slews": (args.point[0],), "loads": (args.point[1],)}, None

        # CHAINS
        flops = {job.description.name: job for job in jobs if job.description.ff}
        chains, processes = chain.characterise(list(flops.values()), corners, Path(args.work) / "chain", count=args.workers,
                                               report=progress)

        # TRANSIENTS
        results, started_processes, transients = simulate.characterise(jobs, corners, args.work, count=args.workers,
                                                                       report=progress, **grid)
        processes, transients = processes + started_processes, transients + len(chains)
        if args.point:
            point(results, sys.stdout)
            return 0

        # CONSTRAINTS
        searches = [search for cell, job in flops.items() for corner in corners
                    for search in constraints.searches(job.description, corner, chains[cell, corner.name])]
        probes = 0
        if searches:
            started_processes, _, probes = constraints.characterise(flops, searches, Path(args.work) / "constraints", count=args.workers,
                                                                    report=report)
            processes += started_processes
        limits = {}
        for search in searches:
            limits.setdefault((search.cell, search.corner.name), {})[search.kind, search.edge, search.clock_slew, search.data_slew] = search.value()

        for corner in corners:
            name = f"fidra_{corner.name}"
            entries = []
            for cell, description in descriptions.items():
                size = library.area(args.lef.format(cell=cell), cell)
                if cell in fills:
                    entries.append((cell, size))
                    continue
                found = results[cell, corner.name]
                events = logic.events(description)
                senses = {(pin, output): logic.sense(description, events, pin, output)
                          for pin in description.inputs for output in description.outputs}
                entries.append((description, size, found["trials"], found["leakage"], senses, limits.get((cell, corner.name))))
            target = Path(args.out.format(corner=corner.name))
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_text(library.write(corner, name, entries))
    except (CharError, CornerError, DescriptionError, ReadError, SpiceError, logic.LogicError) as error:
        print(f"fidra.char: {error}", file=sys.stderr)
        return 1
    events = sum(len(trial.results["events"]) for found in results.values() for trial in found["trials"])
    charges = sum(len(trial.results["charges"]) for found in results.values() for trial in found["trials"])
    states = sum(len(found["leakage"]) for found in results.values())
    print(f"fidra.char: {len(jobs)} cells at {len(corners)} corners, {processes} ngspice processes, {transients} transients, "
          f"{events} output edges timed with their slew and energy, {charges} input charges, {states} leakage states, "
          f"{len(searches)} constraint searches in {probes} probes, "
          f"{time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
