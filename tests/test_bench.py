import pytest

from lna import bench


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))


def placed_sources(text):
    return [line.split()[2] for line in text.splitlines() if line.startswith("xibias ")]


def test_mirror_by_default(signoff_env):
    assert placed_sources(bench.deck("title", "", "")) == ["ibias_source"]


def test_documented_source_replaces_the_mirror(signoff_env):
    text = bench.deck("title", "", "", ibias="ibias_documented")
    assert placed_sources(text) == ["ibias_documented"]


def test_block_stimulus_takes_the_source_too(signoff_env):
    text = bench.deck("title", "", "", stimulus=bench.BIAS_AND_TRIM, ibias="ibias_documented")
    assert placed_sources(text) == ["ibias_documented"]


def test_stimulus_without_a_source_fails(signoff_env):
    with pytest.raises(ValueError):
        bench.deck("title", "", "", stimulus="vdd vdd 0 1.8\n", ibias="ibias_documented")


def test_both_sources_are_defined():
    text = (bench.ROOT / "benches" / "ibias.sp").read_text()
    assert ".subckt ibias_source ibias" in text
    assert ".subckt ibias_documented ibias" in text
