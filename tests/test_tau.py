import os
import re
import shutil
import subprocess

import pytest

from fidra import reading, spice
from fidra.bench import common, tau
from fidra.rules import ROOT
from waves import ramp

CASES = ROOT / "tests" / "cases" / "tau"
CELL = "fidra_dly_1"
VDD = 1.2


# SYNTHETIC WAVEFORMS

def waveforms(rise, fall, stall=None):
    """Times, A and Y as the bench sees them, with the given A to Y delays (s) at half the rail."""
    times = [index * 1e-12 for index in range(int((tau.START + len(tau.EDGES) * tau.PHASE) / 1e-12))]
    full = tau.SLEW / 0.6
    a, y, level = [0.0] * len(times), [0.0] * len(times), 0
    for index, (value, delay) in enumerate(zip(tau.EDGES, (rise, fall))):
        start = tau.START + index * tau.PHASE
        edge = ramp(times, start, full, level * VDD, value * VDD)
        a = [edge[i] if times[i] >= start else a[i] for i in range(len(times))]
        high = VDD * (stall if stall is not None and value else 1)
        output = ramp(times, start + full / 2 + delay - 10e-12, 20e-12, level * VDD, value * high)
        y = [output[i] if times[i] >= start else y[i] for i in range(len(times))]
        level = value
    return times, a, y


# LEAST EDGE

def test_least_picks_the_faster_rise():
    found = tau.measure(*waveforms(180e-12, 240e-12), VDD)
    assert [(r["edge"], round(r["delay"] * 1e12)) for r in found] == [("rise", 180), ("fall", 240)]
    assert tau.least(found)["edge"] == "rise"


def test_least_picks_the_faster_fall():
    found = tau.measure(*waveforms(240e-12, 180e-12), VDD)
    assert (tau.least(found)["edge"], round(tau.least(found)["delay"] * 1e12)) == ("fall", 180)


def test_no_delay_is_an_error():
    with pytest.raises(common.BenchError, match="no delay"):
        tau.least([])


def test_y_stalling_at_85_percent_of_the_rail_fails():
    with pytest.raises(common.BenchError, match="Y stalls at 85 % of the rail after A rises"):
        tau.measure(*waveforms(200e-12, 200e-12, stall=0.85), VDD)


def test_an_inverting_cell_fails():
    times, a, y = waveforms(200e-12, 200e-12)
    with pytest.raises(common.BenchError, match="stalls at 0 %"):
        tau.measure(times, a, [VDD - value for value in y], VDD)


# LIMIT

def test_a_delay_just_under_the_limit_is_printed_under_it():
    assert tau.picoseconds(149.996e-12) == 149.99
    assert tau.picoseconds(150.004e-12) == 150.0
    assert tau.picoseconds(150.0e-12) == 150.0


# BAD INPUTS

@pytest.mark.parametrize("case, cell, message", [("absent.spice", CELL, "is missing"),
                                                 ("fidra_dly_1.spice", "fidra_dly_2", "no subcircuit fidra_dly_2"),
                                                 ("wrong_ports.spice", CELL, "has ports A Y VDD,")])
def test_a_garbled_netlist_fails(case, cell, message, tmp_path):
    with pytest.raises(reading.ReadError, match=re.escape(message)):
        tau.bench(cell, CASES / case, CASES / "header.spice", tmp_path, VDD)


def test_a_header_with_no_device_section_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=1.2\n")
    with pytest.raises(common.BenchError, match="no MOS device section"):
        tau.bench(CELL, CASES / "fidra_dly_1.spice", header, tmp_path, VDD)


def test_the_bench_without_signoff_settings_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert tau.main([CELL]) == 1
    assert "tau: no netlist, header, dir, vdd given" in capsys.readouterr().err


def test_a_garbled_supply_fails(tmp_path, capsys):
    argv = [CELL, "--netlist", str(CASES / "fidra_dly_1.spice"), "--header", str(CASES / "header.spice"),
            "--dir", str(tmp_path), "--vdd", "1.2V"]
    assert tau.main(argv) == 1
    assert "tau: the supply '1.2V' is not a number" in capsys.readouterr().err


# NGSPICE RUNS

def models():
    return spice.kit_root() / "libs.tech" / "ngspice" / "models"


def typical_header(folder):
    header = folder / "header.spice"
    folder.mkdir(parents=True, exist_ok=True)
    header.write_text((CASES / "header.spice").read_text().format(models=models()))
    return header


def test_an_ngspice_failure_fails_the_bench(tmp_path, capsys):
    argv = [CELL, "--netlist", str(CASES / "no_model.spice"), "--header", str(typical_header(tmp_path)),
            "--dir", str(tmp_path / "run"), "--vdd", "1.2"]
    assert tau.main(argv) == 1
    assert "tau: ngspice failed" in capsys.readouterr().err


def test_the_bench_agrees_with_a_plain_deck(tmp_path):
    ours = {r["edge"]: r["delay"] for r in tau.bench(CELL, CASES / "fidra_dly_1.spice", typical_header(tmp_path), tmp_path / "run", VDD)}
    plain = tmp_path / "plain"
    plain.mkdir()
    shutil.copy(spice.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", plain / ".spiceinit")
    (plain / "plain.sp").write_text((CASES / "plain.sp").read_text().format(models=models(), netlist=CASES / "fidra_dly_1.spice"))
    result = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=plain, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    theirs = {edge: float(value) for edge, value in re.findall(r"^(rise|fall)\s*=\s*([-0-9.e+]+)", result.stdout, re.M)}
    assert set(theirs) == {"rise", "fall"}
    for edge, delay in theirs.items():
        assert ours[edge] == pytest.approx(delay, rel=0.05), edge
