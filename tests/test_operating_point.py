import pytest

from coda_ramp import operating_point

NETLIST = """
.subckt inner a b vss
xm1 a b vss vss sg13_lv_nmos w=1u l=1u
xr1 a b vss rppd w=1u l=2u
.ends
.subckt outer a b vdd vss
xm2 a b vdd vdd sg13_lv_pmos w=2u l=1u ng=2
xin a b vss inner
xbuf a b vdd vss sg13g2_buf_2
.ends
.subckt sg13g2_buf_2 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=640.00n l=130.00n
.ends
"""


def test_every_mos_of_a_block_is_found_with_its_block():
    cells = operating_point.subcircuits(NETLIST)
    top = operating_point.subcircuits(".subckt top\nxdut a b vdd 0 outer\nxm0 a b 0 0 sg13_lv_nmos w=1u l=1u\n.ends\n")["top"]
    found = operating_point.devices(top, cells)
    assert found == [("outer", "xdut.xm2", "pmos"), ("inner", "xdut.xin.xm1", "nmos")]


def printed(path, ids=2.5e-6, vgt=0.1, vds=0.2, vsat=0.05, gm=3.5e-5, kind="pmos"):
    values = dict(ids=ids, vgt=vgt, vds=vds, vsat=vsat, gm=gm)
    return "\n".join(f"@n.{path}.nsg13_lv_{kind}[{name}] = {value:.6e}" for name, value in values.items())


def test_values_become_rows_in_microamps_and_millivolts():
    text = printed("xdut.xm2", ids=-2.5e-6) + "\n" + printed("xdut.xin.xm1", vsat=-0.02, kind="nmos")
    values = operating_point.read_values(text, ["xdut.xm2", "xdut.xin.xm1"])
    rows = operating_point.table([("outer", "xdut.xm2", "pmos"), ("inner", "xdut.xin.xm1", "nmos")], values)
    assert rows[0][3] == pytest.approx(2.5)
    assert rows[0][4] == pytest.approx(100.0)
    assert rows[0][7] == pytest.approx(14.0)
    assert rows[1][6] == pytest.approx(-20.0)
    assert len(operating_point.format_table(rows)) == 3


def test_a_missing_parameter_or_device_fails():
    text = printed("xdut.xm2")
    with pytest.raises(ValueError):
        operating_point.read_values(text.replace("[gm]", "[gx]"), ["xdut.xm2"])
    with pytest.raises(ValueError):
        operating_point.read_values(text, ["xdut.xm2", "xdut.xin.xm1"])


def test_main_fails_outside_a_run(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert operating_point.main() != 0
