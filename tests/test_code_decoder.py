"""The benches' stand-in for the logic's gain-code decoder, run in ngspice."""

import re
import subprocess

import pytest

from spice import code_decoder

SUPPLY = 1.8
NODES = " ".join(f"sel{code}" for code in reversed(range(32))) + " " + \
    " ".join(f"selb{code}" for code in reversed(range(32)))


def select_levels(tmp_path, code, enable):
    netlist = tmp_path / "code_decoder.spice"
    netlist.write_text("\n".join(code_decoder.decoder()) + "\n")
    sources = "\n".join(f"vcode{bit} code{bit} 0 {SUPPLY * (code >> bit & 1)}" for bit in range(5))
    deck = tmp_path / "deck.sp"
    deck.write_text(f"""* decoder levels
.param vdd={SUPPLY}
.include {netlist}
vdd vdd 0 {{vdd}}
ven en 0 {SUPPLY * enable}
{sources}
xdecoder vdd 0 en code4 code3 code2 code1 code0
+ {NODES} code_decoder
.control
op
print {" ".join(f"v({node})" for node in NODES.split())}
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    levels = dict(re.findall(r"^v\((\w+)\)\s*=\s*(\S+)", done.stdout, re.MULTILINE))
    assert len(levels) == 64, done.stdout
    return {node: float(value) for node, value in levels.items()}


@pytest.mark.parametrize("code", [0, 21, 26, 31])
def test_one_select_line_per_code(tmp_path, code):
    levels = select_levels(tmp_path, code, enable=1)
    for index in range(32):
        expected = SUPPLY if index == code else 0.0
        assert levels[f"sel{index}"] == pytest.approx(expected, abs=1e-9), index
        assert levels[f"selb{index}"] == pytest.approx(SUPPLY - expected, abs=1e-9), index


def test_every_tap_off_with_en_low(tmp_path):
    levels = select_levels(tmp_path, 21, enable=0)
    assert all(levels[f"sel{index}"] == pytest.approx(0.0, abs=1e-9) for index in range(32))
    assert all(levels[f"selb{index}"] == pytest.approx(SUPPLY, abs=1e-9) for index in range(32))
