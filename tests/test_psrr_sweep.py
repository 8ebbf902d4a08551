import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import psrr_sweep  # noqa: E402

DECK = """* psrr
.param fripple=1meg tref=4.25u tvdd=7.25u aref=10m avdd=20m
.control
tran 2n 9.75u 0 10n uic
.endc
"""


def test_timing_at_1mhz_keeps_the_bench_supply_window():
    tvdd, reference, supply, stop = psrr_sweep.timing(1e6)
    assert tvdd == pytest.approx(7.25e-6)
    assert reference == pytest.approx((5.25e-6, 7.25e-6))
    assert supply == pytest.approx((7.75e-6, 9.75e-6))
    assert stop == pytest.approx(9.75e-6)


@pytest.mark.parametrize("frequency", psrr_sweep.FREQUENCIES)
def test_windows_hold_whole_periods(frequency):
    tvdd, reference, supply, _ = psrr_sweep.timing(frequency)
    for start, stop in (reference, supply, (psrr_sweep.TREF, tvdd)):
        periods = (stop - start) * frequency
        assert periods == pytest.approx(round(periods), abs=1e-6) and round(periods) >= 2
    assert reference[1] - reference[0] >= 2e-6 - 1e-12
    assert reference[0] >= psrr_sweep.TREF + psrr_sweep.SETTLE - 1e-12


def test_deck_moves_the_tone_and_the_run():
    text = psrr_sweep.deck(DECK, 100e3)
    assert "fripple=100000 " in text and "tvdd=3.425e-05 " in text
    assert "tran 2n 5.485e-05 0 1e-08 uic" in text
    assert "1meg" not in text
    # 50 points a period at 10 MHz
    assert "0 2e-09 uic" in psrr_sweep.deck(DECK, 10e6)


@pytest.mark.parametrize("broken", [DECK.replace("fripple=1meg", "fripple=2meg"),
                                    DECK.replace("tran 2n 9.75u 0 10n uic", "tran 2n 9u 0 10n uic"),
                                    DECK + "tran 2n 9.75u 0 10n uic\n"])
def test_deck_without_its_lines_fails(broken):
    with pytest.raises(psrr_sweep.BadSweep):
        psrr_sweep.deck(broken, 1e6)


def test_bench_deck_has_the_lines_that_the_sweep_moves():
    with open(os.path.join(ROOT, "benches", "psrr.sp")) as stream:
        text = psrr_sweep.deck(stream.read(), 2e6)
    assert "fripple=2000000 " in text
    assert "\ntran 2n 9.35e-06 0 1e-08 uic\n" in text and "tvdd=6.75e-06 " in text


def table(frequency, signal_gain, supply_gain):
    tvdd, reference, supply, stop = psrr_sweep.timing(frequency)
    time = np.linspace(0, stop, 200001)
    tone = np.sin(2 * np.pi * frequency * time)
    on_reference = (time >= psrr_sweep.TREF) & (time < tvdd)
    on_supply = time >= tvdd
    reference_wave = 0.01 * tone * on_reference
    supply_wave = 1.2 + 0.02 * tone * on_supply
    output = signal_gain * reference_wave + supply_gain * 0.02 * tone * on_supply
    return {"time": time, "v(x1p)": output / 2, "v(x1n)": -output / 2, "v(vsupply)": supply_wave,
            "v(vrp_src)": 0.9 + reference_wave / 2, "v(vrn_src)": 0.3 - reference_wave / 2}


def test_rejection_of_known_gains():
    value, signal, supply = psrr_sweep.rejection(table(1e6, 0.25, 0.01), 1e6)
    assert signal == pytest.approx(0.25, rel=1e-3) and supply == pytest.approx(0.01, rel=1e-3)
    assert value == pytest.approx(20 * math.log10(25), abs=0.02)
    assert psrr_sweep.rejection(table(1e6, 0.01, 0.25), 1e6)[0] == pytest.approx(-20 * math.log10(25), abs=0.02)


def test_rejection_with_no_supply_tone_fails():
    data = table(1e6, 0.25, 0.01)
    data["v(vsupply)"] = np.full_like(data["time"], 1.2)
    with pytest.raises(psrr_sweep.BadSweep):
        psrr_sweep.rejection(data, 1e6)


@pytest.mark.parametrize("text", [None, "psrr_db = \n", "psrr_db = 47.5\npsrr_db = 48.0\n", "psrr_db = abc\n"])
def test_printed_psrr_missing_or_garbled_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "post.log").write_text(text)
    with pytest.raises((psrr_sweep.BadSweep, ValueError)):
        psrr_sweep.printed_psrr(str(tmp_path))


def test_printed_psrr_reads_the_figure(tmp_path):
    (tmp_path / "post.log").write_text("signal_gain = 0.25\npsrr_db = 47.5012\n")
    assert psrr_sweep.printed_psrr(str(tmp_path)) == 47.5012


def test_run_folder_without_a_deck_fails(tmp_path):
    with pytest.raises(psrr_sweep.BadSweep):
        psrr_sweep.main(str(tmp_path), str(tmp_path / "out"))


def test_start_file_folder_lies_beside_spec(tmp_path):
    run = tmp_path / "modulator" / "spec" / "psrr" / "ss_cold_sample_20"
    run.mkdir(parents=True)
    with pytest.raises(psrr_sweep.BadSweep):
        psrr_sweep.start_file_folder(str(run))
    (tmp_path / "modulator" / "spice").mkdir()
    (tmp_path / "modulator" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    assert psrr_sweep.start_file_folder(str(run)) == str(tmp_path / "modulator" / "spice")
    with pytest.raises(psrr_sweep.BadSweep):
        psrr_sweep.start_file_folder(str(tmp_path))
