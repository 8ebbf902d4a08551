import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bias  # noqa: E402

POINT = """current ref 1.0e-05
current pbias 4.5e-06
current pcas 5.5e-06
current nbias2 4.0e-06
level vcmi 0.7
cascode xota1.xcas_p 0.16 0.12
cascode xota1.xcas_n 0.16 0.12
cascode xota2.xcas_p 0.16 0.12
cascode xota2.xcas_n 0.16 0.12
cascode xbias.xref_cas 0.15 0.11
cascode xbias.xpbias_cas 0.5 0.13
cascode xbias.xnbias2_cas 0.16 0.13
"""


def run(tmp_path, monkeypatch, capsys, text):
    (tmp_path / "bias.txt").write_text(text)
    bias.report(str(tmp_path))
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_known_point(tmp_path, monkeypatch, capsys):
    figures = run(tmp_path, monkeypatch, capsys, POINT)
    assert float(figures["supply_ua"]) == pytest.approx(24.0)
    assert float(figures["pcas_ua"]) == pytest.approx(5.5)
    assert float(figures["vcmi_v"]) == pytest.approx(0.7)
    assert float(figures["headroom_mv"]) == pytest.approx(30.0)


def test_pmos_signs_give_the_same_margin(tmp_path, monkeypatch, capsys):
    text = POINT.replace("xota2.xcas_n 0.16 0.12", "xota2.xcas_n -0.14 -0.12")
    figures = run(tmp_path, monkeypatch, capsys, text)
    assert float(figures["headroom_mv"]) == pytest.approx(20.0)


@pytest.mark.parametrize("first, second", [((0.20, 0.12), (0.13, 0.12)), ((0.13, 0.12), (0.20, 0.12))])
def test_worst_cascode_in_either_order(first, second):
    margin, worst = bias.headroom({"a": first, "b": second})
    assert margin == pytest.approx(0.01)
    assert worst == ("b" if first[0] > second[0] else "a")


def test_below_saturation_reads_negative():
    assert bias.headroom({"a": (0.10, 0.12)})[0] == pytest.approx(-0.02)


@pytest.mark.parametrize("text", [
    POINT.replace("cascode xota2.xcas_n 0.16 0.12\n", ""),
    POINT.replace("level vcmi 0.7\n", ""),
    POINT.replace("current pcas 5.5e-06", "current pcas $&current_pcas"),
    POINT.replace("cascode xbias.xref_cas 0.15 0.11", "cascode xbias.xref_cas"),
    POINT.replace("0.16 0.13", "nan 0.13"),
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
