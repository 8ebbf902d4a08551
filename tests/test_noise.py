import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise  # noqa: E402

SUMMARY = """inoise_total = 2.0e-05
inoise_total_n.xota1.xin_p.nsg13_lv_nmos = 9.9e-03
onoise_total = 4.899e-05
onoise_total_n.xota1.xin_p.nsg13_lv_nmos = 9.9e-03
onoise_total_n.xota1.xin_p.nsg13_lv_nmos_flicker = 0.0e+00
onoise_total_n.xota1.xin_p.nsg13_lv_nmos_flicker = 3.0e-05
onoise_total_n.xota1.xin_p.nsg13_lv_nmos_idid = 3.0e-05
onoise_total_n.xsc1.xtop_sum_p.nsg13_lv_pmos_idid = 2.0e-05
onoise_total_rrp = 1.0e-05
onoise_total_rrp_thermal = 1.0e-05
onoise_total_n.xbias.xrcas.nr1_body thermal noise = 1.0e-05
"""


def write(tmp_path, text):
    path = tmp_path / "summary.txt"
    path.write_text(text)
    return str(path)


def test_summary_keeps_sources_and_drops_device_totals(tmp_path):
    sources, output, inputs = noise.read_summary(write(tmp_path, SUMMARY))
    assert output == pytest.approx(24e-10, rel=1e-3) and inputs == pytest.approx(4e-10)
    assert set(sources) == {"n.xota1.xin_p.nsg13_lv_nmos_flicker", "n.xota1.xin_p.nsg13_lv_nmos_idid",
                            "n.xsc1.xtop_sum_p.nsg13_lv_pmos_idid", "rrp_thermal", "n.xbias.xrcas.nr1_body thermal noise"}
    assert sources["n.xota1.xin_p.nsg13_lv_nmos_flicker"] == pytest.approx(9e-10)


@pytest.mark.parametrize("change", [
    ("onoise_total = 4.899e-05", "onoise_total = 1.0e-04"),
    ("onoise_total = 4.899e-05", ""),
    ("inoise_total = 2.0e-05", ""),
    ("onoise_total_rrp_thermal = 1.0e-05", "onoise_total_rrp_thermal = 1.0e-0x"),
    ("onoise_total_rrp_thermal = 1.0e-05", "onoise_total_rrp_thermal = nan"),
])
def test_garbled_or_inconsistent_summaries_fail(tmp_path, change):
    with pytest.raises(noise.BadNoise):
        noise.read_summary(write(tmp_path, SUMMARY.replace(*change)))


def test_missing_summary_fails(tmp_path):
    with pytest.raises(noise.BadNoise):
        noise.read_summary(str(tmp_path / "none.txt"))


def test_groups_follow_the_instance_path():
    assert noise.group_of("n.xota1.xcas_p.nsg13_lv_pmos_igig") == "ota1"
    assert noise.group_of("n.xota2.xin_p.nsg13_lv_nmos_idid") == "ota2"
    assert noise.group_of("r.xsc1.xcsp1.r1_thermal") == "switches"
    assert noise.group_of("rip_thermal") == "source"
    assert noise.group_of("rrn_thermal") == "references_bias"
    assert noise.group_of("n.xbias.xrcas.nr1_body thermal noise") == "references_bias"
    assert noise.group_of("n.xclock.xp1driverp.nsg13_lv_pmos_idid") == "other"


def test_split_tells_flicker_from_thermal():
    found = noise.split({"n.xota1.xin_p.nsg13_lv_nmos_flicker": 1.0, "n.xota1.xin_p.nsg13_lv_nmos_idid": 2.0,
                         "n.xota1.xrload_p.nr1_body 1/f noise": 4.0, "r.xsc1.xcsp1.r1_1overf": 8.0})
    assert found == {("ota1", "flicker"): 5.0, ("ota1", "thermal"): 2.0, ("switches", "flicker"): 8.0}


def test_budget_folds_the_sampled_phases_and_keeps_the_band():
    p1 = {("switches", "thermal"): 128.0, ("source", "thermal"): 256.0}
    p2 = {("switches", "thermal"): 512.0, ("ota1", "thermal"): 1280.0, ("references_bias", "thermal"): 128.0}
    band = {("ota1", "flicker"): 3.0, ("ota1", "thermal"): 1.0, ("ota2", "thermal"): 0.5}
    parts = noise.budget(p1, p2, band)
    assert parts == pytest.approx({"sampling_p1": 3.0, "sampling_p2": 4.0, "ota1_thermal": 11.0, "ota1_flicker": 3.0,
                                   "references_bias": 1.0, "ota2": 0.5})
    assert math.isclose(sum(parts.values()), (128 + 256 + 512 + 1280 + 128) / 128 + 4.5)
