import os
import sys

import pytest

TB = os.path.join(os.path.dirname(__file__), "..", "tb")
sys.path.insert(0, TB)
import sinc3 as bench  # noqa: E402
import sinc3_vectors as vectors  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
FULL = 2 ** 21


def ones(count):
    return [(1, 1)] * count


def test_words_follow_each_release_by_a_block_less_one_clock():
    stimulus = [(0, 1)] * 2 + ones(300)
    assert vectors.expected_words(stimulus) == [(129, 128 * 127 * 126 // 6), (257, 1739392)]


def test_a_reset_drops_the_word_on_its_clock_and_restarts_the_fill():
    stimulus = [(0, 0)] * 2 + ones(255) + [(0, 1)] + ones(3 * 128)
    words = vectors.expected_words(stimulus)
    assert words == [(129, 341376), (258 + 127, 341376), (258 + 255, 1739392), (258 + 383, FULL)]


def test_bits_during_reset_are_ignored():
    quiet = [(0, 0)] * 3 + ones(400)
    noisy = [(0, 1), (0, 0), (0, 1)] + ones(400)
    assert vectors.expected_words(quiet) == vectors.expected_words(noisy)


def test_latency_is_two_clocks():
    stimulus = [(0, 0)] + [(1, 0)] * 125 + [(1, 1)] * 2 + [(1, 0)] * 200
    assert vectors.expected_words(stimulus)[0] == (128, 1)


def test_a_stimulus_not_starting_in_reset_raises():
    with pytest.raises(ValueError):
        vectors.expected_words(ones(500))
    with pytest.raises(ValueError):
        vectors.expected_words([])


def test_stimulus_covers_full_scale_and_mid_stream_resets():
    stimulus = vectors.cycles()
    assert stimulus == vectors.cycles()
    releases = [clock for clock in range(1, len(stimulus)) if stimulus[clock][0] and not stimulus[clock - 1][0]]
    assert len(releases) >= 6
    words = [word for _, word in vectors.expected_words(stimulus)]
    assert words.count(FULL) >= 10 and words.count(0) >= 10
    assert len(set(words)) > 100


def test_stimulus_file_round_trip(tmp_path):
    stimulus = [(0, 1), (1, 0), (1, 1)]
    path = str(tmp_path / "stimulus.txt")
    vectors.write_stimulus(path, stimulus)
    assert vectors.read_stimulus(path) == stimulus


def test_garbled_stimulus_raises():
    with pytest.raises(ValueError, match=":4:"):
        vectors.read_stimulus(os.path.join(CASES, "sinc3_stimulus_garbled.txt"))


@pytest.mark.parametrize("text", ["", "0 0\n\n1 1\n", "0 2\n", "0 x\n"])
def test_empty_or_malformed_stimulus_raises(tmp_path, text):
    path = tmp_path / "stimulus.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        vectors.read_stimulus(str(path))


def test_missing_stimulus_raises(tmp_path):
    with pytest.raises(OSError):
        vectors.read_stimulus(str(tmp_path / "none.txt"))


LOG = "clocks = 300\nwords = 2\nfailures = 3\nsinc3_tb.sv:102: $finish called at 1 (1ps)\n"


def test_count_reads_its_own_line():
    assert bench.count(LOG, "failures") == 3
    assert bench.count(LOG, "words") == 2


@pytest.mark.parametrize("log", ["", "words = 2\n", LOG + "failures = 0\n", "failures = x\n", "failures = -1\n",
                                 "failures = 2.5\n", "failures =\n", "failures 3\n"])
def test_missing_twice_or_garbled_count_raises(log):
    with pytest.raises(bench.BadRun):
        bench.count(log, "failures")


@pytest.mark.parametrize("log, code", [("FATAL: tb.sv:46: stimulus.txt: cannot open\n", 0),
                                       ("tb.sv:59: sorry: \"inside\" expressions not supported yet.\n", 0),
                                       ("tb.sv:3: syntax error\n", 0), ("failures = 0\n", 1)])
def test_a_failed_tool_raises(log, code):
    with pytest.raises(bench.BadRun):
        bench.check_log(log, code)


def test_a_clean_log_passes():
    bench.check_log(LOG, 0)


def run_bench(folder, edit=None):
    """The testbench on the real RTL, with the expected words edited first."""
    stimulus, expected, _ = vectors.write(str(folder))
    if edit:
        words = vectors.expected_words(vectors.read_stimulus(stimulus))
        vectors.write_expected(expected, edit(words))
    log = bench.simulate(str(folder), "sinc3_tb", [f"+stimulus={stimulus}", f"+expected={expected}"])
    return bench.count(log, "failures"), bench.count(log, "words")


def test_the_decimator_passes_its_bench(tmp_path):
    failures, words = run_bench(tmp_path)
    assert failures == 0
    assert words == len(vectors.expected_words(vectors.cycles()))


def test_bench_counts_a_wrong_word(tmp_path):
    def edit(words):
        clock, word = words[40]
        return words[:40] + [(clock, word ^ 1)] + words[41:]
    assert run_bench(tmp_path, edit)[0] == 1


def test_bench_counts_a_late_valid_twice(tmp_path):
    def edit(words):
        clock, word = words[40]
        return words[:40] + [(clock + 1, word)] + words[41:]
    assert run_bench(tmp_path, edit)[0] == 2


def test_bench_counts_a_missing_and_an_extra_word(tmp_path):
    assert run_bench(tmp_path, lambda words: words[:-1])[0] == 1
    assert run_bench(tmp_path, lambda words: words + [(words[-1][0] + 10 ** 6, 0)])[0] == 1


def test_bench_refuses_a_garbled_expected_file(tmp_path):
    with pytest.raises(bench.BadRun):
        run_bench(tmp_path, lambda words: words[:5] + [(words[5][0], -1)] + words[6:])
    with pytest.raises(bench.BadRun):
        run_bench(tmp_path, lambda words: words[:5] + [words[6], words[5]] + words[7:])


def test_reset_test_passes_with_every_output_known(tmp_path):
    assert bench.reset(str(tmp_path)) == 0


def test_a_decimator_that_does_not_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module sinc3 (input logic clk;\nendmodule\n")
    monkeypatch.setattr(bench, "RTL", str(broken))
    with pytest.raises(bench.BadRun, match="compile"):
        bench.reset(str(tmp_path))


@pytest.mark.parametrize("arguments", [["bench"], ["reset", "no/such/folder"], ["other", "."], []])
def test_bench_command_needs_a_run_folder_and_a_known_bench(arguments, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(sys, "argv", ["sinc3.py", *arguments])
    with pytest.raises(bench.BadRun):
        bench.main()
