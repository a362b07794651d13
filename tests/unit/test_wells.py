# ----------------------------------------------------------------------------
# test_wells.py   input-well junctions added to an extracted netlist
# ----------------------------------------------------------------------------

import pytest

from twlayout import wells

NETLIST = """* tw_core, extracted by Magic
.subckt tw_core VDD VSS INP INN IBN CLK PD OUT
X0 a INP b VDD sg13_lv_pmos w=1u l=1u
Cw0 INP VSS 1e-15
.ends
"""

# 100 um2 and 40 um give 7.01 + 18.84 fF, 50 um2 and 32 um 3.505 + 15.072 fF
RECORD = """# unit net area_um2 perimeter_um
XA INP 100 40
XB INN 50 32
"""


def capacitors(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Cwell_"):
            found[fields[0]] = (fields[1], fields[2], float(fields[3]))
    return found


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


# ---------------------------------------------------------------- known answers

def test_known_wells_give_known_capacitors():
    text = wells.add_wells(NETLIST, wells.read_record(RECORD))
    found = capacitors(text)
    assert set(found) == {"Cwell_XA", "Cwell_XB"}
    assert found["Cwell_XA"][:2] == ("INP", "VSS")
    assert found["Cwell_XB"][:2] == ("INN", "VSS")
    assert found["Cwell_XA"][2] == pytest.approx(25.85e-15, rel=1e-4)
    assert found["Cwell_XB"][2] == pytest.approx(18.577e-15, rel=1e-4)


def test_capacitors_stand_inside_the_subcircuit_and_keep_the_rest():
    text = wells.add_wells(NETLIST, wells.read_record(RECORD))
    lines = text.splitlines()
    ends = lines.index(".ends")
    assert all(lines.index(line) < ends for line in lines if line.startswith("Cwell_"))
    for line in NETLIST.splitlines():
        assert line in lines


def test_command_writes_the_netlist_and_prints_each_well(tmp_path, capsys):
    output = tmp_path / "wells.spice"
    code = wells.main([write(tmp_path, "x.spice", NETLIST), write(tmp_path, "r.txt", RECORD), "-o", str(output)])
    assert code == 0
    assert set(capacitors(output.read_text())) == {"Cwell_XA", "Cwell_XB"}
    assert capsys.readouterr().out.split("\n")[:2] == ["XA INP 25.85 fF", "XB INN 18.58 fF"]


# ---------------------------------------------------------------- inputs that must fail

@pytest.mark.parametrize("record", [
    "",
    "# only a comment\n",
    "XA INP 100\n",
    "XA INP 100 40 extra\n",
    "XA INP hundred 40\n",
    "XA INP -100 40\n",
    "XA INP 100 0\n",
    "XA INP nan 40\n",
    "XA INP 100 30\n",
    "XA INP 100 40\nXA INN 100 40\n",
])
def test_missing_or_garbled_record_fails(record):
    with pytest.raises(wells.WellError):
        wells.read_record(record)


@pytest.mark.parametrize("netlist", [
    "* no subcircuit\nX0 a b c d sg13_lv_pmos\n",
    ".subckt\n.ends\n",
    ".subckt tw_core VDD VSS INP INN\nC0 INP VSS 1f\n",
    ".subckt tw_core VDD VSS INP\nC0 INP VSS 1f\n.ends\n",
    ".subckt tw_core VDD INP INN\nC0 INP VDD 1f\n.ends\n",
])
def test_netlist_without_its_subcircuit_or_ports_fails(netlist):
    with pytest.raises(wells.WellError):
        wells.add_wells(netlist, wells.read_record(RECORD))


def test_command_fails_and_writes_nothing_on_a_missing_record(tmp_path, capsys):
    output = tmp_path / "wells.spice"
    code = wells.main([write(tmp_path, "x.spice", NETLIST), str(tmp_path / "none.txt"), "-o", str(output)])
    assert code == 2
    assert not output.exists()
    assert "cannot read" in capsys.readouterr().err


def test_command_fails_and_writes_nothing_on_a_garbled_record(tmp_path):
    output = tmp_path / "wells.spice"
    code = wells.main([write(tmp_path, "x.spice", NETLIST), write(tmp_path, "r.txt", "XA INP 100 forty\n"),
                       "-o", str(output)])
    assert code == 2
    assert not output.exists()
