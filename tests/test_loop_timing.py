"""Release and first injection of the loop bench's probes and runs."""

import pytest

import injection
import loop

NS = 1e-9


@pytest.mark.parametrize("release_at, cycle", [(1.7 * NS, 1), (1.5 * NS, 1), (2.5 * NS, 2),
                                                (3.9 * NS, 2), (4.1 * NS, 3)])
def test_first_injection_follows_the_falling_edge_after_the_release(release_at, cycle):
    assert loop.first_injection(release_at) == cycle


def test_release_comes_after_the_v_i_and_the_first_falling_edge():
    assert loop.RELEASE >= max(injection.VI_SETTLE.values())
    assert loop.RELEASE > loop.REF_START + loop.T_REF / 2
    assert loop.first_injection(loop.RELEASE) == 2
