"""The crossings runner's plan and its document."""

from piesel import crossings


def test_every_bench_runs_once_at_every_crossing_then_the_dies():
    planned = crossings.runs(6)
    pairs = [(bench, corner) for bench, corner, _ in planned[:-1]]
    assert len(pairs) == len(set(pairs)) == len(crossings.BENCHES) * len(crossings.CORNERS)
    bench, corner, command = planned[-1]
    assert (bench, corner) == ("mismatch", "hbt_wcs_res_bcs")
    assert command[command.index("--samples") + 1] == "30" and command[command.index("-j") + 1] == "6"
    for _, corner, command in planned:
        assert command[:3] == ["signoff", "sim", "crossings/crossings.toml"]
        assert command[command.index("--corner") + 1] == corner


def test_document_keeps_failures_and_names_the_commit():
    text = crossings.document([("tempco", "fast_hot_low", 0, ["row tempco, met: 20 ppm/C"]),
                               ("core_loop", "slow_cold_high", 1, [])], "abc1234")
    assert "on commit abc1234" in text
    assert "core_loop at slow_cold_high (signoff exited with 1)" in text and "(no output)" in text
    assert "    row tempco, met: 20 ppm/C" in text
