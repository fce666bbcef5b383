"""The sampler group's layout script: every port labelled once on metal in the top
cell, and one cell a subcircuit of the schematic."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import samplers  # noqa: E402  (needs gdstk and KLayout's module; missing, the test fails)


def _ports(text, name):
    m = re.search(rf"^\.subckt\s+{name}\s+(.*?)$((?:\n\+.*$)*)", text, re.M)
    assert m, name
    return (m.group(1) + " " + m.group(2).replace("+", " ")).split()


@pytest.fixture(scope="module")
def top():
    return samplers.samplers()


def test_every_port_labelled_on_metal(top):
    ports = _ports((ROOT / "lane" / "samplers.sp").read_text(), "samplers")
    metals = {m[0] for m in samplers.METALS}
    labels = [lb for lb in top.labels if lb.layer in metals and lb.texttype == samplers.LABEL]
    names = [lb.text for lb in labels]
    assert sorted(set(names)) == sorted(ports)
    assert len(names) == len(ports)


def test_one_cell_a_subcircuit(top):
    text = (ROOT / "lane" / "samplers.sp").read_text()
    subckts = set(re.findall(r"^\.subckt\s+(\w+)", text, re.M))
    drawn = {c.name for c in top.dependencies(True)} | {top.name}
    assert {"sampler_mux", "sampler_bias", "sampler_pre", "sampler_lim2", "sampler_lim3",
            "sampler_sa", "sampler_sr", "sampler_slice", "samplers"} <= drawn
    assert drawn & subckts == {"sampler_mux", "sampler_bias", "sampler_pre", "sampler_lim2",
                               "sampler_lim3", "sampler_sa", "sampler_sr", "sampler_slice", "samplers"}
