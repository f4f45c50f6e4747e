# SWSOA warning parser tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import swsoa  # noqa: E402

NETLIST = """\
Xdut in out vdd 0 top
.subckt top in out vdd vss
XDRV in d1 vg vss driver
XCORE d1 g2 vdd vss core
.ends top
.subckt driver in out vg vss
XM1_1 out in vss vss sg13_hv_nmos w=100u l=0.45u ng=10
.ends driver
.subckt core d2 g2 vdd vss
X2 vss g2 d2 vss sg13_hv_nmos w=0.0001 l=0.45u ng=10
X71 d2 g2 vss vss sg13_hv_nmos w=0.0001 l=0.45u ng=10
X33 xdet_sd xdet_gd vdd vss sg13_hv_nmos w=8e-05 l=0.45u ng=8
X6 vdd xdet_gr xdet_sr vss sg13_hv_nmos w=8e-05 l=0.45u ng=8
+ pre_layout=0
X73 xbias_q1 vg2 iqleg vss sg13_hv_nmos w=1e-05 l=0.45u ng=1
.ends core
"""

OP = """\
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
Note: Starting dynamic gmin stepping
OSDI(debug) n.xdut.xcore.x71.nsg13_hv_nmos: PSP103VA: Vds=1.2e+06 has exceeded Vds_max=3
Note: Dynamic gmin stepping completed
"""

TRANSIENT = """\
Initial Transient Solution
--------------------------
xdut.d1                                    1.8
OSDI(debug) n.xdut.xcore.x71.nsg13_hv_nmos: PSP103VA: Vds=3.5 has exceeded Vds_max=3
OSDI(debug) n.xdut.xcore.x71.nsg13_hv_nmos: PSP103VA: Vds=4.1 has exceeded Vds_max=3
OSDI(debug) n.xdut.xcore.x2.nsg13_hv_nmos: PSP103VA: Vgs=-3.9 has exceeded Vgs_max=3
OSDI(debug) n.xdut.xcore.x2.nsg13_hv_nmos: PSP103VA: Vsb=3.2 has exceeded Vsb_max=1.6
OSDI(debug) n.xdut.xdrv.xm1_1.nsg13_hv_nmos: PSP103VA: Vgd=3.1 has exceeded Vgd_max=3
OSDI(debug) n.xdut.xcore.x33.nsg13_hv_nmos: PSP103VA: Vsb=1.98 has exceeded Vsb_max=1.6
OSDI(debug) n.xdut.xcore.x6.nsg13_hv_nmos: PSP103VA: Vsb=1.7 has exceeded Vsb_max=1.6
OSDI(debug) n.xdut.xcore.x73.nsg13_hv_nmos: PSP103VA: Vsb=2.03 has exceeded Vsb_max=1.6
OSDI(debug) n.xdut.xis.xrf.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax
OSDI(debug) n.xdut.xis.xrf.nr1: WARNING: V(i2,c) voltage is greater than specified by vmax
OSDI(debug) n.xdut.xcore.x335.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax
"""


def parse(text):
    counts, worst, transients, _ = swsoa.parse_log(text.splitlines(), swsoa.device_roles(NETLIST))
    return counts, worst, transients


def test_roles_follow_nets_and_orientation():
    roles = swsoa.device_roles(NETLIST)
    assert roles["xdut.xdrv.xm1_1"] == ("M1", False)
    assert roles["xdut.xcore.x2"] == ("M2", True)
    assert roles["xdut.xcore.x71"] == ("M2", False)
    assert roles["xdut.xcore.x33"] == ("MD", True)
    assert roles["xdut.xcore.x6"] == ("MR", False)
    assert "xdut.xcore.x73" not in roles


def test_operating_point_warnings_dropped():
    counts, worst, transients = parse(OP + TRANSIENT)
    assert transients == 1
    assert counts[("VDS_MAX", "M2")] == 2
    assert worst[("VDS_MAX", "M2")][0] == pytest.approx(4.1)


def test_swapped_device_counted_on_its_own_terminals():
    counts, worst, _ = parse(OP + TRANSIENT)
    assert counts[("VGD_MAX", "M2")] == 1
    assert worst[("VGD_MAX", "M2")][0] == pytest.approx(3.9)
    assert counts[("VDB_MAX", "M2")] == 1
    assert ("VSB_MAX", "M2") not in counts
    assert counts[("VDB_MAX", "MD")] == 1
    assert counts[("VSB_MAX", "MR")] == 1
    assert counts[("VGD_MAX", "M1")] == 1
    assert counts[("VSB_MAX", "other")] == 1
    assert sum(counts.values()) == 8


def test_second_analysis_resets_to_operating_point():
    counts, _, transients = parse(TRANSIENT + OP + TRANSIENT)
    assert transients == 2
    assert counts[("VDS_MAX", "M2")] == 4


def test_resistor_warnings_counted_apart():
    text = OP.replace("Note: Dynamic", "OSDI(debug) n.xdut.xis.xrf.nr1: WARNING: V(i1,c) voltage is greater than "
                      "specified by vmax\nNote: Dynamic") + TRANSIENT
    counts, _, _, resistors = swsoa.parse_log(text.splitlines(), swsoa.device_roles(NETLIST))
    assert resistors == {"xdut.xis.xrf": 2, "xdut.xcore.x335": 1}
    assert sum(counts.values()) == 8


def test_unparsed_resistor_warning_fails():
    text = TRANSIENT + "OSDI(debug) n.xdut.xis.xrf.nr1: WARNING: Irb current density is greater than specified by jmax\n"
    with pytest.raises(swsoa.SwsoaError, match="cannot parse"):
        parse(text)


def test_unparsed_warning_fails():
    text = TRANSIENT + "OSDI(debug) n.xdut.xcore.x2.nsg13_hv_nmos: PSP103VA: Vds is out of range\n"
    with pytest.raises(swsoa.SwsoaError, match="cannot parse"):
        parse(text)


def test_missing_role_fails():
    with pytest.raises(swsoa.SwsoaError, match="no instance of M1"):
        swsoa.device_roles(NETLIST.replace("XM1_1 out in", "XM1_1 out other"))


def test_missing_log_fails(tmp_path):
    (tmp_path / "spec" / swsoa.BENCH / "tt").mkdir(parents=True)
    with pytest.raises(swsoa.SwsoaError, match="log missing"):
        swsoa.read_run(tmp_path)


def test_log_without_both_transients_fails(tmp_path):
    run = tmp_path / "spec" / swsoa.BENCH / "tt"
    run.mkdir(parents=True)
    (run / "run.sp").write_text(".param SWSOA=1\n" + NETLIST)
    (run / "cells.spice").write_text("")
    (run / "run.log").write_text(OP + TRANSIENT)
    with pytest.raises(swsoa.SwsoaError, match="1 transients"):
        swsoa.read_run(tmp_path)
