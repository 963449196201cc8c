from pathlib import Path

from fidra.char import simulate
from fidra.char.simulate import CHAIN_LIMIT, SLEWS, CharError, ramp
from fidra.reading import crossing, read_data
from fidra.spice import each, run, workers

# Off the round times, where ngspice 45 tends to stop at a PWL breakpoint.
START = 0.5013e-9
STEP = 2e-12


def span(description):
    """Time from each D move to the next, long enough to see a chain well past its limit."""
    return 2 * CHAIN_LIMIT * description.chain + 1e-9


def probe(description, net):
    return f"v({net.lower()})" if net in description.inputs else f"v(xdut.{net.lower()})"


def deck(description, order, netlist, header, corner, data):
    """D rises and falls with the clock held low, so that every master is open and follows its delay chain."""
    vdd, quick, wait = corner.vdd, ramp(SLEWS[0]), span(description)
    pin = simulate.data_pins(description)[0]
    points = [(0.0, 0.0), (START, 0.0), (START + quick, vdd), (START + wait, vdd), (START + wait + quick, 0.0)]
    lines = [f"* fidra.char chain {description.name} {corner.name}", f".include {header}", f".include {netlist}",
             f"Xdut {' '.join(order)} {description.name}", f"Vvdd VDD 0 {vdd:g}", "Vvss VSS 0 0"]
    for name in description.inputs:
        level = " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points) if name == pin else "0 0"
        lines.append(f"V{name} {name} 0 PWL({level})")
    lines += [f"Cload{name} {name} 0 {simulate.LOADS[0] * 1e-12:.6e}" for name in description.outputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1e-12 {START + 2 * wait:.6e} 0 {STEP:.3e}",
              f"wrdata {data} {probe(description, pin)} {probe(description, description.chain_net)}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure(description, corner, times, data, sampled):
    """The slower of the rising and falling delays from D to the last copy's sampled net, at half the rail."""
    wait, half = span(description), corner.vdd / 2
    found = []
    for rising, start in ((True, START), (False, START + wait)):
        moved = crossing(times, data, half, rising, start, start + wait)
        reached = crossing(times, sampled, half, rising, start, start + wait)
        if moved is None or reached is None:
            raise CharError(f"{description.name} at {corner.name}: {description.chain_net} does not follow D "
                            f"{'rising' if rising else 'falling'} within {wait * 1e9:.2f} ns")
        found.append(reached - moved)
    return max(found)


def check(description, corner, delay):
    """Refuses a chain slower than CHAIN_LIMIT times the delay that the YAML states, which the waits are built on."""
    if delay > CHAIN_LIMIT * description.chain:
        raise CharError(f"{description.name} at {corner.name}: D reaches {description.chain_net} {delay * 1e12:.0f} ps after it moves, "
                        f"more than {CHAIN_LIMIT:g} times the {description.chain * 1e12:.0f} ps that its YAML states as chain_ps")
    return delay


def characterise(jobs, corner_list, folder, count=None, report=None):
    """{(cell, corner name): the chain's delay in s} of every flip-flop at every corner, and the ngspice processes run."""
    folder = Path(folder)
    headers = simulate.write_headers(corner_list, folder)
    pieces = [(job, corner) for job in jobs for corner in corner_list]
    found = {}
    progress = simulate.Progress("chain", "chains", {(job.description.name, corner.name): 1 for job, corner in pieces}, report)

    def simulate_piece(piece, index):
        job, corner = piece
        description = job.description
        place = folder / f"{description.name}_{corner.name}"
        data = place / "chain.txt"
        if data.is_file():
            data.unlink()
        run(deck(description, job.order, job.netlist.resolve(), headers[corner.name].resolve(), corner, data.name), place, "chain")
        times, moved, reached = read_data(data, 3)
        delay = check(description, corner, measure(description, corner, times, moved, reached))
        found[description.name, corner.name] = delay
        progress.done((description.name, corner.name), detail=f", D reaches {description.chain_net} in {delay * 1e12:.1f} ps")
        return 1

    processes = each(simulate_piece, pieces, count or workers())
    return found, processes
