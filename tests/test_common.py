import pytest

from fidra.bench import common


# SAMPLED LEVELS

def test_a_level_halfway_between_two_samples_is_their_mean():
    times, values = [0.0, 1e-12, 3e-12], [0.0, 1.2, 0.4]
    assert common.level_at(times, values, 0.5e-12) == pytest.approx(0.6)
    assert common.level_at(times, values, 2e-12) == pytest.approx(0.8)
