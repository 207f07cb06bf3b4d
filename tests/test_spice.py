# ------------------------------------------------------------------------------
# test_spice.py : raw files and the two-pass operating point
# ------------------------------------------------------------------------------

import pytest

from rathmo import spice

RAW = """Title: divider
Date: Wed Dec 23 07:07:49  2026
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(top)\tvoltage
\t1\tv(mid)\tvoltage
\t2\ti(vtop)\tcurrent
Values:
 0\t1.800000000000000e+00
\t9.000000000000000e-01
\t-9.000000000000000e-10
"""

DIVIDER = """divider
Vtop top 0 1.8
R1 top mid 1g
R2 mid 0 1g
.control
op
echo "mid_v = $&v(mid)"
.endc
.end
"""


def test_raw_values(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW)
    assert spice.read_raw(path) == {"v(top)": 1.8, "v(mid)": 0.9, "i(vtop)": -9e-10}


def test_raw_with_missing_values(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text(RAW.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(spice.SimulationError):
        spice.read_raw(path)


def test_nodesets_before_control(tmp_path):
    deck = spice.with_nodesets(DIVIDER, tmp_path, "divider")
    head, control = deck.split(".control", 1)
    assert ".nodeset v(mid)=0.9\n" in head
    assert ".nodeset" not in control
    assert spice.figures(spice.run(deck, tmp_path, "divider"))["mid_v"] == pytest.approx(0.9)
