import math

import pytest

from benches import sensor
from benches.simulate import SimulationError

VDDD = 1.2


def waveform(order=(0, 1, 2, 3, 4, 5, 0), step=0.01e-6, glitch=0.0):
    """Six 2 us states after a reset state, each with its own VBE and dVBE, and a settling glitch."""
    times, vbe, vbe5, sense, bits = [], [], [], [], [[], [], []]
    starts = [0.0] + [2e-6 * (index + 1) for index in range(len(order) - 1)]
    stop = starts[-1] + 2e-6
    count = int(round(stop / step))
    for index in range(count + 1):
        time = index * step
        slot = max(number for number, start in enumerate(starts) if time >= start - 1e-15)
        state = order[slot]
        age = time - starts[slot]
        base = 0.6 + 0.001 * state
        delta = 0.04 + 0.0001 * state
        settling = glitch * math.exp(-age / 0.1e-6) if slot else 0.0
        times.append(time)
        sense.append(0.0001)
        vbe.append(base + 0.0001 + settling)
        vbe5.append(base + 0.0001 + delta)
        for bit in range(3):
            bits[bit].append(VDDD * ((state >> bit) & 1))
    return [times, vbe, vbe5, sense, *bits]


def test_known_state_means():
    vbe, dvbe, rotation, states = sensor.settled_states(waveform(), VDDD)
    assert math.isclose(vbe, 0.6 + 0.001 * 2.5, rel_tol=1e-9)
    assert math.isclose(dvbe, 0.04 + 0.0001 * 2.5, rel_tol=1e-9)
    assert math.isclose(states[3][1], 0.0403, rel_tol=1e-9)
    assert math.isclose(rotation, dvbe, rel_tol=1e-3)


def test_glitch_stays_out_of_the_settled_mean():
    vbe, dvbe, rotation, _ = sensor.settled_states(waveform(glitch=0.01), VDDD)
    assert math.isclose(dvbe, 0.04025, rel_tol=1e-6)
    # the glitch lowers dVBE in the whole-rotation mean only
    assert rotation < dvbe * (1 - 1e-3)


def test_wrong_order_is_refused():
    with pytest.raises(SimulationError, match="did not run"):
        sensor.settled_states(waveform(order=(0, 1, 3, 2, 4, 5, 0)), VDDD)


def test_short_run_is_refused():
    with pytest.raises(SimulationError):
        sensor.settled_states(waveform(order=(0, 1, 2, 3)), VDDD)
