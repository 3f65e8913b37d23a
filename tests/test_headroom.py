# ---------------------------------------------------------------------------
# test_headroom.py  Tests of the saturation margin script
# ---------------------------------------------------------------------------
import pytest

import headroom
from wrdata import MeasureError

# headroom_deck.sp and headroom_cells.sp: the core inside a wrapper, xreg;
# the operating points are in tests/cases/generate.py
NETLIST = ["headroom_deck.sp", "headroom_cells.sp"]
ROLES = ["m8=p:VB:VSET:VSNS", "vb_sink=n:VB::VSS", "m10=p:XD:VB:VG"]

M8 = 0.739289 - 0.109746
M10 = 0.591749 - 0.0549363


def arguments(cases, show, roles=ROLES, cell="core"):
    words = [cases / show, "--netlist", *(cases / name for name in NETLIST),
             "--cell", cell]
    for role in roles:
        words += ["--device", role]
    return words


def measure(cases, show, roles=ROLES, cell="core"):
    return headroom.measure(cases / show, [cases / name for name in NETLIST],
                            cell, [headroom.parse_role(text)
                                   for text in roles])


@pytest.mark.parametrize("show, sink, least", [
    # MB, drawn with drain and source swapped: vds -0.75 V, vdsat 0.3 V
    ("headroom_show.txt", 0.45, "xreg.xcore.xmb"),
    # MC: vds 0.62 V, vdsat printed as -0.25 V
    ("headroom_show_plain_least.txt", 0.37, "xreg.xcore.xmc"),
])
def test_least_margin_of_each_role(cases, cli, show, sink, least):
    # The bias cell's inner VB (0.01 V) and the wrapper's own sink at its VB
    # (0.05 V) are not the core's VB, and the PMOS from VB to VSS is no n
    figures, notes = measure(cases, show)
    assert figures == pytest.approx({"m8_vds_margin_v": M8,
                                     "vb_sink_vds_margin_v": sink,
                                     "m10_vds_margin_v": M10}, abs=1e-9)
    assert notes[1] == f"vb_sink: 3 devices, least at {least} (gate en)"
    assert notes[2] == ("m10: 1 devices, least at xreg.xcore.xssf.xm10 "
                        "(gate vb)")
    result = cli("headroom.py", *arguments(cases, show))
    assert result.returncode == 0, result.stderr
    assert list(result.figures) == ["m8_vds_margin_v", "vb_sink_vds_margin_v",
                                    "m10_vds_margin_v"]
    assert result.figures == pytest.approx(figures, abs=1e-6)


@pytest.mark.parametrize("role, margin", [
    # the gate narrows the sinks to MA
    ("sink=n:VB:NB:VSS", 0.55),
    # MB, drawn swapped, and MC; vds is read from VB to VSS for both
    ("sink=n:VB:EN:VSS", 0.45),
    # the role's drain is VSS: VSS - VB, -0.75 V, less 0.3 V at MB
    ("sink=n:VSS:EN:VB", -1.05),
    # the type: the PMOS from VB to VSS alone
    ("sink=p:VB::VSS", 0.05),
])
def test_role_nets_and_type(cases, role, margin):
    figures, _ = measure(cases, "headroom_show.txt", [role])
    assert figures == {"sink_vds_margin_v": pytest.approx(margin, abs=1e-9)}


@pytest.mark.parametrize("roles, words", [
    (["m9=p:VB:VSET:VIN"], "no pMOS with drain vb"),
    (["m8=n:VB:VSET:VSNS"], "no nMOS"),
    (["m8=p:VB:VB:VSNS"], "gate vb"),
    # the bias cell's inner VB is not the core's
    (["md=n:VB:NB:VSS", "x=n:XD::VSS"], "no nMOS with drain xd"),
])
def test_role_that_matches_nothing_fails(cases, cli, fails, roles, words):
    with pytest.raises(MeasureError, match=words):
        measure(cases, "headroom_show.txt", roles)
    fails(cli("headroom.py", *arguments(cases, "headroom_show.txt", roles)))


@pytest.mark.parametrize("show, words", [
    ("headroom_show_garbled.txt", "vdsat of .* is '0.1O9746'"),
    ("headroom_show_error.txt", "not a parameter and its value"),
    ("headroom_show_no_vdsat.txt", "no vdsat for m.xreg.xcore.xmc"),
    ("headroom_show_no_m8.txt", "xreg.xcore.xm8 has 0 entries"),
    ("absent.txt", "cannot read"),
    # a wrdata table is no show output
    ("step_two_exp.txt", "comes before any device"),
])
def test_bad_show_fails(cases, cli, fails, show, words):
    with pytest.raises(MeasureError, match=words):
        measure(cases, show)
    fails(cli("headroom.py", *arguments(cases, show)))


def test_missing_netlist_fails(cases, cli, fails):
    words = arguments(cases, "headroom_show.txt")
    words[2] = cases / "absent.sp"
    fails(cli("headroom.py", *words))
    # the deck alone has no core
    fails(cli("headroom.py", cases / "headroom_show.txt", "--netlist",
              cases / "headroom_deck.sp", "--cell", "core",
              "--device", ROLES[0]))


@pytest.mark.parametrize("cell", ["nosuch", "ssf", "reg"])
def test_cell_needs_one_instance(cases, cli, fails, cell):
    # ssf is inside the core, but its nets do not hold VSET; reg is the top
    fails(cli("headroom.py", *arguments(cases, "headroom_show.txt",
                                        ROLES[:1], cell)))


@pytest.mark.parametrize("roles", [
    ["m8=x:VB:VSET:VSNS"],
    ["m8=p:VB:VSET"],
    ["m8=p:VB:VSET:VB"],
    ["m8=p::VSET:VSNS"],
    ["8m=p:VB:VSET:VSNS"],
    ["m8=p:VB:VSET:VSNS", "m8=n:VB::VSS"],
])
def test_bad_roles_fail(cases, cli, fails, roles):
    fails(cli("headroom.py", *arguments(cases, "headroom_show.txt", roles)))
