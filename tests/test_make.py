import ast
import os
import shutil
import subprocess

import pytest

from fidra.rules import ROOT

BUILT = ["build/gds", "build/lef", "build/tech", "build/rules", "build/extracted", "build/lib", "build/verilog", "build/block"]
UPSTREAM = ["fidra.layout.build", "signoff extract", "fidra.char", "openroad"]


def variable(name):
    result = subprocess.run(["make", "-s", "--no-print-directory", f"--eval=show: ; @echo $({name})", "show"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return set(result.stdout.split())


def module(name):
    path = ROOT / (name.replace(".", "/") + ".py")
    return path if path.is_file() else ROOT / name.replace(".", "/") / "__init__.py"


def imported(paths):
    """Every file of the fidra package that the given files import, themselves and their packages included."""
    seen, waiting = set(), list(paths)
    while waiting:
        path = waiting.pop()
        if path in seen:
            continue
        seen.add(path)
        for node in ast.walk(ast.parse(path.read_text())):
            names = []
            if isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom) and node.module:
                names = [node.module] + [f"{node.module}.{alias.name}" for alias in node.names]
            for name in names:
                parts = name.split(".")
                for end in range(1, len(parts) + 1):
                    found = module(".".join(parts[:end]))
                    if parts[0] == "fidra" and found.is_file():
                        waiting.append(found)
    return {str(path.relative_to(ROOT)) for path in seen}


# PREREQUISITES BY STAGE

def test_the_layout_depends_on_what_the_generators_import():
    generators = [ROOT / "fidra" / "layout" / "build.py", *sorted((ROOT / "cells").glob("*/layout.py"))]
    found = {name for name in imported(generators) if name.startswith("fidra/")}
    assert variable("LAYOUT_SOURCES") - {"rules/sg13g2.yaml", "rules/fidra.yaml"} == found


def test_the_liberty_depends_on_what_the_characteriser_imports():
    assert variable("CHAR_SOURCES") == imported([ROOT / "fidra" / "char" / "__main__.py"])


def test_the_verilog_depends_on_what_its_writer_imports():
    assert variable("VERILOG_SOURCES") == imported([ROOT / "fidra" / "verilog.py"])


# LAYERS OF MODULES

def test_no_module_of_the_characteriser_imports_a_bench():
    for path in sorted((ROOT / "fidra" / "char").glob("*.py")):
        assert not [name for name in imported([path]) if name.startswith("fidra/bench/")], path


def test_no_bench_takes_its_netlist_or_waveform_reading_from_the_characteriser():
    reading = {"read_data", "crossing", "level_at", "integral", "subcircuit", "nodes", "read_description"}
    for path in sorted((ROOT / "fidra" / "bench").glob("*.py")):
        taken = {alias.name for node in ast.walk(ast.parse(path.read_text())) if isinstance(node, ast.ImportFrom)
                 and (node.module or "").startswith("fidra.char") for alias in node.names}
        assert not taken & reading, path


# PLANS ON A BUILT COPY

@pytest.fixture
def built(tmp_path):
    """A copy of the tracked files and the built views, each with its time, on which make has nothing left to do."""
    copy = tmp_path / "copy"
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        if (ROOT / name).is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, copy / name)
    for name in BUILT:
        assert (ROOT / name).is_dir(), f"{ROOT / name} is missing; run make first"
        shutil.copytree(ROOT / name, copy / name, copy_function=shutil.copy2)
    os.symlink(ROOT / ".venv", copy / ".venv")
    if (ROOT / "build" / "tools").is_dir():
        os.symlink(ROOT / "build" / "tools", copy / "build" / "tools")
    status = subprocess.run(["make", "-q", "all"], cwd=copy, capture_output=True, text=True)
    assert status.returncode == 0, "the build is not up to date; run make first"
    return copy


def plan(copy, touched):
    os.utime(copy / touched)
    result = subprocess.run(["make", "-n", "all", "qa"], cwd=copy, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_an_edit_to_the_qa_script_rebuilds_nothing_upstream(built):
    found = plan(built, "fidra/qa/hardening.py")
    assert "fidra.qa.hardening" in found
    assert [step for step in UPSTREAM if step in found] == []


@pytest.mark.parametrize("bench", ["fidra/bench/window.py", "fidra/bench/common.py", "fidra/bench/dpulse.py"])
def test_an_edit_to_a_bench_rebuilds_nothing_upstream(built, bench):
    assert [step for step in UPSTREAM if step in plan(built, bench)] == []


@pytest.mark.parametrize("touched, stage", [("fidra/layout/voter.py", "fidra.layout.build"), ("fidra/reading.py", "fidra.layout.build"),
                                            ("fidra/char/logic.py", "fidra.char"), ("fidra/spice.py", "fidra.char"),
                                            ("cells/fidra_maj3_1/fidra_maj3_1.cdl", "signoff extract"),
                                            ("block/flow.tcl", "openroad"), ("block/sr8/sr8.v", "openroad"),
                                            ("block/merge.py", "block/merge.py")])
def test_an_edit_to_a_stage_rebuilds_it(built, touched, stage):
    assert stage in plan(built, touched)
