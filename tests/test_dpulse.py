import re
from pathlib import Path

import pytest

from fidra.bench import dpulse
from fidra.description import DescriptionError
from fidra.spice import ATTEMPTS
from fidra.corners import Corner
from fidra.rules import ROOT, load
from fidra.spice import run
from waves import ramp

CASES = ROOT / "tests" / "cases" / "dpulse"
CELL = "fidra_dtmr_1"
DESCRIPTION = ROOT / "cells" / CELL / f"{CELL}.yaml"
# The schematic of fidra_dtmr_1 with the first drawing's 158 ps delay elements.
NETLIST = CASES / f"{CELL}.spice"
ORDER = ["a", "b", "c"]
PS = 1e-12
SAMPLES = {"a": (0.0, 0.0), "b": (-150 * PS, -150 * PS), "c": (-310 * PS, -310 * PS)}
FAST = Corner("fast_1p32V_m40C", "ff", 1.32, -40, "bcs", "bcs")
# The bench reads the Liberty only for the margins of its clock period. The runs below at the fast corner take the
# typical corner's Liberty, whose margins are the longer, so that they hold for the first drawing's schematic too.
TYPICAL = ROOT / "lib" / "fidra_typ_1p20V_25C.lib"


def fake(failing):
    """A judge that fails a pulse when failing(base, width, offset) holds."""
    def judged(pulses, _):
        for pulse in pulses:
            pulse.right = not failing(pulse.base, pulse.width, pulse.offset)
    return judged


def widths(passed):
    return dict(zip((*dpulse.WIDTHS, dpulse.WIDEST), passed))


# PLANNING

def test_the_widths_are_fifths_of_tau_min_and_the_bisection_ends_at_twice_it():
    tau_min = load().hardening["tau_min"] * PS
    assert dpulse.WIDTHS == pytest.approx([tau_min * step / 5 for step in range(1, 6)])
    assert dpulse.WIDEST == pytest.approx(2 * tau_min)


def test_the_midpoint_offsets_step_5_ps_within_20_ps_of_each_midpoint():
    offsets = dpulse.nearby(SAMPLES, ORDER)
    assert len(offsets) == 18
    for middle, found in zip((-75 * PS, -230 * PS), (offsets[:9], offsets[9:])):
        assert found == pytest.approx([middle + step * 5 * PS for step in range(-4, 5)])


def test_the_midpoint_offsets_reach_20_ps_past_the_earliest_and_the_latest_midpoint():
    # Midpoints from -75 to -55 ps and from -235 to -215 ps, each centred and stepped by 5 ps to 20 ps past both ends.
    samples = {"a": (0.0, 20 * PS), "b": (-150 * PS, -130 * PS), "c": (-320 * PS, -300 * PS)}
    offsets = dpulse.nearby(samples, ORDER)
    assert offsets[:13] == pytest.approx([(-65 + step * 5) * PS for step in range(-6, 7)])
    assert offsets[13:] == pytest.approx([(-225 + step * 5) * PS for step in range(-6, 7)])


def test_the_sweep_covers_the_span_in_20_ps_steps():
    offsets = dpulse.sweep(SAMPLES)
    assert offsets[0] == pytest.approx(-510 * PS) and offsets[-1] == pytest.approx(200 * PS)
    steps = [later - earlier for earlier, later in zip(offsets, offsets[1:])]
    assert steps[:-1] == pytest.approx([20 * PS] * (len(steps) - 1)) and 0 < steps[-1] <= 20 * PS


def test_a_failing_span_narrower_than_the_sweep_step_is_found_by_the_midpoint_steps():
    # 13 ps from 6 ps past the first midpoint, between the sweep's offsets -70 and -50 ps.
    pulses = dpulse.search(SAMPLES, ORDER, fake(lambda base, width, offset: width >= 120 * PS and -69 * PS <= offset <= -56 * PS))
    assert all(pulse.right for pulse in pulses if pulse.kind == "sweep")
    caught = sorted(round(pulse.offset / PS) for pulse in pulses if not pulse.right and pulse.width == 120 * PS)
    assert caught == [-65, -65, -60, -60]
    assert dpulse.figure(dpulse.results(pulses)) == pytest.approx(90 * PS)


def test_the_first_round_tries_both_polarities_of_every_set():
    pulses = dpulse.first_round(SAMPLES, ORDER)
    counts = {(base, kind): sum(1 for pulse in pulses if (pulse.base, pulse.kind) == (base, kind)) for base in (0, 1)
              for kind in ("midpoint", "sweep", "bisection")}
    assert counts == {(base, kind): count for base in (0, 1) for kind, count in (("midpoint", 90), ("sweep", 37), ("bisection", 18))}


# FIGURE

def test_a_narrower_width_failing_after_a_wider_one_passes_sets_the_figure():
    found = widths([True, True, False, True, True, True])
    assert dpulse.figure(found) == pytest.approx(60 * PS)
    assert dpulse.next_width(found) is None


def test_every_width_passing_to_300_ps_gives_300_ps_and_no_bisection():
    found = widths([True] * 6)
    assert dpulse.figure(found) == pytest.approx(300 * PS)
    assert dpulse.next_width(found) is None


def test_30_ps_failing_gives_0():
    assert dpulse.figure(widths([False, True, True, True, True, False])) == 0


def test_a_width_never_judged_fails():
    with pytest.raises(dpulse.BenchError, match="no pulse of 300 ps was judged"):
        dpulse.figure(widths([True] * 5))


def test_the_bisection_finds_the_first_failing_width_within_5_ps():
    pulses = dpulse.search(SAMPLES, ORDER, fake(lambda base, width, offset: width > 237 * PS))
    tried = sorted({pulse.width for pulse in pulses if 150 * PS < pulse.width < 300 * PS})
    assert len(tried) == 5
    assert 232 * PS < dpulse.figure(dpulse.results(pulses)) <= 237 * PS


@pytest.mark.parametrize("high, low", [(237, 201), (201, 237)])
def test_the_bisection_takes_the_polarity_that_fails_first(high, low):
    limits = {0: high * PS, 1: low * PS}
    pulses = dpulse.search(SAMPLES, ORDER, fake(lambda base, width, offset: width > limits[base]))
    assert 196 * PS < dpulse.figure(dpulse.results(pulses)) <= 201 * PS


# TIMELINE

def test_each_pulse_lies_offset_from_its_edge_and_clear_of_the_edges_around_it():
    found = dpulse.Margins(setup=0.45e-9, hold=0.07e-9, clock_to_q=0.3e-9)
    pulses = [dpulse.Pulse(0, "sweep", width, offset) for width, offset in ((30 * PS, -510 * PS), (300 * PS, 200 * PS), (150 * PS, -75 * PS))]
    clocks, datas, slots, stop = dpulse.timeline(pulses, SAMPLES, found)
    rising = [(start + end) / 2 for (start, low), (end, high) in zip(clocks, clocks[1:]) if (low, high) == (0, 1)]
    for pulse, slot, points in zip(pulses, slots, (datas[1:4], datas[4:8], datas[8:12])):
        index = min(range(len(rising)), key=lambda number: abs(rising[number] - slot.edge))
        before, after = rising[index - 1], rising[index + 1]
        assert pulse.offset == pytest.approx((points[0][0] + points[-1][0]) / 2 - slot.edge)
        assert points[0][0] - before >= found.hold + dpulse.GUARD - 1e-15
        assert after - points[-1][0] >= found.setup - 1e-15
        assert before < slot.edge < slot.judged < after
    assert stop == pytest.approx(rising[-1])


# REFUSALS

def settings(monkeypatch, tmp_path, netlist=NETLIST):
    header = tmp_path / "header.spice"
    header.write_text(FAST.header())
    for name, value in (("SIGNOFF_NETLIST", netlist), ("SIGNOFF_HEADER", header), ("SIGNOFF_DIR", tmp_path / "run"),
                        ("SIGNOFF_VDD", FAST.vdd)):
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)


def refused(capsys, argv):
    assert dpulse.main([CELL, *argv]) == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith("dpulse: ") and "\n" not in error
    return error


def test_a_missing_liberty_fails(monkeypatch, tmp_path, capsys):
    settings(monkeypatch, tmp_path)
    assert "absent.lib is missing" in refused(capsys, ["--lib", str(tmp_path / "absent.lib")])


def test_a_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    settings(monkeypatch, tmp_path, tmp_path / "absent.spice")
    assert "the netlist" in refused(capsys, ["--lib", str(TYPICAL)])


@pytest.mark.parametrize("old, new, message", [
    (".SUBCKT fidra_dtmr_1 D CLK Q VDD VSS", ".SUBCKT fidra_dtmr_1 D CLK QN VDD VSS", "fidra_dtmr_1 has ports D CLK QN VDD VSS"),
    (".ENDS", "", "fidra_dtmr_1 has no .ends")])
def test_a_garbled_netlist_fails(monkeypatch, tmp_path, capsys, old, new, message):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(NETLIST.read_text().replace(old, new))
    settings(monkeypatch, tmp_path, netlist)
    assert message in refused(capsys, ["--lib", str(TYPICAL)])


def test_no_liberty_and_no_corner_fails(monkeypatch, tmp_path, capsys):
    settings(monkeypatch, tmp_path)
    assert "no --lib given, and signoff set no SIGNOFF_CORNER" in refused(capsys, [])


def test_a_stalled_simulation_fails_after_every_cut_step(monkeypatch, tmp_path, capsys):
    settings(monkeypatch, tmp_path)
    steps = []

    def stalled(deck, folder, name, tolerated=None):
        steps.append(float(re.search(r"^tran \S+ \S+ 0 (\S+)$", deck, re.M).group(1)))
        return "doAnalyses: TRAN:  Timestep too small; time = 2.1e-10, timestep = 1.25e-22\n"

    monkeypatch.setattr(dpulse, "run", stalled)
    assert "a stalled simulation fails the run" in refused(capsys, ["--lib", str(TYPICAL)])
    assert steps == pytest.approx([10 * PS * 0.4 ** attempt for attempt in range(ATTEMPTS)])


# SAMPLING TIMES

def sampled(monkeypatch, delays, closing=(12 * PS, 12 * PS, 12 * PS)):
    """Replaces ngspice with a sampling run in which D rises and falls and CLK then rises, each as the bench moves them.
    Each copy's sampled net follows D after the (rising, falling) delays given, or stays low for None, and its closing
    net falls the given time after CLK, or stays high for None."""
    def written(deck, folder, name, tolerated=None):
        wait = dpulse.span(dpulse.describe(DESCRIPTION))
        rise = dpulse.START
        fall = rise + dpulse.RAMP + wait
        clock = fall + dpulse.RAMP + wait
        times = [index * 5 * PS for index in range(int((clock + dpulse.RAMP + wait) / (5 * PS)))]
        vdd = FAST.vdd

        def moved(rising, falling):
            up = ramp(times, rise + rising, 31 * PS, 0, vdd)
            down = ramp(times, fall + falling, 31 * PS, 0, vdd)
            return [high - low for high, low in zip(up, down)]

        def closed(delay):
            return [vdd - level for level in ramp(times, clock + delay, 31 * PS, 0, vdd)] if delay is not None else [vdd] * len(times)

        columns = [moved(0, 0)] + [moved(*delay) if delay else [0.0] * len(times) for delay in delays]
        columns += [ramp(times, clock, 31 * PS, 0, vdd)] + [closed(delay) for delay in closing]
        Path(folder).mkdir(parents=True, exist_ok=True)
        rows = ["time d a b c clk ca cb cc", *(" ".join(f"{value:.6e}" for value in row) for row in zip(times, *columns))]
        (Path(folder) / "sampling.txt").write_text("\n".join(rows) + "\n")
        return ""

    monkeypatch.setattr(dpulse, "run", written)


def sampling(tmp_path):
    flop = dpulse.describe(DESCRIPTION)
    header = tmp_path / "header.spice"
    header.write_text(FAST.header())
    return dpulse.sample(flop, dpulse.reach(NETLIST, flop), NETLIST, header, tmp_path / "sampling", FAST.vdd)


def test_a_copy_samples_between_the_edge_and_its_closing_net_less_its_mean_delay(monkeypatch, tmp_path):
    sampled(monkeypatch, [(0, 0), (140 * PS, 160 * PS), (290 * PS, 330 * PS)], (10 * PS, 14 * PS, 12 * PS))
    found, runs = sampling(tmp_path)
    assert found["a"] == pytest.approx((0, 10 * PS), abs=0.01 * PS)
    assert found["b"] == pytest.approx((-150 * PS, -136 * PS), abs=0.01 * PS)
    assert found["c"] == pytest.approx((-310 * PS, -298 * PS), abs=0.01 * PS)
    assert runs == 1


def test_a_sampled_net_that_never_crosses_fails(monkeypatch, tmp_path, capsys):
    settings(monkeypatch, tmp_path)
    sampled(monkeypatch, [(0, 0), (140 * PS, 160 * PS), None])
    assert "the net data_c that copy c samples does not cross half the rail within 3.30 ns of D rising" in refused(
        capsys, ["--lib", str(TYPICAL)])


def test_a_closing_net_that_never_crosses_fails(monkeypatch, tmp_path):
    sampled(monkeypatch, [(0, 0), (140 * PS, 160 * PS), (290 * PS, 330 * PS)], (12 * PS, None, 12 * PS))
    with pytest.raises(dpulse.BenchError, match="the net clockn_b that closes the master of copy b does not cross"):
        sampling(tmp_path)


# NGSPICE RUNS

def test_the_first_drawing_filters_less_than_150_ps_at_the_fast_corner(monkeypatch, tmp_path, capsys):
    # 288 pulses in one round, about 40 s on 4 cores.
    settings(monkeypatch, tmp_path)
    assert dpulse.main([CELL, "--lib", str(TYPICAL)]) == 0
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(figures["filtered_ps"]) < 150
    assert float(figures["sample_a_earliest_ps"]) > float(figures["sample_b_earliest_ps"]) > float(figures["sample_c_earliest_ps"])
    rows = (tmp_path / "run" / "dpulse.csv").read_text().splitlines()
    assert rows[0] == "polarity,set,width_ps,offset_ps,a_pct,b_pct,c_pct,q_pct,right"
    assert len(rows) == 1 + int(figures["pulses"])
    assert sum(row.endswith(",0") for row in rows[1:]) == int(figures["failed"]) > 0


def plain(folder, header, base, width, offset):
    """The stored nets and Q, in share of the rail, about 0.8 ns after the clock falls that follows a single pulse, from
    a deck of its own: CLK rises at 1 and 4 ns and falls at 2 and 5 ns, with 31 ps ramps."""
    vdd, transition, edge = FAST.vdd, 31e-12, 4e-9 + 15.5e-12
    top = 1 - base
    start, end = edge + offset - width / 2, edge + offset + width / 2
    clock = "0 0 1n 0 1.031n {v} 2n {v} 2.031n 0 4n 0 4.031n {v} 5n {v} 5.031n 0".format(v=vdd)
    data = " ".join(f"{time:.6e} {level * vdd:g}" for time, level in (
        (0, base), (start - transition / 2, base), (start + transition / 2, top), (end - transition / 2, top),
        (end + transition / 2, base)))
    nets = {"a": "xcell.slave_a", "b": "xcell.slave_b", "c": "xcell.slave_c", "q": "q"}
    lines = [f".include {header}", f".include {NETLIST}", f"Xcell D CLK Q VDD VSS {CELL}", f"Vvdd VDD 0 {vdd}", "Vvss VSS 0 0",
             f"Vclk CLK 0 PWL({clock})", f"Vd D 0 PWL({data})", "Cq Q 0 1f", ".tran 1p 5.9n 0 5p",
             *(f".meas tran level_{name} find v({net}) at=5.8n" for name, net in nets.items()), ".end", ""]
    log = run("\n".join(["* one D pulse on fidra_dtmr_1", *lines]), folder, "plain")
    found = dict(re.findall(r"^level_(\w)\s*=\s*(\S+)", log, re.M))
    return {name: float(found[name]) / vdd for name in nets}


def test_one_pulse_of_the_bench_agrees_with_a_plain_deck(tmp_path):
    # A 150 ps pulse to 1 that copy b alone catches, over 30 ps inside both ends of the offsets that catch it.
    flop = dpulse.describe(DESCRIPTION)
    header = tmp_path / "header.spice"
    header.write_text(FAST.header())
    ports = dpulse.reach(NETLIST, flop)
    samples, _ = dpulse.sample(flop, ports, NETLIST, header, tmp_path / "sampling", FAST.vdd)
    pulse = dpulse.Pulse(0, "midpoint", 150 * PS, -130 * PS)
    dpulse.simulate_pulses(flop, ports, NETLIST, header, tmp_path, FAST.vdd, dpulse.margins(TYPICAL, flop.cell), samples, [pulse],
                           "point", 1)
    found = plain(tmp_path / "plain", header, 0, 150 * PS, -130 * PS)
    assert pulse.levels == pytest.approx({"a": 0, "b": 1, "c": 0}, abs=0.05)
    assert {**pulse.levels, "q": pulse.output} == pytest.approx(found, abs=0.05)
    assert pulse.right


def test_a_description_without_closing_nets_fails(tmp_path):
    path = tmp_path / f"{CELL}.yaml"
    path.write_text(re.sub(r"^closing: .*$", "closing: {a: clockn_a, b: clockn_b}", DESCRIPTION.read_text(), flags=re.M))
    with pytest.raises(DescriptionError, match="names no clock net that closes the master of each copy a, b, c under closing"):
        dpulse.describe(path)
