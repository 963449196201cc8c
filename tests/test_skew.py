import os
import re
import shutil
import subprocess

import pytest

from fidra import reading, spice
from fidra.bench import skew
from fidra.rules import ROOT
from waves import ramp

CASES = ROOT / "tests" / "cases" / "skew"
VDD = 1.2


# SYNTHETIC WAVEFORMS

def waveforms(delays, stall=None):
    """Times, A, B and Y as the bench sees them; delays (s) for the four completing edges in EDGES order."""
    times = [index * 1e-12 for index in range(int((skew.START + len(skew.EDGES) * skew.PHASE) / 1e-12))]
    full = skew.SLEW / 0.6
    inputs = {"A": [0.0] * len(times), "B": [0.0] * len(times)}
    y = [0.0] * len(times)
    levels, output, completing = {"A": 0, "B": 0}, 0, iter(delays)
    for index, (pin, value, completes) in enumerate(skew.EDGES):
        start = skew.START + index * skew.PHASE
        edge = ramp(times, start, full, levels[pin] * VDD, value * VDD)
        inputs[pin] = [edge[i] if times[i] >= start else inputs[pin][i] for i in range(len(times))]
        levels[pin] = value
        if completes:
            middle = start + full / 2 + next(completing)
            high = VDD * (stall if stall is not None and value else 1)
            edge = ramp(times, middle - 10e-12, 20e-12, output * VDD, value * high)
            y = [edge[i] if times[i] >= start else y[i] for i in range(len(times))]
            output = value
    return times, inputs["A"], inputs["B"], y


# WORST EDGE

def test_worst_picks_the_slower_rise():
    found = skew.measure(*waveforms([420e-12, 300e-12, 410e-12, 290e-12]), VDD)
    assert [round(r["delay"] * 1e12) for r in found] == [420, 300, 410, 290]
    assert skew.worst(found)["edge"] == "rise" and skew.worst(found)["input"] == "B"


def test_worst_picks_the_slower_fall():
    found = skew.measure(*waveforms([300e-12, 420e-12, 290e-12, 430e-12]), VDD)
    slowest = skew.worst(found)
    assert (slowest["edge"], slowest["input"], round(slowest["delay"] * 1e12)) == ("fall", "A", 430)


def test_no_delay_is_an_error():
    with pytest.raises(skew.SkewError, match="no delay"):
        skew.worst([])


# LIMIT AND STALL

def test_a_delay_just_over_the_limit_is_printed_over_it():
    assert skew.picoseconds(600.004e-12) == 600.01
    assert skew.picoseconds(600.0e-12) == 600.0


def test_an_output_that_stalls_at_30_percent_fails_the_run():
    with pytest.raises(skew.SkewError, match="stalls at 30 %"):
        skew.measure(*waveforms([300e-12] * 4, stall=0.3), VDD)


def test_an_output_that_stalls_just_short_of_90_percent_fails_the_run():
    with pytest.raises(skew.SkewError, match="stalls at 89 %"):
        skew.measure(*waveforms([300e-12] * 4, stall=0.89), VDD)


# BAD INPUTS

def test_a_missing_fs_section_fails(tmp_path):
    library = tmp_path / "cornerMOSlv.lib"
    shutil.copy(CASES / "device_sections.lib", library)
    with pytest.raises(skew.SkewError, match="no section mos_fs"):
        skew.swap(f".lib {library} mos_tt\n.temp 25\n", "fs")


def test_a_header_with_no_device_section_fails():
    with pytest.raises(skew.SkewError, match="no MOS device section"):
        skew.swap(".temp 25\n.param vdd=1.2\n", "fs")


def test_a_missing_device_library_fails(tmp_path):
    with pytest.raises(skew.SkewError, match="is missing"):
        skew.swap(f".lib {tmp_path / 'cornerMOSlv.lib'} mos_tt\n", "fs")


@pytest.mark.parametrize("case, message", [("celem_no_ends.spice", "no .ends"), ("celem_wrong_ports.spice", "has ports A B Y VDD,"),
                                           ("device_sections.lib", "no subcircuit fidra_celem_1"), ("absent.spice", "is missing")])
def test_a_garbled_netlist_fails(case, message):
    with pytest.raises(reading.ReadError, match=re.escape(message)):
        skew.ports(CASES / case, "fidra_celem_1")


def test_the_bench_without_signoff_settings_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert skew.main(["fidra_celem_1"]) == 1
    assert "no netlist, header, dir, vdd given" in capsys.readouterr().err


# NGSPICE RUNS

def test_a_log_that_lost_its_osdi_models_fails():
    log = "Error opening osdi lib \"x/psp103.osdi\"\nError: Library x/psp103.osdi couldn't be loaded!\n"
    assert len(spice.problems(log)) == 2
    assert spice.problems("Warning: Model issue on line 232 :\nUnknown model type psp103va - ignored\n")
    assert not spice.problems("Circuit: * keeper skew\nNo. of Data Rows : 6601\n")


def test_an_ngspice_error_fails_the_run(tmp_path):
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run("* broken\nX1 a b nothing\n.tran 1p 10p\n.end\n", tmp_path, "broken")


def test_ngspice_missing_from_path_fails_the_run(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run("* nothing\n.end\n", tmp_path / "run", "nothing")


def test_the_run_folder_loads_the_kit_models_on_one_thread(tmp_path):
    spice.spiceinit(tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    osdi = spice.kit_root() / "libs.tech" / "ngspice" / "osdi"
    assert lines == [f"osdi '{osdi / name}'" for name in spice.OSDI] + ["set num_threads=1"]
    assert spice.environment()["PDK"] == "ihp-sg13g2"


def test_no_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.spiceinit(tmp_path)


# SECOND SIMULATION

@pytest.fixture(scope="module")
def extracted():
    path = ROOT / "build" / "extracted" / "fidra_celem_1.spice"
    assert path.is_file(), f"{path} is missing; run make extracted"
    return path


def models():
    return spice.kit_root() / "libs.tech" / "ngspice" / "models"


def bench_at_typical(extracted, folder):
    header = folder / "header.spice"
    folder.mkdir(parents=True, exist_ok=True)
    header.write_text((CASES / "header.spice").read_text().format(models=models()))
    return {(r["edge"], r["input"]): r["delay"] for r in skew.bench("fidra_celem_1", extracted, header, folder, VDD, sections=("tt",))}


@pytest.fixture(scope="module")
def typical(extracted, tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK", "ihp-sg13g2")
        return bench_at_typical(extracted, tmp_path_factory.mktemp("typical"))


def test_the_bench_agrees_with_a_plain_deck(extracted, typical, tmp_path):
    ours = typical
    plain = tmp_path / "plain"
    plain.mkdir()
    shutil.copy(spice.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", plain / ".spiceinit")
    (plain / "plain.sp").write_text((CASES / "plain.sp").read_text().format(models=models(), netlist=extracted))
    result = subprocess.run(["ngspice", "-b", "plain.sp"], cwd=plain, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    measured = dict(re.findall(r"^(\w+)\s*=\s*([-0-9.e+]+)", result.stdout, re.M))
    theirs = {(edge, pin.upper()): float(measured[f"{edge}_{pin}"]) for edge in ("rise", "fall") for pin in ("a", "b")}
    assert set(ours) == set(theirs)
    for key, delay in theirs.items():
        assert ours[key] == pytest.approx(delay, rel=0.05), key


def test_another_pdk_in_the_environment_gives_the_same_delays(extracted, typical, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    assert bench_at_typical(extracted, tmp_path / "sky130A") == typical


# DECK

def test_the_deck_steps_5_ps_at_most():
    text = skew.deck("fidra_celem_1", ["A", "B", "Y", "VDD", "VSS"], "cell.spice", "header.spice", VDD, "data.txt")
    tran = next(line.split() for line in text.splitlines() if line.startswith(".tran "))
    assert (tran[1], tran[4]) == ("5p", "5p")
