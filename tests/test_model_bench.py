import importlib.util
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
from model import loop, spectrum  # noqa: E402

# the bench shares its name with the model package, so it is loaded under another
SPEC = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_figures_convert_to_their_units():
    figures = dict(bench.figures(loop.Parameters(gain1=1000, gain2=100, bandwidth1=2e7, slew1=1.5e7, swing1=0.9,
                                                 transfer_time=1.8e-7, noise=1.1e-4, supply_to_x1=1e-3,
                                                 supply_to_input=0.01)))
    assert figures["ota1_gain_db"] == pytest.approx(60)
    assert figures["ota2_gain_db"] == pytest.approx(40)
    assert figures["ota1_beta_gbw_mhz"] == pytest.approx(20)
    assert figures["ota1_slew_v_per_us"] == pytest.approx(15)
    assert figures["transfer_ns"] == pytest.approx(180)
    assert figures["noise_per_sample_uvrms"] == pytest.approx(110)
    assert figures["supply_rejection_db"] == pytest.approx(40)


def test_tone_run_keeps_whole_periods_after_its_lead():
    result = bench.tone_run(loop.Parameters(), 25, seed=1)
    assert len(result.decisions) == bench.LEAD + bench.COUNT
    assert spectrum.sndr(result.decisions[bench.LEAD:], 25) > 83


def test_ripple_run_puts_the_spur_at_2_khz():
    coupled = loop.Parameters(supply_to_input=0.01)
    result = bench.ripple_run(coupled, seed=2)
    found = spectrum.spur_dbfs(result.decisions[bench.LEAD:], bench.RIPPLE_OFFSET)
    assert found == pytest.approx(20 * math.log10(0.02 * 0.01 / 0.6), abs=0.5)
    assert np.all(np.abs(result.decisions) == 1)
