import os
import re
import subprocess
import sys

import pytest

from fidra import corners
from fidra.bench import common, skew, tau
from fidra.rules import ROOT

CELL = "fidra_dly_1"
TYPICAL = "typ_1p20V_25C"
LIMITS = ROOT / "signoff" / "fidra.limits.toml"
FIGURES = ("tau_ps", "rise_ps", "fall_ps")


@pytest.fixture(autouse=True)
def outside(monkeypatch):
    for name in [name for name in os.environ if name.startswith("SIGNOFF_")]:
        monkeypatch.delenv(name)


@pytest.fixture(scope="module")
def extracted():
    path = ROOT / "build" / "extracted" / f"{CELL}.spice"
    assert path.is_file(), f"{path} is missing; run make extracted"
    return path


def typical():
    return next(corner for corner in corners.read(LIMITS) if corner.name == TYPICAL)


def refused(capsys, argv):
    assert tau.main(argv) == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith("tau: ") and "\n" not in error
    return error


# ALONE AND UNDER SIGNOFF

def test_the_bench_alone_gives_the_figures_of_signoff(extracted):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    alone = subprocess.run([sys.executable, "-m", "fidra.bench.tau", CELL, "--corner", TYPICAL], cwd=ROOT, env=environment,
                           capture_output=True, text=True)
    assert alone.returncode == 0, alone.stdout + alone.stderr
    ours = dict(re.findall(r"^(\w+) = (\S+)$", alone.stdout, re.M))

    signoff = subprocess.run(["signoff", "sim", "signoff/fidra.toml", "tau", "--corner", TYPICAL], cwd=ROOT,
                             capture_output=True, text=True)
    assert signoff.returncode == 0, signoff.stdout + signoff.stderr
    line = re.search(rf"^tau {TYPICAL}: (.*)$", signoff.stdout, re.M)
    assert line, signoff.stdout
    theirs = dict(re.findall(r"(\w+)=([^,\s]+)", line.group(1)))

    assert set(ours) == set(FIGURES)
    assert {name: ours[name] for name in FIGURES} == {name: theirs[name] for name in FIGURES}


# SETTINGS FROM THE CORNER

def test_the_corner_gives_every_setting(extracted):
    args = common.settings("tau", "", [CELL, "--corner", TYPICAL])
    folder = ROOT / "build" / "bench" / "tau" / CELL / TYPICAL
    assert (args.netlist, args.dir, args.header, args.vdd) == (str(extracted), str(folder), str(folder / "header.spice"), 1.2)
    assert (folder / "header.spice").read_text() == typical().header()


def test_a_library_bench_takes_the_corner_liberty(tmp_path):
    args = common.library_settings("window", "", [CELL, "--corner", TYPICAL, "--netlist", "cell.spice", "--dir", str(tmp_path)])
    assert args.lib == ROOT / "lib" / f"fidra_{TYPICAL}.lib"


def test_the_skew_bench_takes_the_temperature_given(tmp_path):
    args = common.settings("skew", "", ["fidra_celem_1", "--corner", TYPICAL, "--temp", "-40", "--netlist", "cell.spice",
                                        "--dir", str(tmp_path)], temperature=True)
    # The corner's header keeps the corner's temperature, and the bench's swapped headers take the one given.
    swapped = skew.swap((tmp_path / "header.spice").read_text(), "fs", args.temp)
    assert args.temp == -40
    assert re.findall(r"^\.temp.*$", swapped, re.M) == [".temp -40"] and " mos_fs\n" in swapped


def test_the_skew_bench_keeps_the_header_temperature_when_none_is_given():
    swapped = skew.swap(typical().header(), "sf")
    assert re.findall(r"^\.temp.*$", swapped, re.M) == [".temp 25"]


# SIGNOFF'S ENVIRONMENT WINS

def test_a_signoff_setting_wins_over_the_corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "signoff.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    args = common.settings("tau", "", [CELL, "--corner", TYPICAL, "--dir", str(tmp_path)])
    assert (args.netlist, args.vdd, args.header) == (str(tmp_path / "signoff.spice"), 1.0, str(tmp_path / "header.spice"))
    assert ".param vdd=1.2" in (tmp_path / "header.spice").read_text()


def test_signoff_header_and_folder_win_over_the_corner(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "signoff_header.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    args = common.settings("tau", "", [CELL, "--corner", TYPICAL, "--netlist", "cell.spice"])
    assert (args.header, args.dir) == (str(tmp_path / "signoff_header.spice"), str(tmp_path / "signoff"))
    assert not (tmp_path / "signoff" / "header.spice").exists()


def test_signoff_corner_wins_for_the_liberty(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_1p08V_125C")
    args = common.library_settings("window", "", [CELL, "--corner", TYPICAL, "--netlist", "cell.spice", "--dir", str(tmp_path)])
    assert args.lib == ROOT / "lib" / "fidra_slow_1p08V_125C.lib"


def test_an_option_wins_over_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    args = common.settings("tau", "", [CELL, "--corner", TYPICAL, "--netlist", "cell.spice", "--dir", str(tmp_path), "--vdd", "1.1"])
    assert args.vdd == 1.1


# REFUSALS

def test_an_unknown_corner_fails(tmp_path, capsys):
    known = ", ".join(corner.name for corner in corners.read(LIMITS))
    error = refused(capsys, [CELL, "--corner", "nokit_corner", "--dir", str(tmp_path)])
    assert f"has no corner nokit_corner, only {known}" in error


def test_a_missing_extracted_netlist_fails(tmp_path, capsys):
    error = refused(capsys, ["fidra_none_1", "--corner", TYPICAL, "--dir", str(tmp_path)])
    assert f"the extracted netlist {ROOT / 'build' / 'extracted' / 'fidra_none_1.spice'} is missing" in error
    assert "make extracted" in error


def test_a_corner_with_no_limits_file_fails(tmp_path, capsys):
    error = refused(capsys, [CELL, "--corner", TYPICAL, "--limits", str(tmp_path / "absent.toml"), "--dir", str(tmp_path)])
    assert f"the limits file {tmp_path / 'absent.toml'} is missing" in error


@pytest.mark.parametrize("entry", ['name = "nokit_corner"\nprocess = "tt"\ntemp = 25\n',
                                   'name = "nokit_corner"\nprocess = "tt"\nvdd = "high"\ntemp = 25\n'])
def test_a_garbled_corner_fails(tmp_path, capsys, entry):
    limits = tmp_path / "limits.toml"
    limits.write_text(f"[[corner]]\n{entry}")
    error = refused(capsys, [CELL, "--corner", "nokit_corner", "--limits", str(limits), "--dir", str(tmp_path)])
    assert "a corner needs name, process, vdd and temp" in error


def test_a_garbled_temperature_fails(capsys):
    assert skew.main(["fidra_celem_1", "--corner", TYPICAL, "--temp", "cold"]) == 1
    assert "keeper_skew: the temperature 'cold' is not a number" in capsys.readouterr().err


def test_no_corner_outside_signoff_fails(capsys):
    assert "no netlist, header, dir, vdd given or set by signoff, and no --corner named" in refused(capsys, [CELL])
