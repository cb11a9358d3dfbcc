# ============================================================================
# test_measure.py  Known answers for the lane measurements
# ============================================================================

import numpy as np
import pytest

from fesduplex import measure

UI = 62.5e-12


# ============================================================================
# Synthetic NRZ waveform
# ============================================================================

def nrz(pattern, crossing, jitter, rise, amplitude=0.1, step=0.25e-12, seed=3):
    """Raised-cosine edges lasting rise UI in full, crossing at k + crossing
    UI, each moved early or late by jitter UI at random."""
    rng = np.random.default_rng(seed)
    time = np.arange(0.0, pattern.size * UI + step / 2, step)
    wave = np.full(time.size, amplitude * (2.0 * pattern[0] - 1.0))
    for index in range(1, pattern.size):
        change = int(pattern[index]) - int(pattern[index - 1])
        if change == 0:
            continue
        centre = (index + crossing + jitter * rng.choice([-1.0, 1.0])) * UI
        first, last = np.searchsorted(time, [centre - rise * UI / 2, centre + rise * UI / 2])
        phase = (time[first:last] - centre) / (rise * UI) + 0.5
        wave[first:last] += change * amplitude * (1.0 - np.cos(np.pi * phase))
        wave[last:] += 2.0 * change * amplitude
    return time, wave


@pytest.fixture(scope="module")
def pattern():
    return np.random.default_rng(11).integers(0, 2, 256).astype(np.uint8)


# ============================================================================
# PRBS7
# ============================================================================

def test_prbs7_first_bits():
    # b[n] = b[n-6] ^ b[n-7] with the seven bits before b[0] all 1:
    # b0..b5 = 1^1 = 0, b6 = b0^1 = 1, b7..b11 = 0, b12 = b6^b5 = 1, b13 = b7^b6 = 1
    expected = [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1]
    assert measure.prbs7(14).tolist() == expected
    assert measure.prbs7(14).dtype == np.uint8


def test_prbs7_period_and_ones():
    bits = measure.prbs7(254, state=0x35)
    assert np.array_equal(bits[:127], bits[127:])
    assert int(bits[:127].sum()) == 64
    assert all(np.any(np.roll(bits[:127], shift) != bits[:127]) for shift in range(1, 127))


@pytest.mark.parametrize("count, state", [(0, 0x7F), (-4, 0x7F), (2.5, 0x7F), (10, 0), (10, 0x80)])
def test_prbs7_bad_input(count, state):
    with pytest.raises(ValueError):
        measure.prbs7(count, state)


# ============================================================================
# Checker
# ============================================================================

def test_compare_positive_lag():
    sent = np.random.default_rng(7).integers(0, 2, 600)
    received = sent[5:405].copy()
    received[[17, 300]] ^= 1
    assert measure.compare(sent, received) == dict(errors=2, bits=400, lag=5)


def test_compare_negative_lag():
    sent = np.random.default_rng(7).integers(0, 2, 600)
    received = np.concatenate(([1, 0, 1], sent[:300]))
    received[[50, 200]] ^= 1
    assert measure.compare(sent, received) == dict(errors=2, bits=300, lag=-3)


def test_compare_prbs_tie_takes_smallest_lag():
    sent = measure.prbs7(1000)
    assert measure.compare(sent, sent[300:500]) == dict(errors=0, bits=200, lag=46)


def test_compare_alias_does_not_hide_error():
    # Lag -127 overlaps only bits 127 on and would show no error
    sent = measure.prbs7(400)
    received = sent.copy()
    received[10] ^= 1
    assert measure.compare(sent, received) == dict(errors=1, bits=400, lag=0)


@pytest.mark.parametrize("sent, received", [([], [0, 1]), ([0, 1, 2] * 100, [0, 1] * 100),
                                            ([0, 1] * 30, [0, 1] * 30), (None, [0, 1])])
def test_compare_bad_input(sent, received):
    with pytest.raises(ValueError):
        measure.compare(sent, received)


# ============================================================================
# Sampling
# ============================================================================

def test_sample_interpolates():
    time = [0.0, 1.0, 2.0, 3.0]
    wave = [0.0, 1.0, 0.0, -1.0]
    bits = measure.sample(time, wave, [0.5, 1.25, 2.9, 0.6], 0.55)
    assert bits.tolist() == [0, 1, 0, 1]
    assert bits.dtype == np.uint8


@pytest.mark.parametrize("time, wave, instants", [([0, 1, 2], [0, 1, 0], [2.5]),
                                                  ([0, 2, 1], [0, 1, 0], [0.5]),
                                                  ([0, 1, 2], [0, 1], [0.5]),
                                                  ([0, 1, 2], [0, "x", 1], [0.5])])
def test_sample_bad_input(time, wave, instants):
    with pytest.raises(ValueError):
        measure.sample(time, wave, instants, 0.0)


# ============================================================================
# Eye
# ============================================================================

def test_eye_asymmetric(pattern):
    # Crossings at -0.1 +- 0.2 UI with 0.6 UI edges: open from 0.1 to 0.7,
    # full 0.2 V at 0.4 where the late rise ends and the early fall begins
    time, wave = nrz(pattern, crossing=-0.1, jitter=0.2, rise=0.6)
    result = measure.eye(time, wave, UI, 2 * UI, pattern[2:-2], phases=61)
    assert result["height"] == pytest.approx(0.2, abs=1e-4)
    assert result["best_phase_ui"] == pytest.approx(0.4, abs=1e-9)
    assert result["left_ui"] == pytest.approx(0.1, abs=1e-3)
    assert result["right_ui"] == pytest.approx(0.7, abs=1e-3)
    assert result["width_ui"] == pytest.approx(0.6, abs=2e-3)


def test_eye_threshold_narrows(pattern):
    # At 50 mV the ones clear the threshold once sin(pi*(p - 0.1)/0.6) > 0.5
    time, wave = nrz(pattern, crossing=-0.1, jitter=0.2, rise=0.6)
    result = measure.eye(time, wave, UI, 2 * UI, pattern[2:-2], threshold=0.05, phases=61)
    assert result["height"] == pytest.approx(0.2, abs=1e-4)
    assert result["left_ui"] == pytest.approx(0.2, abs=1e-3)
    assert result["right_ui"] == pytest.approx(0.6, abs=1e-3)


def test_eye_stops_at_phase_one(pattern):
    time, wave = nrz(pattern, crossing=0.35, jitter=0.2, rise=0.6)
    result = measure.eye(time, wave, UI, 2 * UI, pattern[2:-2], phases=61)
    assert result["best_phase_ui"] == pytest.approx(0.85, abs=1e-9)
    assert result["left_ui"] == pytest.approx(0.55, abs=1e-3)
    assert result["right_ui"] == 1.0
    assert result["width_ui"] == pytest.approx(0.45, abs=1e-3)


def test_eye_closed(pattern):
    time, wave = nrz(pattern, crossing=-0.1, jitter=0.2, rise=0.6)
    result = measure.eye(time, wave, UI, 2 * UI, pattern[3:-1], phases=61)
    assert result["height"] < -0.05
    assert result["width_ui"] == 0.0
    assert result["left_ui"] == result["right_ui"] == result["best_phase_ui"]


def test_eye_bad_input(pattern):
    time, wave = nrz(pattern[:16], crossing=0.0, jitter=0.0, rise=0.5, step=1e-12)
    with pytest.raises(ValueError):
        measure.eye(time, wave, UI, 2 * UI, pattern[:16])
    with pytest.raises(ValueError):
        measure.eye(time, wave, UI, 0.0, np.ones(8))
    with pytest.raises(ValueError):
        measure.eye(time, wave, UI, 0.0, [])
    with pytest.raises(ValueError):
        measure.eye(None, wave, UI, 0.0, pattern[:8])
    with pytest.raises(ValueError):
        measure.eye(time, wave, -UI, 0.0, pattern[:8])


# ============================================================================
# Swing, energy, margin and echo
# ============================================================================

def test_peak_to_peak_both_orders():
    time = np.arange(11.0)
    rise_first = np.array([0, 0, 0, 0.3, 0, 0, -0.1, 0, 0, 1.0, 0])
    assert measure.peak_to_peak(time, rise_first, 2, 8) == pytest.approx(0.4)
    assert measure.peak_to_peak(time, -rise_first, 2, 8) == pytest.approx(0.4)
    assert measure.peak_to_peak([0, 1], [0, 1], 0.25, 0.5) == pytest.approx(0.25)


@pytest.mark.parametrize("t0, t1", [(3, 3), (5, 2), (-1, 4), (2, 11)])
def test_peak_to_peak_bad_window(t0, t1):
    with pytest.raises(ValueError):
        measure.peak_to_peak(np.arange(11.0), np.zeros(11), t0, t1)


def test_energy_constant_current():
    time = np.linspace(0.0, 2e-9, 201)
    current = np.full(time.size, 10e-3)
    assert measure.energy_pj_per_bit(time, current, 0.7, 0.5e-9, 1.5e-9, 16) == pytest.approx(0.4375)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, -current, 0.7, 0.5e-9, 1.5e-9, 16)


def test_energy_ramp_window_ends():
    # 10 mA/ns ramp over 0.255 to 1.255 ns: 7.55 pC, 5.285 pJ, over 16 bits
    time = np.linspace(0.0, 2e-9, 201)
    current = 10e-3 * time / 1e-9
    energy = measure.energy_pj_per_bit(time, current, 0.7, 0.255e-9, 1.255e-9, 16)
    assert energy == pytest.approx(0.3303125)


@pytest.mark.parametrize("points, vdd, t0, t1, bits", [(21, 0.7, 0.5e-9, 1.5e-9, 0),
                                                       (21, 0.7, 1.5e-9, 0.5e-9, 16),
                                                       (21, 0.7, 0.5e-9, 2.5e-9, 16),
                                                       (21, 0.0, 0.5e-9, 1.5e-9, 16),
                                                       (20, 0.7, 0.5e-9, 1.5e-9, 16)])
def test_energy_bad_input(points, vdd, t0, t1, bits):
    time = np.linspace(0.0, 2e-9, points)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(time, np.full(21, 1e-3), vdd, t0, t1, bits)


def test_sampling_margin():
    edges = dict(left_ui=0.1, right_ui=0.7)
    assert measure.sampling_margin_ps(edges, 0.3, UI) == pytest.approx(12.5)
    assert measure.sampling_margin_ps(edges, 0.6, UI) == pytest.approx(6.25)
    assert measure.sampling_margin_ps(edges, 0.8, UI) == pytest.approx(-6.25)
    assert measure.sampling_margin_ps(edges, 0.05, UI) == pytest.approx(-3.125)


@pytest.mark.parametrize("edges, ui", [(dict(left_ui=0.1), UI), (dict(left_ui=0.1, right_ui=0.7), 62.5),
                                       (dict(left_ui=0.7, right_ui=0.1), UI), (None, UI)])
def test_sampling_margin_bad_input(edges, ui):
    with pytest.raises(ValueError):
        measure.sampling_margin_ps(edges, 0.4, ui)


def test_echo_percent():
    assert measure.echo_percent(0.02, 0.5, 0.35) == pytest.approx(11.428571, rel=1e-6)
    for gain, swing in [(0.0, 0.35), (0.5, -0.35), (0.5, float("nan"))]:
        with pytest.raises(ValueError):
            measure.echo_percent(0.02, gain, swing)


# ============================================================================
# Eye over several runs
# ============================================================================

def test_eye_union_takes_the_worse_record_in_either_order(pattern):
    # One record of 0.1 V swing with 0.6 UI edges and one of 0.05 V with
    # sharp edges: the union keeps the small one's height and the slow one's
    # width, whichever comes first.
    slow = nrz(pattern, crossing=-0.1, jitter=0.2, rise=0.6)
    small = nrz(pattern, crossing=0.0, jitter=0.0, rise=0.1, amplitude=0.05)
    records = [(slow[0], slow[1], 2 * UI, pattern[2:-2]), (small[0], small[1], 2 * UI, pattern[2:-2])]
    for order in (records, records[::-1]):
        result = measure.eye_union(order, UI, phases=61)
        assert result["height"] == pytest.approx(0.1, abs=1e-4)
        assert result["left_ui"] == pytest.approx(0.1, abs=1e-3)
        assert result["right_ui"] == pytest.approx(0.7, abs=1e-3)


def test_eye_union_of_one_record_is_its_eye(pattern):
    time, wave = nrz(pattern, crossing=-0.1, jitter=0.2, rise=0.6)
    alone = measure.eye(time, wave, UI, 2 * UI, pattern[2:-2], phases=61)
    union = measure.eye_union([(time, wave, 2 * UI, pattern[2:-2])], UI, phases=61)
    assert union == pytest.approx(alone)


def test_eye_union_shifted_records_narrow(pattern):
    # Open on 0.1 to 0.7 and on 0.3 to 0.9 UI: together only 0.3 to 0.7
    early = nrz(pattern, crossing=-0.1, jitter=0.2, rise=0.6)
    late = nrz(pattern, crossing=0.1, jitter=0.2, rise=0.6)
    result = measure.eye_union([(early[0], early[1], 2 * UI, pattern[2:-2]),
                                (late[0], late[1], 2 * UI, pattern[2:-2])], UI, phases=61)
    assert result["left_ui"] == pytest.approx(0.3, abs=1e-3)
    assert result["right_ui"] == pytest.approx(0.7, abs=1e-3)
    assert result["height"] < 0.2


def test_eye_union_bad_input(pattern):
    time, wave = nrz(pattern[:16], crossing=0.0, jitter=0.0, rise=0.5, step=1e-12)
    with pytest.raises(ValueError):
        measure.eye_union([], UI)
    with pytest.raises(ValueError):
        measure.eye_union([(time, wave, 0.0)], UI)
    with pytest.raises(ValueError):
        measure.eye_union([(time, wave[:-1], 0.0, pattern[:8])], UI)
    with pytest.raises(ValueError):
        measure.eye_union([(time, wave, 2 * UI, pattern[:16])], UI)
    with pytest.raises(ValueError):
        measure.eye_union([(time, wave, 0.0, np.ones(8))], UI)


# ============================================================================
# Charge of a driven pin
# ============================================================================

def driven_pin(period=125e-12, edge=15e-12, vdd=0.7, ohm=50.0, farad=20e-15, stop=1e-9, step=0.05e-12):
    """Clock source through a resistor into a capacitor, and the current
    that charges the capacitor."""
    time = np.arange(0.0, stop + step / 2, step)
    phase = np.mod(time - 20e-12, period)
    source = vdd * np.clip(np.minimum(phase / edge, (period / 2 + edge - phase) / edge), 0.0, 1.0)
    pin = np.zeros(time.size)
    decay = np.exp(-step / (ohm * farad))
    for index in range(1, time.size):
        pin[index] = source[index] + (pin[index - 1] - source[index]) * decay
    return time, source, farad * np.gradient(pin, time)


def test_pullup_charge_counts_rising_edges_only():
    # Window 0.1 to 0.88 ns holds the rises at 145, 270, ... 770 ps: six of
    # them, each charging 20 fF to 0.7 V, so 6 x 14 fC. Counting the falls
    # too would give twice that, and a signed total over every edge nothing.
    time, source, current = driven_pin()
    charge = measure.pullup_charge(time, source, current, 0.1e-9, 0.88e-9)
    assert charge / 1e-15 == pytest.approx(6 * 14.0, rel=0.01)


def test_pullup_charge_window_cuts_a_high_phase():
    # A window that opens in a settled high phase loses that phase's edge,
    # and one that closes inside a rise keeps the part charged so far
    time, source, current = driven_pin()
    later = measure.pullup_charge(time, source, current, 0.2e-9, 0.88e-9)
    assert later / 1e-15 == pytest.approx(5 * 14.0, rel=0.01)
    cut = measure.pullup_charge(time, source, current, 0.2e-9, 0.9e-9)
    assert 5 * 14.0 * 1.01 < cut / 1e-15 < 6 * 14.0 * 0.99


def test_pullup_charge_bad_input():
    time, source, current = driven_pin()
    with pytest.raises(ValueError, match="sign"):
        measure.pullup_charge(time, source, -current, 0.1e-9, 0.9e-9)
    with pytest.raises(ValueError):
        measure.pullup_charge(time, source[:-1], current, 0.1e-9, 0.9e-9)
    with pytest.raises(ValueError):
        measure.pullup_charge(time, source, current, 0.9e-9, 0.1e-9)
    with pytest.raises(ValueError):
        measure.pullup_charge(time, source, current, 0.1e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.pullup_charge(time, None, current, 0.1e-9, 0.9e-9)


# ============================================================================
# Delay line by code
# ============================================================================

def test_delay_steps_known_line():
    # 1.5 ps a code from 80 ps, with one step of 1.9 ps into code 5
    delays = 80e-12 + 1.5e-12 * np.arange(8)
    delays[5:] += 0.4e-12
    summary = measure.delay_steps(range(8), delays)
    assert summary["range_s"] == pytest.approx(10.9e-12)
    assert summary["step_max_s"] == pytest.approx(1.9e-12)
    assert summary["code_max"] == 5
    assert summary["step_min_s"] == pytest.approx(1.5e-12)
    assert summary["monotonic"] is True
    assert measure.delay_line_misses(summary, 2e-12, 10e-12) == []
    assert measure.delay_line_misses(summary, 1.8e-12, 12e-12) == ["step", "range"]


def test_delay_steps_worst_in_either_order():
    # The large step first, then last, is found by position
    early = measure.delay_steps(range(10, 14), [0.0, 3e-12, 4e-12, 5e-12])
    late = measure.delay_steps(range(10, 14), [0.0, 1e-12, 2e-12, 5e-12])
    assert (early["code_max"], early["step_max_s"]) == (11, pytest.approx(3e-12))
    assert (late["code_max"], late["step_max_s"]) == (13, pytest.approx(3e-12))
    assert (early["code_min"], late["code_min"]) == (12, 11)


def test_delay_steps_backward_step_is_not_monotonic():
    summary = measure.delay_steps(range(4), [10e-12, 11e-12, 10.8e-12, 12e-12])
    assert summary["monotonic"] is False
    assert summary["step_min_s"] == pytest.approx(-0.2e-12)
    assert summary["code_min"] == 2
    assert measure.delay_line_misses(summary, 2e-12, 1e-12) == ["monotonic"]


def test_delay_steps_bad_input():
    with pytest.raises(ValueError, match="run up by one"):
        measure.delay_steps([0, 1, 3], [0.0, 1e-12, 2e-12])
    with pytest.raises(ValueError, match="run up by one"):
        measure.delay_steps([2, 1, 0], [0.0, 1e-12, 2e-12])
    with pytest.raises(ValueError, match="codes but"):
        measure.delay_steps(range(3), [0.0, 1e-12])
    with pytest.raises(ValueError, match="seconds"):
        measure.delay_steps(range(3), [80.0, 81.5, 83.0])
    with pytest.raises(ValueError):
        measure.delay_steps(range(3), [0.0, float("nan"), 2e-12])
    with pytest.raises(ValueError):
        measure.delay_steps(["0", "1"], [0.0, 1e-12])
    with pytest.raises(ValueError):
        measure.delay_steps(None, [0.0, 1e-12])
    with pytest.raises(ValueError):
        measure.delay_steps([0], [0.0])
    with pytest.raises(ValueError, match="delay_steps"):
        measure.delay_line_misses({"range_s": 1e-10}, 2e-12, 1e-10)
    with pytest.raises(ValueError, match="seconds"):
        measure.delay_line_misses(measure.delay_steps(range(2), [0.0, 1e-12]), 2.0, 125.0)


# ============================================================================
# Edge timing
# ============================================================================

def ramp_edge(rising, start=20e-12, length=10e-12, low=0.2, high=0.5):
    time = np.linspace(0.0, 100e-12, 20001)
    share = np.clip((time - start) / length, 0.0, 1.0)
    return time, (low + (high - low) * share) if rising else (high - (high - low) * share)


def rc_edge(rising, tau, start=20e-12, low=0.2, high=0.5):
    time = np.linspace(0.0, 150e-12, 30001)
    share = np.where(time < start, 0.0, 1.0 - np.exp(-(time - start) / tau))
    return time, (low + (high - low) * share) if rising else (high - (high - low) * share)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_timing_of_a_ramp(rising):
    time, wave = ramp_edge(rising)
    found = measure.edge_timing(time, wave, 0.0, 100e-12, rising)
    assert found["t20_80"] == pytest.approx(6e-12, rel=1e-3)
    assert found["settle"] == pytest.approx(4.5e-12, rel=1e-3)
    assert found["t50"] == pytest.approx(25e-12, rel=1e-3)
    assert found["swing"] == pytest.approx(0.3 if rising else -0.3, rel=1e-6)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_timing_of_a_single_pole(rising):
    tau = 6e-12
    time, wave = rc_edge(rising, tau)
    found = measure.edge_timing(time, wave, 0.0, 150e-12, rising)
    assert found["t20_80"] == pytest.approx(tau * np.log(4.0), rel=2e-3)
    assert found["settle"] == pytest.approx(tau * np.log(10.0), rel=2e-3)


@pytest.mark.parametrize("taus", [(8e-12, 4e-12), (4e-12, 8e-12)])
def test_edge_timing_reads_each_edge_in_its_own_window(taus):
    time = np.linspace(0.0, 400e-12, 40001)
    up = np.where(time < 50e-12, 0.0, 1.0 - np.exp(-(time - 50e-12) / taus[0]))
    down = np.where(time < 250e-12, 0.0, 1.0 - np.exp(-(time - 250e-12) / taus[1]))
    wave = 0.2 + 0.3 * (up - down)
    rise = measure.edge_timing(time, wave, 0.0, 200e-12, True)
    fall = measure.edge_timing(time, wave, 200e-12, 400e-12, False)
    assert rise["settle"] == pytest.approx(taus[0] * np.log(10.0), rel=5e-3)
    assert fall["settle"] == pytest.approx(taus[1] * np.log(10.0), rel=5e-3)
    assert fall["t50"] - rise["t50"] == pytest.approx(200e-12 + (taus[1] - taus[0]) * np.log(2.0), rel=1e-3)


def test_edge_timing_counts_a_late_tail():
    time, wave = ramp_edge(True)
    tail = np.where(time > 40e-12, 0.03 * np.exp(-(time - 40e-12) / 10e-12), 0.0)
    found = measure.edge_timing(time, wave - tail, 0.0, 100e-12, True)
    # 0.03 V of 0.3 V is 10%, so the tail stays outside the 5% band until ln 2 tau
    assert found["settle"] == pytest.approx(40e-12 + 10e-12 * np.log(2.0) - 25e-12, rel=1e-3)


def test_edge_timing_rejects_the_other_polarity():
    time, wave = ramp_edge(False)
    with pytest.raises(ValueError, match="rising edge"):
        measure.edge_timing(time, wave, 0.0, 100e-12, True)


def test_edge_timing_rejects_an_unsettled_window():
    time, wave = rc_edge(True, 6e-12)
    with pytest.raises(ValueError, match="settled"):
        measure.edge_timing(time, wave, 0.0, 30e-12, True)


@pytest.mark.parametrize("change", ["missing", "flat", "nan", "short", "band", "outside"])
def test_edge_timing_bad_input(change):
    time, wave = ramp_edge(True)
    args = dict(time=time, wave=wave, t0=0.0, t1=100e-12, rising=True)
    if change == "missing":
        args["wave"] = None
    elif change == "flat":
        args["wave"] = np.full(time.size, 0.35)
    elif change == "nan":
        args["wave"] = np.where(time > 50e-12, np.nan, wave)
    elif change == "short":
        args["wave"] = wave[:-5]
    elif change == "band":
        args["band"] = 0.5
    else:
        args["t1"] = 200e-12
    with pytest.raises(ValueError):
        measure.edge_timing(**args)
