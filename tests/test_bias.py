import glob
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import bias  # noqa: E402
import probes  # noqa: E402

POINT = """current ref 1.0e-05
current pbias 4.5e-06
current pcas 5.5e-06
current nbias2 4.0e-06
level vcmi 0.7
cascode ota1_cas_p xota1/x0 0.16 0.12
cascode ota1_cas_p xota1/x8 0.16 0.12
cascode ota1_cas_n xota1/x3 0.16 0.12
cascode ota2_cas_p xota2/xcas_p 0.16 0.12
cascode ota2_cas_n xota2/xcas_n 0.16 0.12
cascode bias_ref_cas xbias/xref_cas 0.15 0.11
cascode bias_pbias_cas xbias/xpbias_cas 0.5 0.13
cascode bias_nbias2_cas xbias/xnbias2_cas 0.16 0.13
"""


def cells(*names):
    return "\n".join(open(os.path.join(ROOT, "cells", f"{name}.spice")).read() for name in names)


def schematics():
    return "\n".join(open(path).read() for path in sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice"))))


def extracted():
    # the extracted cell comes first, as the simulated netlist lists it
    return open(os.path.join(CASES, "ota1_extracted_style.spice")).read() + "\n" + cells("ota2", "bias")


def run(tmp_path, capsys, text, found=None):
    (tmp_path / "bias.txt").write_text(text)
    bias.report(str(tmp_path), found)
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# devices found in the netlist

def test_schematic_cascodes_by_terminals():
    assert bias.find_cascodes(schematics()) == {
        "ota1_cas_p": ["xota1.xcas_p"], "ota1_cas_n": ["xota1.xcas_n"],
        "ota2_cas_p": ["xota2.xcas_p"], "ota2_cas_n": ["xota2.xcas_n"],
        "bias_ref_cas": ["xbias.xref_cas"], "bias_pbias_cas": ["xbias.xpbias_cas"],
        "bias_nbias2_cas": ["xbias.xnbias2_cas"]}


def test_extracted_fingers_by_terminals():
    found = bias.find_cascodes(extracted())
    # x4 is an nmos, x5 has source sn, x6 gate pbias; x2 has drain and source swapped
    assert found["ota1_cas_p"] == ["xota1.x0", "xota1.x8"]
    assert found["ota1_cas_n"] == ["xota1.x2", "xota1.x3"]
    assert found["ota2_cas_p"] == ["xota2.xcas_p"]


def test_first_definition_of_a_cell_is_read():
    found = bias.find_cascodes(extracted() + "\n" + cells("ota1"))
    assert found["ota1_cas_p"] == ["xota1.x0", "xota1.x8"]


def test_missing_cascode_fails():
    netlist = schematics().replace("xcas_n gn pcas sn vdd sg13_lv_pmos", "xcas_n gn pbias sn vdd sg13_lv_pmos")
    with pytest.raises(bias.BadOperatingPoint, match="ota1_cas_n"):
        bias.find_cascodes(netlist)


def test_missing_extracted_finger_fails():
    case = open(os.path.join(CASES, "ota1_extracted_style.spice")).read().replace("gp pcas sp", "gp pcas sq")
    netlist = case + "\n" + cells("ota2", "bias")
    with pytest.raises(bias.BadOperatingPoint, match="ota1_cas_p"):
        bias.find_cascodes(netlist)


def test_missing_cell_fails():
    with pytest.raises(bias.BadOperatingPoint, match="no cell ota2"):
        bias.find_cascodes(cells("ota1", "bias"))


@pytest.mark.parametrize("netlist", ["", "* nothing\nr1 a b 1\n"])
def test_empty_netlist_fails(netlist):
    with pytest.raises(bias.BadOperatingPoint):
        bias.find_cascodes(netlist)


# deck lines

def test_probe_lines_name_devices_not_nets():
    lines = bias.probe_lines(bias.find_cascodes(extracted()))
    assert "let vds_1 = @n.xota1.x0.nsg13_lv_pmos[vds]" in lines
    assert 'echo "cascode ota1_cas_p xota1/x0 $&vds_1 $&vdss_1" >> bias.txt' in lines
    assert "let vdss_7 = @n.xbias.xref_cas.nsg13_lv_nmos[vdss]" in lines
    assert probes.references("\n".join(lines)) == []


def test_generated_deck_reaches_its_nets_on_the_schematics():
    deck = probes.with_includes(os.path.join(ROOT, "benches", "bias.sp"))
    deck = bias.with_probes(deck, bias.probe_lines(bias.find_cascodes(schematics())))
    assert probes.missing(deck, schematics()) == []
    assert deck.index("xota2.xcas_n.nsg13_lv_pmos[vdss]") < deck.index(".endc")


def test_deck_without_control_end_fails():
    with pytest.raises(bias.BadOperatingPoint):
        bias.with_probes("* deck\n.control\nop\n.end\n", ["echo"])


# figures from the operating point

def test_known_point(tmp_path, capsys):
    figures = run(tmp_path, capsys, POINT)
    assert float(figures["supply_ua"]) == pytest.approx(24.0)
    assert float(figures["pcas_ua"]) == pytest.approx(5.5)
    assert float(figures["vcmi_v"]) == pytest.approx(0.7)
    assert float(figures["headroom_mv"]) == pytest.approx(30.0)
    assert float(figures["headroom_bias_pbias_cas_mv"]) == pytest.approx(370.0)


def test_worst_finger_sets_the_figure(tmp_path, capsys):
    text = POINT.replace("xota1/x8 0.16 0.12", "xota1/x8 0.13 0.12")
    figures = run(tmp_path, capsys, text)
    assert float(figures["headroom_mv"]) == pytest.approx(10.0)
    assert float(figures["headroom_ota1_cas_p_mv"]) == pytest.approx(10.0)


def test_least_headroom_names_its_device(tmp_path, capsys):
    (tmp_path / "bias.txt").write_text(POINT.replace("xota1/x8 0.16 0.12", "xota1/x8 0.13 0.12"))
    bias.report(str(tmp_path))
    assert "least headroom in ota1_cas_p (xota1/x8)" in capsys.readouterr().err


def test_pmos_signs_give_the_same_margin(tmp_path, capsys):
    text = POINT.replace("xota2/xcas_n 0.16 0.12", "xota2/xcas_n -0.14 -0.12")
    figures = run(tmp_path, capsys, text)
    assert float(figures["headroom_mv"]) == pytest.approx(20.0)


@pytest.mark.parametrize("first, second", [((0.20, 0.12), (0.13, 0.12)), ((0.13, 0.12), (0.20, 0.12))])
def test_worst_cascode_in_either_order(first, second):
    margin, worst = bias.headroom({"a": first, "b": second})
    assert margin == pytest.approx(0.01)
    assert worst == ("b" if first[0] > second[0] else "a")


def test_below_saturation_reads_negative():
    assert bias.headroom({"a": (0.10, 0.12)})[0] == pytest.approx(-0.02)


def test_probed_device_without_answer_fails(tmp_path, capsys):
    found = {"ota1_cas_p": ["xota1.x0", "xota1.x8", "xota1.x9"]}
    with pytest.raises(bias.BadOperatingPoint, match="xota1/x9"):
        run(tmp_path, capsys, POINT, found)
    assert float(run(tmp_path, capsys, POINT, {"ota1_cas_p": ["xota1.x0", "xota1.x8"]})["headroom_mv"]) == pytest.approx(30.0)


@pytest.mark.parametrize("text", [
    POINT.replace("cascode ota2_cas_n xota2/xcas_n 0.16 0.12\n", ""),
    POINT.replace("level vcmi 0.7\n", ""),
    POINT.replace("current pcas 5.5e-06", "current pcas $&current_pcas"),
    POINT.replace("xbias/xref_cas 0.15 0.11", "xbias/xref_cas 0.15"),
    POINT.replace("xbias/xref_cas 0.15 0.11", "xbias/xref_cas  "),
    POINT.replace("0.16 0.13", "nan 0.13"),
    POINT.replace("cascode ota2_cas_n", "cascode ota3_cas_n"),
    POINT.replace("cascode bias_ref_cas xbias/xref_cas", "cascode xbias.xref_cas"),
])
def test_missing_or_garbled_point_fails(tmp_path, text):
    (tmp_path / "bias.txt").write_text(text)
    with pytest.raises(bias.BadOperatingPoint):
        bias.read_point(str(tmp_path / "bias.txt"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(bias.BadOperatingPoint):
        bias.read_point(str(tmp_path / "bias.txt"))


def test_missing_deck_argument_fails(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["bias.py", "benches/bias.sp", "p3"])
    with pytest.raises(bias.BadOperatingPoint):
        bias.main()
