"""The ripple sweep's choice of samples, its deck edit and its reading of the trip bench's output."""
import pytest

from sorrel_trip import ripple_sweep

LOG = "ripple searches in mV from the trip point: 0.1 -0.2\noffset_mv = {offset}\nshift_mv = {shift}\nrusage\n"


def write_runs(folder, corner, values):
    for k, (offset, shift) in enumerate(values, 1):
        run = folder / "spec" / "trip" / f"{corner}_sample_{k}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(LOG.format(offset=offset, shift=shift))


def test_figures_of_a_run():
    assert ripple_sweep.figures(LOG.format(offset="-1.25", shift="0.3")) == {"offset_mv": -1.25, "shift_mv": 0.3}


@pytest.mark.parametrize("text", ["", "Error: the offset search ended at the edge of its range\n",
                                  "offset_mv = 1.0\n", "offset_mv = 1.0\nshift_mv = x\n"])
def test_a_run_without_both_figures_fails(text):
    with pytest.raises(ValueError):
        ripple_sweep.figures(text)


def test_worst_samples_by_magnitude_and_shift(tmp_path):
    # sample 2 has the largest offset magnitude though negative, sample 3 the largest shift
    write_runs(tmp_path, "tt", [(1.0, 0.1), (-2.5, 0.2), (2.0, 0.4)])
    assert ripple_sweep.worst_samples(ripple_sweep.samples(tmp_path, "tt")) == [2, 3]


def test_worst_samples_in_the_other_order(tmp_path):
    write_runs(tmp_path, "tt", [(2.0, 0.4), (-2.5, 0.2), (1.0, 0.1)])
    assert ripple_sweep.worst_samples(ripple_sweep.samples(tmp_path, "tt")) == [1, 2]


def test_one_sample_when_it_is_worst_in_both(tmp_path):
    write_runs(tmp_path, "fast_hot", [(1.0, 0.1), (3.0, 0.5)])
    assert ripple_sweep.worst_samples(ripple_sweep.samples(tmp_path, "fast_hot")) == [2]


def test_missing_runs_fail(tmp_path):
    write_runs(tmp_path, "tt", [(1.0, 0.1)])
    with pytest.raises(ValueError):
        ripple_sweep.samples(tmp_path, "slow_cold")


def test_the_delay_is_set_once():
    deck = "title\n.param ripple_delay=0.5n\n.param edge_delay={ripple_delay}\n"
    assert ".param ripple_delay=2.3n\n" in ripple_sweep.with_delay(deck, 2.3)
    with pytest.raises(ValueError):
        ripple_sweep.with_delay("title\n.param edge_delay=1n\n", 2.3)
