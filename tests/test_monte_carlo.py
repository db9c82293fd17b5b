import math
from pathlib import Path

import pytest

from ninversionsizer.mixer import monte_carlo
from ninversionsizer.mixer.monte_carlo import Limits, MonteCarloError, Sample
from ninversionsizer.tables import charts

LIMITS = Limits(sigma_max=5.0, envelope_min=-15.0, envelope_max=15.0, feedthrough_max=-40.0,
                signoff_samples=40)
FIGURES = [(1.5, -55.2), (-2.25, -48.0), (0.75, -61.3), (3.0, -41.5)]


def make_run(folder, figures=FIGURES, corner="tt"):
    """A signoff run folder as sim leaves it: one post.log a sample and values.csv."""
    base = Path(folder) / "spec" / "matching"
    rows = ["row,where,value,unit,netlist"]
    for index, (offset, feedthrough) in enumerate(figures, 1):
        sample = base / f"{corner}_sample_{index}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(
            f"if_offset_mv = {offset:g}\nlo_if_dbc = {feedthrough:g}\n")
        rows.append(
            f"lo_if_feedthrough_mismatch,{corner} sample {index},{feedthrough!r},dBc,extracted")
    sigma = monte_carlo.statistics.stdev(offset for offset, _ in figures)
    where = f"{corner}, sigma of {len(figures)} samples"
    rows.append(f'if_offset_sigma,"{where}",{sigma!r},mV,extracted')
    (Path(folder) / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return Path(folder)


def samples_of(offsets, feedthroughs=None):
    feedthroughs = feedthroughs or [-50.0] * len(offsets)
    return [Sample(index, offset, feedthrough)
            for index, (offset, feedthrough) in enumerate(zip(offsets, feedthroughs), 1)]


# parsing
def test_reads_every_sample(tmp_path):
    samples = monte_carlo.read_samples(make_run(tmp_path), len(FIGURES))
    assert [(sample.offset_mv, sample.feedthrough_dbc) for sample in samples] == FIGURES
    assert [sample.index for sample in samples] == [1, 2, 3, 4]


def test_reads_post_log_among_other_lines(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("note: window 125 ns\n  if_offset_mv =  -0.0125\nidd_ua = 51\nlo_if_dbc = -7e1\n")
    assert monte_carlo.read_log(path) == {"if_offset_mv": -0.0125, "lo_if_dbc": -70.0}


def test_missing_sample_fails(tmp_path):
    folder = make_run(tmp_path)
    for path in (folder / "spec" / "matching" / "tt_sample_3").iterdir():
        path.unlink()
    (folder / "spec" / "matching" / "tt_sample_3").rmdir()
    with pytest.raises(MonteCarloError, match="3 of 4 samples came back .*missing: 3"):
        monte_carlo.read_samples(folder, 4)


def test_fewer_samples_than_asked_fail(tmp_path):
    with pytest.raises(MonteCarloError, match="4 of 6 samples came back .*missing: 5, 6"):
        monte_carlo.read_samples(make_run(tmp_path), 6)


def test_samples_past_the_runs_fail(tmp_path):
    with pytest.raises(MonteCarloError, match="holds samples past 3"):
        monte_carlo.read_samples(make_run(tmp_path), 3)


def test_sample_without_log_gave_no_value(tmp_path):
    folder = make_run(tmp_path)
    (folder / "spec" / "matching" / "tt_sample_2" / "post.log").unlink()
    message = "tt_sample_2/post.log is missing, so the sample gave no value"
    with pytest.raises(MonteCarloError, match=message):
        monte_carlo.read_samples(folder, 4)


def test_sample_without_figure_fails(tmp_path):
    folder = make_run(tmp_path)
    (folder / "spec" / "matching" / "tt_sample_4" / "post.log").write_text("if_offset_mv = 1\n")
    with pytest.raises(MonteCarloError, match="has no value of lo_if_dbc"):
        monte_carlo.read_samples(folder, 4)


@pytest.mark.parametrize("line, message", [
    ("if_offset_mv = nan", "is not a finite number"),
    ("if_offset_mv = 1.2.3", "is not a finite number"),
    ("if_offset_mv =", "is not a finite number"),
    ("if_offset_mv: 2.5", "cannot read"),
])
def test_unparsed_line_fails(tmp_path, line, message):
    folder = make_run(tmp_path)
    path = folder / "spec" / "matching" / "tt_sample_1" / "post.log"
    path.write_text(f"{line}\nlo_if_dbc = -50\n")
    with pytest.raises(MonteCarloError, match=f"tt_sample_1/post.log:1: .*{message}"):
        monte_carlo.read_samples(folder, 4)


def test_figure_printed_twice_fails(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("if_offset_mv = 1\nlo_if_dbc = -50\nlo_if_dbc = -51\n")
    with pytest.raises(MonteCarloError, match="post.log:3: lo_if_dbc is printed twice"):
        monte_carlo.read_log(path)


def test_values_csv_must_agree(tmp_path):
    folder = make_run(tmp_path)
    samples = monte_carlo.read_samples(folder, 4)
    summary = monte_carlo.summarise(samples, LIMITS)
    monte_carlo.check_values(folder / "spec" / "values.csv", samples, summary)
    changed = [samples[0], Sample(2, samples[1].offset_mv, -47.0)] + samples[2:]
    with pytest.raises(MonteCarloError, match="at tt sample 2 is -48.0, and its post.log says -47"):
        monte_carlo.check_values(folder / "spec" / "values.csv", changed, summary)


@pytest.mark.parametrize("stdout, code, message", [
    ("matching tt mismatch: 1 of 8 runs failed: ngspice error\nNot a sign-off.\n", 1, "runs failed"),
    ("row if_offset_sigma, missed: 1 of 8 runs gave no value\nNot a sign-off.\n", 1, "gave no value"),
    ("", 2, "exited 2"),
])
def test_signoff_failures(stdout, code, message):
    with pytest.raises(MonteCarloError, match=message):
        monte_carlo.check_output(stdout, "SIGNOFF ERROR: bad", code)


def test_missed_row_is_no_failure():
    monte_carlo.check_output("row if_offset_sigma, missed: 9 mV\nNot a sign-off. Extracted\n", "", 1)


# statistics
def test_statistics_of_a_known_set():
    # sample sigma (ddof = 1): sqrt(10 / 4); the population formula would give sqrt(2)
    summary = monte_carlo.summarise(samples_of([1.0, 2.0, 3.0, 4.0, 5.0]), LIMITS)
    assert summary.runs == 5
    assert summary.mean_mv == pytest.approx(3.0)
    assert summary.sigma_mv == pytest.approx(math.sqrt(2.5))
    assert summary.low_mv == pytest.approx(3.0 - 3 * math.sqrt(2.5))
    assert summary.high_mv == pytest.approx(3.0 + 3 * math.sqrt(2.5))


def test_one_sample_has_no_sigma():
    with pytest.raises(MonteCarloError, match="needs 2 samples"):
        monte_carlo.summarise(samples_of([1.0]), LIMITS)


@pytest.mark.parametrize("feedthroughs", [[-60.0, -52.0, -45.5, -41.0], [-41.0, -45.5, -52.0, -60.0]])
def test_worst_pick_in_both_orders(feedthroughs):
    samples = samples_of([0.0] * 4, feedthroughs)
    picked = monte_carlo.worst(samples)
    assert picked.feedthrough_dbc == -41.0
    assert picked.index == feedthroughs.index(-41.0) + 1


def test_worst_tie_takes_the_first():
    assert monte_carlo.worst(samples_of([0.0] * 3, [-45.0, -42.0, -42.0])).index == 2


def test_share_over_the_limit_counts_only_above_it():
    summary = monte_carlo.summarise(samples_of([0.0, 1.0, 2.0], [-40.0, -39.9, -55.0]), LIMITS)
    assert summary.over == 1
    assert summary.worst.index == 2


def test_limits_from_the_specification():
    assert monte_carlo.read_limits() == LIMITS


# report
def test_report_rows():
    summary = monte_carlo.summarise(samples_of([1.0, 2.0, 3.0, 4.0, 5.0],
                                               [-50.0, -38.0, -45.0, -60.0, -41.0]), LIMITS)
    text = monte_carlo.report(summary, LIMITS, "make mc RUNS=5", "abc1234", "extracted", "x.png")
    lines = text.splitlines()
    assert lines[0] == "<!-- Generated by make mc RUNS=5 on commit abc1234; do not edit. -->"
    assert "| Offset sigma, sample formula (ddof = 1) | 1.581 mV | at most 5 mV | met |" in lines
    assert "| Offset mean + 3 sigma | 7.743 mV | at most 15 mV | met |" in lines
    assert "| Worst LO-to-IF feedthrough (sample 2) | -38.00 dBc | at most -40 dBc | missed |" in lines
    assert "| Samples over -40 dBc | 1 of 5 (20.0 %) | none | missed |" in lines
    assert "![IF offset histogram](x.png)" in lines


def test_histogram_is_small_and_repeatable(tmp_path):
    samples = samples_of([0.1 * index for index in range(40)])
    summary = monte_carlo.summarise(samples, LIMITS)
    first, second = tmp_path / "first.png", tmp_path / "second.png"
    for path in (first, second):
        size = monte_carlo.histogram(samples, summary, LIMITS, "title", "made by test", path)
        assert 0 < size <= charts.SIZE_LIMIT
    assert first.read_bytes() == second.read_bytes()


# command line
def test_study_writes_report_and_histogram(tmp_path, monkeypatch, capsys):
    folder = make_run(tmp_path / "run")
    monkeypatch.setattr(monte_carlo, "simulate", lambda runs, schematic, where: "")
    monkeypatch.setattr(monte_carlo.kit, "revision", lambda paths: "abc1234")
    out = tmp_path / "report" / "mc.md"
    assert monte_carlo.main(["--runs", "4", "--out", str(out), "--folder", str(folder)]) == 0
    assert out.read_text().startswith("<!-- Generated by python -m ninversionsizer.mixer.monte_carlo "
                                      f"--runs 4 --out {out} --folder {folder} on commit abc1234;")
    assert (tmp_path / "report" / "mc_offset.png").stat().st_size <= charts.SIZE_LIMIT
    assert "monte_carlo: feedthrough met" in capsys.readouterr().out


def test_study_fails_on_a_missing_sample(tmp_path, monkeypatch, capsys):
    folder = make_run(tmp_path / "run")
    monkeypatch.setattr(monte_carlo, "simulate", lambda runs, schematic, where: "")
    out = tmp_path / "mc.md"
    assert monte_carlo.main(["--runs", "5", "--out", str(out), "--folder", str(folder)]) == 1
    assert "4 of 5 samples came back" in capsys.readouterr().err
    assert not out.exists()


def test_command_of_the_default_run():
    options = monte_carlo.argparse.Namespace(runs=200, schematic=False, out=monte_carlo.OUT,
                                             folder=monte_carlo.FOLDER)
    assert monte_carlo.command(options) == "make mc RUNS=200"


@pytest.mark.parametrize("arguments, message", [
    (["--runs", "1", "--out", "x.md"], "a sigma needs 2 samples"),
    (["--runs", "8", "--schematic"], "a schematic run must name its own --out"),
])
def test_refused_runs(arguments, message, capsys):
    assert monte_carlo.main(arguments) == 1
    assert message in capsys.readouterr().err
