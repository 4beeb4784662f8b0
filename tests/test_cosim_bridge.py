"""Icarus bridge beside the ngspice on PATH"""

import os
import shutil

import pytest

from crissa import cosim

NODES = dict(ref_clk="ref", div4_clk="div4", phase_ok="ok", sspd_en="sspd", helper_en="helper", locked="lock")


def fake_ngspice(prefix, with_bridge=True):
    """An ngspice that does nothing, under prefix/bin, with or without prefix/lib/ngspice/ivlng.so."""
    program = prefix / "bin" / "ngspice"
    program.parent.mkdir(parents=True)
    program.write_text("#!/bin/sh\nexit 0\n")
    program.chmod(0o755)
    library = prefix / "lib" / "ngspice" / "ivlng.so"
    if with_bridge:
        library.parent.mkdir(parents=True)
        library.write_bytes(b"\x7fELF")
    return program, library


def test_finds_bridge_beside_ngspice(tmp_path, monkeypatch):
    print("looking for the bridge beside a fake ngspice in a temporary prefix")
    program, library = fake_ngspice(tmp_path / "tools")
    monkeypatch.setenv("PATH", str(program.parent))
    assert cosim.bridge() == library


def test_takes_the_first_ngspice_on_path(tmp_path, monkeypatch):
    print("looking for the bridge with two fake ngspice prefixes, in both orders on PATH")
    first, first_library = fake_ngspice(tmp_path / "first")
    second, second_library = fake_ngspice(tmp_path / "second")
    monkeypatch.setenv("PATH", os.pathsep.join([str(first.parent), str(second.parent)]))
    assert cosim.bridge() == first_library
    monkeypatch.setenv("PATH", os.pathsep.join([str(second.parent), str(first.parent)]))
    assert cosim.bridge() == second_library


def test_follows_a_linked_ngspice(tmp_path, monkeypatch):
    print("looking for the bridge beside the target of a linked ngspice")
    program, library = fake_ngspice(tmp_path / "install")
    links = tmp_path / "links" / "bin"
    links.mkdir(parents=True)
    (links / "ngspice").symlink_to(program)
    monkeypatch.setenv("PATH", str(links))
    assert cosim.bridge() == library


def test_missing_bridge_fails(tmp_path, monkeypatch):
    print("looking for the bridge beside a fake ngspice that has none")
    program, library = fake_ngspice(tmp_path / "tools", with_bridge=False)
    monkeypatch.setenv("PATH", str(program.parent))
    with pytest.raises(cosim.CosimError, match="ivlng.so"):
        cosim.bridge()


def test_folder_named_as_bridge_fails(tmp_path, monkeypatch):
    print("looking for the bridge where a folder stands in its place")
    program, library = fake_ngspice(tmp_path / "tools", with_bridge=False)
    library.mkdir(parents=True)
    monkeypatch.setenv("PATH", str(program.parent))
    with pytest.raises(cosim.CosimError, match="ivlng.so"):
        cosim.bridge()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    print("looking for the bridge with no ngspice on PATH")
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(cosim.CosimError, match="not on PATH"):
        cosim.bridge()


def test_lock_logic_names_the_found_bridge(tmp_path, monkeypatch):
    print("compiling the lock logic with a fake ngspice first on PATH")
    compiler = shutil.which("iverilog")
    assert compiler, "iverilog is not installed"
    program, library = fake_ngspice(tmp_path / "tools")
    monkeypatch.setenv("PATH", os.pathsep.join([str(program.parent), os.path.dirname(compiler)]))
    lines = cosim.lock_logic(tmp_path / "logic", 12, 0.7, NODES)
    assert f'simulation="{library.with_suffix("")}"' in "\n".join(lines)


def test_lock_logic_without_bridge_fails(tmp_path, monkeypatch):
    print("compiling the lock logic beside a fake ngspice that has no bridge")
    program, library = fake_ngspice(tmp_path / "tools", with_bridge=False)
    monkeypatch.setenv("PATH", str(program.parent))
    with pytest.raises(cosim.CosimError, match="ivlng.so"):
        cosim.lock_logic(tmp_path / "logic", 12, 0.7, NODES)
    assert not (tmp_path / "logic" / "crissa_lock").exists()


def test_lock_logic_refuses_a_bridge_path_with_capitals(tmp_path, monkeypatch):
    print("compiling the lock logic beside a fake ngspice whose prefix has capitals")
    program, library = fake_ngspice(tmp_path / "Tools")
    monkeypatch.setenv("PATH", str(program.parent))
    with pytest.raises(cosim.CosimError, match="lower the case"):
        cosim.lock_logic(tmp_path / "logic", 12, 0.7, NODES)
