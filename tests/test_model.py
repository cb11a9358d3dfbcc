# ============================================================================
# test_model.py  Known answers for the lane model
# ============================================================================

import math

import numpy as np
import pytest

from fesduplex import measure, model, stateye
from fesduplex.model import Codes, EndInput, LaneView, ModelError, Parameters

UI = model.UI
SPU = model.SAMPLES_PER_UI
DT = UI / SPU
PURE = dict(isi=0.0, reflection=0.0, tail=0.0, next_v=0.0, fext_v=0.0)


# ============================================================================
# Hand-made lane
# ============================================================================
# Every pulse is zero except at samples that fall exactly on the sampling
# instants, so each cursor is one typed-in number.

SAMPLE_INDEX = 48                     # cks at 1.5 UI after the far launch


def spike(entries, length=8 * SPU):
    pulse = np.zeros(length)
    for index, value in entries.items():
        pulse[index] = value
    return pulse


def hand_fields(**changes):
    amp_freq = np.linspace(0.0, 0.5 / DT, 65)
    fields = dict(
        corner="hand", vdd=0.7, ui=UI, dt=DT,
        far_sub=spike({SAMPLE_INDEX: 0.2, SAMPLE_INDEX + SPU: 0.06}),
        echo_sub={0: spike({}), 32: spike({}), 63: spike({})},
        echo_quiet_sub=spike({SAMPLE_INDEX + 2 * SPU: 0.4}),
        next_sub=spike({}), fext_sub=spike({}),
        amp_freq=amp_freq, amp_h={pk: np.ones(amp_freq.size, complex) for pk in range(16)},
        amp_dc_in=np.linspace(-1.0, 1.0, 9), amp_dc_out={pk: np.linspace(-1.0, 1.0, 9)
                                                          for pk in range(16)},
        own_far=spike({SAMPLE_INDEX: 0.2}), far_return=spike({}),
        next_far=spike({}), fext_far=spike({}),
        cks_delay={0: 1.5 * UI, 127: 1.5 * UI},
        noise_rms=0.0, offset_sigma=0.01, vos_step=-0.004, jitter_rms=0.3e-12)
    fields.update(changes)
    return fields


def hand(**changes):
    return Parameters(**hand_fields(**changes))


def run(view, far_bits, own_bits, codes=Codes(), far_codes=Codes(), **flags):
    ours_rx, far_rx = [], []
    for word in range(len(far_bits) // 8):
        ours = EndInput(tuple(own_bits[8 * word:8 * word + 8]), flags.get("quiet", False),
                        flags.get("replica_quiet", False), codes)
        far = EndInput(tuple(far_bits[8 * word:8 * word + 8]), flags.get("far_quiet", False),
                       False, far_codes)
        received, returned = view.step(ours, far)
        ours_rx += received
        far_rx += returned
    return np.array(ours_rx), np.array(far_rx)


@pytest.fixture(scope="module")
def bits():
    rng = np.random.default_rng(5)
    return rng.integers(0, 2, 400), rng.integers(0, 2, 400)


# ============================================================================
# Parameters file
# ============================================================================

def test_round_trip(tmp_path):
    params = model.synthetic(offsets_v=(0.01, -0.02))
    path = tmp_path / "params.npz"
    params.save(path)
    loaded = Parameters.load(path)
    assert loaded.corner == params.corner and loaded.notes == params.notes
    assert loaded.vos_step == params.vos_step and loaded.offsets_v == (0.01, -0.02)
    assert np.array_equal(loaded.far_sub, params.far_sub)
    assert list(loaded.echo_sub) == [0, 32, 63]
    assert np.array_equal(loaded.echo_sub[63], params.echo_sub[63])
    assert np.array_equal(loaded.amp_h[15], params.amp_h[15])
    assert loaded.cks_delay == params.cks_delay


def test_missing_file(tmp_path):
    with pytest.raises(ModelError, match="no Parameters file"):
        Parameters.load(tmp_path / "absent.npz")


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.npz"
    path.write_bytes(b"PK\x03\x04 this is not an archive")
    with pytest.raises(ModelError, match="not a readable"):
        Parameters.load(path)


def test_incomplete_file(tmp_path):
    path = tmp_path / "params.npz"
    model.synthetic().save(path)
    with np.load(path) as archive:
        content = {name: archive[name] for name in archive.files if name != "fext_far"}
    np.savez(path, **content)
    with pytest.raises(ModelError, match="lacks fext_far"):
        Parameters.load(path)


def test_wrong_shape_in_file(tmp_path):
    path = tmp_path / "params.npz"
    model.synthetic().save(path)
    with np.load(path) as archive:
        content = {name: archive[name] for name in archive.files}
    content["amp_h"] = content["amp_h"][:15]
    np.savez(path, **content)
    with pytest.raises(ModelError, match="amp_h"):
        Parameters.load(path)


def test_nan_in_file(tmp_path):
    path = tmp_path / "params.npz"
    model.synthetic().save(path)
    with np.load(path) as archive:
        content = {name: archive[name] for name in archive.files}
    content["far_sub"][40] = np.nan
    np.savez(path, **content)
    with pytest.raises(ModelError, match="far_sub holds NaN"):
        Parameters.load(path)


@pytest.mark.parametrize("name, value, message", [
    ("far_sub", np.zeros((2, 256)), "1-D"),
    ("far_sub", np.zeros(20), "fewer than"),
    ("far_sub", 1000 * spike({48: 0.2}), "not in volts"),
    ("noise_rms", float("nan"), "not a finite"),
    ("noise_rms", 1.5, "wrong unit"),
    ("vos_step", 0.0, "vos_step"),
    ("dt", UI / 31.5, "whole number"),
    ("cks_delay", {0: 93.75, 127: 93.75}, "wrong unit"),
    ("cks_delay", {0: 1e-10}, "lacks code"),
    ("echo_sub", {0: spike({}), 63: spike({}), 64: spike({})}, "outside"),
    ("amp_freq", np.linspace(0.0, 20e9, 65), "below 2/ui"),
    ("offsets_v", (0.01,), "even, odd"),
])
def test_bad_fields(name, value, message):
    with pytest.raises(ModelError, match=message):
        hand(**{name: value})


def test_amp_h_must_cover_every_pk():
    fields = hand_fields()
    del fields["amp_h"][9]
    with pytest.raises(ModelError, match="lacks code"):
        Parameters(**fields)


# ============================================================================
# Large-signal transfer
# ============================================================================

LIMIT = 0.05


def limited(**changes):
    return model.synthetic(amp_limit_v=LIMIT, **changes)


def test_large_signal_is_the_curve_at_unit_slope():
    params = limited()
    levels = np.array([-0.08, -0.05, 0.002, 0.05, 0.08])
    assert model.large_signal(params, 4, levels) == pytest.approx(LIMIT * np.tanh(levels / LIMIT),
                                                                  abs=1e-4)
    assert model.large_signal(params, 4, 0.05) == pytest.approx(0.0381, abs=1e-4)
    assert model.large_signal(params, 4, 0.001) == pytest.approx(0.001, rel=1e-3)


def test_large_signal_goes_on_at_the_end_slopes():
    inputs = np.linspace(-0.1, 0.1, 5)
    curves = {pk: np.array([-0.3, -0.2, 0.0, 0.25, 0.35]) for pk in range(16)}
    params = hand(amp_dc_in=inputs, amp_dc_out=curves)
    # Slope at zero is 4.5, so the table reaches +-0.45 V of the linear path
    assert model.large_signal(params, 0, 0.45) == pytest.approx(0.35)
    assert model.large_signal(params, 0, 0.9) == pytest.approx(0.35 + 0.45 * 0.1 / 0.225)
    assert model.large_signal(params, 0, -0.9) == pytest.approx(-0.3 - 0.45 * 0.1 / 0.225)


def test_worse_side_takes_the_more_compressed_side():
    inputs = np.linspace(-0.1, 0.1, 5)
    for low, high in ((-0.3, 0.35), (-0.35, 0.3)):
        curves = {pk: np.array([low, -0.2, 0.0, 0.2, high]) for pk in range(16)}
        params = hand(amp_dc_in=inputs, amp_dc_out=curves)
        assert model.worse_side(params, 0, [0.4, -0.4]) == pytest.approx([0.3, -0.3])


def test_limited_eye_waveform_and_pattern_levels():
    linear, curved = model.synthetic(**PURE), limited(**PURE)
    rng = np.random.default_rng(3)
    own, far = rng.integers(0, 2, 40), rng.integers(0, 2, 40)
    _, straight = model.eye_waveform(linear, Codes(), own, far)
    _, bent = model.eye_waveform(curved, Codes(), own, far)
    assert np.ptp(straight) > 2 * LIMIT
    assert bent == pytest.approx(LIMIT * np.tanh(straight / LIMIT), abs=1e-4)
    pattern = measure.prbs7(127).astype(float)
    straight, _ = model.pattern_levels(linear, Codes(), pattern, pattern[::-1])
    bent, _ = model.pattern_levels(curved, Codes(), pattern, pattern[::-1])
    assert bent == pytest.approx(LIMIT * np.tanh(straight / LIMIT), abs=1e-4)


def test_limited_stat_eye_and_worst_eye():
    options = dict(noise=False, jitter=False, errors=False)
    straight = model.stat_eye(model.synthetic(**PURE), Codes(), **options)["height_v"]
    bent = model.stat_eye(limited(**PURE), Codes(), **options)["height_v"]
    assert bent == pytest.approx(2 * LIMIT * np.tanh(straight / 2 / LIMIT), rel=2e-3)
    straight = model.worst_eye_v(model.synthetic(**PURE), Codes())
    bent = model.worst_eye_v(limited(**PURE), Codes())
    assert bent == pytest.approx(2 * LIMIT * np.tanh(straight / 2 / LIMIT), rel=2e-3)


def test_lane_view_decides_on_the_limited_level():
    # A lone far level of 0.1 V through a curve that takes it to 0.06 V, against a
    # threshold of 0.07 V: the linear level would decide 1 every time
    inputs = np.linspace(-0.1, 0.1, 5)
    curves = {pk: np.array([-0.06, -0.05, 0.0, 0.05, 0.06]) for pk in range(16)}
    far_bits = np.ones(64, dtype=int)
    own_bits = np.zeros(64, dtype=int)
    for curve, expected in ((inputs, 1), (curves, 0)):
        fields = dict(amp_dc_in=inputs, amp_dc_out=curves) if expected == 0 else {}
        params = hand(far_sub=spike({SAMPLE_INDEX: 0.2}), echo_quiet_sub=spike({}), **fields)
        view = LaneView(params, offsets=(0.07, 0.07), far_offsets=(0.0, 0.0), noise=False,
                        neighbours=False)
        received, _ = run(view, far_bits, own_bits, quiet=True)
        assert set(received[view.latency:].tolist()) == {expected}


@pytest.mark.parametrize("name, value, message", [
    ("amp_dc_in", np.linspace(0.1, 1.0, 9), "span zero"),
    ("amp_dc_in", np.linspace(1.0, -1.0, 9), "strictly increasing"),
    ("amp_dc_out", {pk: np.linspace(1.0, -1.0, 9) for pk in range(16)}, "falls"),
    ("amp_dc_out", {pk: np.linspace(-1.0, 1.0, 8) for pk in range(16)}, "points"),
    ("amp_dc_out", {pk: np.linspace(-1.0, 1.0, 9) for pk in range(15)}, "lacks code"),
    ("amp_dc_out", {pk: np.linspace(-1e3, 1e3, 9) for pk in range(16)}, "not in volts"),
    ("amp_dc_out", {pk: np.array([-1, 0, 0, 0, 0, 0, 0, 0, 1.0]) for pk in range(16)}, "no gain"),
])
def test_bad_transfer_fields(name, value, message):
    with pytest.raises(ModelError, match=message):
        hand(**{name: value})


@pytest.mark.parametrize("drop", ["amp_dc_in", "amp_dc_out"])
def test_transfer_missing_from_file(tmp_path, drop):
    path = tmp_path / "params.npz"
    limited().save(path)
    with np.load(path) as archive:
        content = {name: archive[name] for name in archive.files if name != drop}
    np.savez(path, **content)
    with pytest.raises(ModelError, match=f"lacks {drop}"):
        Parameters.load(path)


def test_transfer_garbled_in_file(tmp_path):
    path = tmp_path / "params.npz"
    limited().save(path)
    with np.load(path) as archive:
        content = {name: archive[name] for name in archive.files}
    content["amp_dc_out"] = content["amp_dc_out"][:, ::-1]
    np.savez(path, **content)
    with pytest.raises(ModelError, match="falls"):
        Parameters.load(path)
    content["amp_dc_out"] = content["amp_dc_out"][:12]
    np.savez(path, **content)
    with pytest.raises(ModelError, match="amp_dc_out must have one row"):
        Parameters.load(path)


def test_transfer_round_trip(tmp_path):
    params = limited()
    path = tmp_path / "params.npz"
    params.save(path)
    loaded = Parameters.load(path)
    assert np.array_equal(loaded.amp_dc_in, params.amp_dc_in)
    assert np.array_equal(loaded.amp_dc_out[7], params.amp_dc_out[7])
    assert model.large_signal(loaded, 7, 0.3) == pytest.approx(model.large_signal(params, 7, 0.3))


@pytest.mark.parametrize("changes", [dict(seg=0x05), dict(rep=64), dict(pk=16), dict(dly=-1),
                                     dict(vos_even=64), dict(vos_odd=-64), dict(rep=3.0)])
def test_bad_codes(changes):
    with pytest.raises(ModelError):
        Codes(**changes)


def test_unknown_synthetic_figure():
    with pytest.raises(ModelError, match="unknown synthetic figure"):
        model.synthetic(main_mv=45)


# ============================================================================
# Pulses
# ============================================================================

def test_echo_linear_in_rep_at_midpoints():
    params = model.synthetic()
    low, middle, high = (params.echo_sub[code] for code in (0, 32, 63))
    assert not np.allclose(low, middle)
    assert np.allclose(model.echo_at(params, 16), 0.5 * (low + middle), atol=1e-15)
    assert np.allclose(model.echo_at(params, 47.5), 0.5 * (middle + high), atol=1e-15)
    assert np.allclose(model.echo_at(params, 63), high, atol=1e-15)


def test_slicer_pulse_gain_and_peaking_tap():
    # G (1 - b e^{-j w ui}) turns cursors (A, r A) into G (A, (r - b) A, -b r A)
    params = model.synthetic(main_v=0.05, isi=0.25, amp_gain=3.0, peaking_step=0.05)
    pulse = model.slicer_pulse(params, 3, "far")
    centre = 48
    assert pulse[centre] == pytest.approx(0.15, abs=1e-9)
    assert pulse[centre + SPU] == pytest.approx(3.0 * (0.25 - 0.15) * 0.05, abs=1e-9)
    assert pulse[centre + 2 * SPU] == pytest.approx(-3.0 * 0.15 * 0.25 * 0.05, abs=1e-9)


def test_replica_is_echo_less_whole_echo():
    params = model.synthetic()
    replica = model.slicer_pulse(params, 5, "replica", 20)
    echo = model.slicer_pulse(params, 5, "echo", 20)
    quiet = model.slicer_pulse(params, 5, "echo_quiet")
    assert np.allclose(replica, echo - quiet)
    # Code 32 matches the driver, so the replica alone is the driver inverted
    driver = model.slicer_pulse(model.synthetic(**PURE), 0, "echo_quiet")
    alone = model.slicer_pulse(model.synthetic(**PURE), 0, "replica", 32)
    assert np.allclose(alone, -driver, atol=1e-12)


# ============================================================================
# LaneView
# ============================================================================
# Cursors: far main 0.1 and post-cursor 0.03, our whole echo 0.2 two UI back,
# replica cancels it exactly. vos_step is -4 mV, so vos = +20 lowers the
# threshold by 80 mV.

def shifted(expected, latency):
    return np.concatenate([np.zeros(latency, int), expected[:len(expected) - latency]])


def test_lane_view_follows_far_bits(bits):
    far_bits, own_bits = bits
    view = LaneView(hand(), offsets=(0.0, 0.0), far_offsets=(0.0, 0.0), neighbours=False)
    assert view.intrinsic_bits == 3 and view.latency == 3
    ours_rx, far_rx = run(view, far_bits, own_bits)
    assert np.array_equal(ours_rx[3:], far_bits[:-3])
    assert np.array_equal(far_rx[3:], own_bits[:-3])


def test_lane_view_latency_bits(bits):
    far_bits, own_bits = bits
    view = LaneView(hand(), latency_bits=5, offsets=(0.0, 0.0), neighbours=False)
    assert view.latency == 8
    ours_rx, _ = run(view, far_bits, own_bits)
    assert np.array_equal(ours_rx[8:], far_bits[:-8])


@pytest.mark.parametrize("offsets, vos_even, rule", [
    ((0.08, 0.0), 0, "and"),        # raised even threshold: needs this and the previous bit
    ((-0.08, 0.0), 0, "or"),        # lowered: either bit will do
    ((0.08, 0.0), 20, "same"),      # vos +20 takes the 80 mV back off
    ((0.08, 0.0), -20, "zero"),     # vos -20 adds 80 mV more
])
def test_lane_view_offset_and_vos_signs(bits, offsets, vos_even, rule):
    far_bits, own_bits = bits
    view = LaneView(hand(), offsets=offsets, neighbours=False)
    ours_rx, _ = run(view, far_bits, own_bits, codes=Codes(vos_even=vos_even))
    previous = np.concatenate([[0], far_bits[:-1]])
    even_rule = {"and": far_bits & previous, "or": far_bits | previous,
                 "same": far_bits, "zero": np.zeros_like(far_bits)}[rule]
    received = ours_rx[3:]
    index = np.arange(3, len(ours_rx))
    even_slot = index % 8 % 2 == 0
    assert np.array_equal(received[even_slot], even_rule[:-3][even_slot])
    assert np.array_equal(received[~even_slot], far_bits[:-3][~even_slot])


def test_lane_view_odd_vos_acts_on_odd_slots_only(bits):
    far_bits, own_bits = bits
    view = LaneView(hand(), offsets=(0.0, 0.0), neighbours=False)
    ours_rx, _ = run(view, far_bits, own_bits, codes=Codes(vos_odd=-40))
    slots = np.arange(len(ours_rx)) % 8
    assert not ours_rx[slots % 2 == 1].any()
    assert np.array_equal(ours_rx[3:][slots[3:] % 2 == 0], far_bits[:-3][slots[3:] % 2 == 0])


def test_lane_view_quiet_modes(bits):
    far_bits, own_bits = bits
    params = hand()

    # Far end and replica quiet: the whole echo shows our bit two UI back
    view = LaneView(params, offsets=(0.0, 0.0), neighbours=False)
    ours_rx, _ = run(view, far_bits, own_bits, replica_quiet=True, far_quiet=True)
    assert np.array_equal(ours_rx[5:], own_bits[:-5])

    # Driver quiet, replica on: the replica alone, of opposite sign
    view = LaneView(params, offsets=(0.0, 0.0), neighbours=False)
    ours_rx, _ = run(view, far_bits, own_bits, quiet=True, far_quiet=True)
    assert np.array_equal(ours_rx[5:], 1 - own_bits[:-5])

    # Everything quiet: the mid level, which a threshold 4 mV low reads as 1
    view = LaneView(params, offsets=(-0.004, 0.004), neighbours=False)
    ours_rx, _ = run(view, far_bits, own_bits, quiet=True, replica_quiet=True, far_quiet=True)
    slots = np.arange(len(ours_rx)) % 2
    assert ours_rx[slots == 0].all() and not ours_rx[slots == 1].any()


def test_lane_view_phase_direction(bits):
    # Our data a quarter UI late puts the whole echo's 104-sample spike on
    # the instant two bits back, and a quarter UI early misses it
    far_bits, own_bits = bits
    params = hand(echo_quiet_sub=spike({SAMPLE_INDEX + 2 * SPU - 8: 0.4}))
    late = LaneView(params, phase_ui=0.25, offsets=(0.0, 0.0), neighbours=False)
    assert late.latency == 3
    ours_rx, _ = run(late, far_bits, own_bits, replica_quiet=True, far_quiet=True)
    assert np.array_equal(ours_rx[5:], own_bits[:-5])
    early = LaneView(params, phase_ui=-0.25, offsets=(0.0, 0.0), neighbours=False)
    ours_rx, _ = run(early, far_bits, own_bits, replica_quiet=True, far_quiet=True)
    assert not ours_rx.any()


def test_lane_view_drawn_offsets_and_noise_follow_seed(bits):
    far_bits, own_bits = bits
    params = hand(noise_rms=0.06)
    first = run(LaneView(params, seed=7), far_bits, own_bits)
    again = run(LaneView(params, seed=7), far_bits, own_bits)
    other = run(LaneView(params, seed=8), far_bits, own_bits)
    assert np.array_equal(first[0], again[0]) and np.array_equal(first[1], again[1])
    assert not np.array_equal(first[0], other[0])

    drawn = np.array([LaneView(params, seed=seed).offsets for seed in range(300)])
    assert np.std(drawn) == pytest.approx(params.offset_sigma, rel=0.12)


def test_lane_view_noise_sigma(bits):
    # Far bits all 1, so P(error) = P(noise < -0.13) with a 0.03 post-cursor
    far_bits = np.ones(8000, int)
    view = LaneView(hand(noise_rms=0.065), offsets=(0.0, 0.0), neighbours=False)
    ours_rx, _ = run(view, far_bits, far_bits)
    errors = np.mean(ours_rx[3:] == 0)
    assert errors == pytest.approx(0.02275, rel=0.2)       # Q(2) for 0.13 / 0.065


def test_lane_view_rejects_bad_words():
    view = LaneView(hand())
    with pytest.raises(ModelError, match="8 bits"):
        view.step(EndInput((0, 1, 0)), EndInput())
    with pytest.raises(ModelError, match="0 or 1"):
        view.step(EndInput((0, 1, 0, 2, 0, 0, 0, 0)), EndInput())
    with pytest.raises(ModelError, match="default"):
        view.step(EndInput(codes=Codes(seg=0x0F)), EndInput())


# ============================================================================
# Oracles
# ============================================================================

@pytest.mark.parametrize("offset, centre", [(0.0, 48), (15e-12, 38), (-15e-12, 58)])
def test_eye_centre_dly(offset, centre):
    # The pure lane's eye spans +-0.5 UI, 20.8 codes, about its centre
    params = model.synthetic(clock_offset_s=offset, **PURE)
    assert model.eye_centre_dly(params, Codes(pk=0)) == centre
    assert model.eye_centres_dly(params, Codes(pk=0))[1] == centre + 41


def test_eye_centre_dly_dead_far_end():
    assert model.eye_centre_dly(model.synthetic(far_dead=True), Codes()) is None


def test_eye_centre_dly_in_lane_view():
    params = model.synthetic(noise_rms=4e-3, clock_offset_s=12e-12)
    centre = model.eye_centre_dly(params, Codes(pk=7))
    rng = np.random.default_rng(2)
    far_bits, own_bits = rng.integers(0, 2, 4000), rng.integers(0, 2, 4000)

    def errors(dly):
        codes = Codes(pk=7, dly=dly)
        view = LaneView(params, offsets=(0.0, 0.0))
        ours_rx, _ = run(view, far_bits, own_bits, codes=codes, far_codes=codes)
        shift = min(range(view.latency - 2, view.latency + 3),
                    key=lambda lag: np.sum(ours_rx[lag:] != far_bits[:len(far_bits) - lag]))
        return np.sum(ours_rx[shift:] != far_bits[:len(far_bits) - shift])

    assert errors(centre) == 0
    assert errors(centre - 21) > 0 and errors(centre + 21) > 0


@pytest.mark.parametrize("zero, landing", [(32, 32), (40, 40), (20.4, 20), (90, 63), (-10, 0)])
def test_least_echo_rep(zero, landing):
    params = model.synthetic(echo_zero_rep=zero, **PURE)
    dly = model.echo_centre_dly(params, Codes(pk=4))
    assert model.least_echo_rep(params, Codes(pk=4, dly=dly)) == landing


def test_echo_centre_dly():
    # Own flat top at 0.75 UI after our launch: 0.75 UI + 1 UI is code 58.3.
    # Our data 0.24 UI later moves it by 10 codes, which brings the eye one
    # UI earlier (code 26.7) inside the range with both edges.
    params = model.synthetic(**PURE)
    assert model.echo_centre_dly(params, Codes(pk=0)) == 58
    assert model.echo_centre_dly(params, Codes(pk=0), phase_ui=0.24) == 26


@pytest.mark.parametrize("isi, landing", [(0.28, 7), (0.12, 3), (0.7, 15)])
def test_tallest_eye_pk(isi, landing):
    params = model.synthetic(isi=isi, reflection=0.0, tail=0.0, next_v=0.0, fext_v=0.0)
    assert model.tallest_eye_pk(params, Codes(dly=48)) == landing


def test_eye_grows_with_every_pk():
    params = model.synthetic(isi=0.7)
    heights = [model.worst_eye_v(params, Codes(dly=48, pk=pk)) for pk in range(16)]
    assert np.all(np.diff(heights) > 0)


def test_worst_eye_by_hand():
    # Cursors 0.144 and 0.04032 at pk 0: 0.144 - 0.04032
    params = model.synthetic(**dict(PURE, isi=0.28))
    assert model.worst_eye_v(params, Codes(pk=0, dly=48)) == pytest.approx(0.144 - 0.04032, abs=1e-9)


def test_toggle_vos():
    params = model.synthetic(offsets_v=(0.03, -0.03))
    assert model.toggle_vos(params, "even") == 14         # 30 mV / 2.2 mV, a negative step
    assert model.toggle_vos(params, "odd") == -14
    assert model.toggle_vos(params, "even", offset_v=-0.044) == -20
    assert model.toggle_vos(params, "odd", offset_v=-0.2) == -63
    assert model.toggle_vos(params, "odd", offset_v=0.2) == 63
    with pytest.raises(ModelError):
        model.toggle_vos(model.synthetic(), "even")
    with pytest.raises(ModelError):
        model.toggle_vos(params, "both")


def test_toggle_vos_in_lane_view():
    params = model.synthetic(offsets_v=(0.03, -0.03), noise_rms=2e-3)
    even, odd = model.toggle_vos(params, "even"), model.toggle_vos(params, "odd")
    silent = np.zeros(4000, int)

    def ones(vos_even, vos_odd):
        view = LaneView(params, neighbours=False)
        ours_rx, _ = run(view, silent, silent, codes=Codes(vos_even=vos_even, vos_odd=vos_odd),
                         quiet=True, replica_quiet=True, far_quiet=True)
        slots = np.arange(len(ours_rx)) % 2
        return ours_rx[slots == 0].mean(), ours_rx[slots == 1].mean()

    middle = ones(even, odd)
    assert 0.2 < middle[0] < 0.8 and 0.2 < middle[1] < 0.8
    assert ones(even - 5, odd - 5) == (0.0, 0.0)
    assert ones(even + 5, odd + 5) == (1.0, 1.0)


# ============================================================================
# Eye of the patterns the lane carries
# ============================================================================
# The peaking lane has the hand lane's far cursors 0.1 and 0.03 and a
# residual echo of 0.05 two UI back, through 1 - 0.04 pk e^{-j w ui}, which
# shifts each cursor by one UI exactly. With our data two bits ahead of the
# far end's, the echo adds to the main cursor and the best tap is pk 5
# (0.2 = 0.03 / 0.15). Complemented it takes away and the eye grows up to
# pk 15, but pk 14 and 15 fall in one code (10.2 and 10.5 steps), so 14 is
# kept. The worst case over all patterns peaks at pk 7.

PRBS = measure.prbs7(127)
TAP = 0.04
FINE = -0.00305                    # vos step, which puts no edge on a code


def peaking_lane(**changes):
    amp_freq = np.arange(0.0, 0.5 / DT + 1.0, 1 / (128 * UI))
    delay = np.exp(-2j * np.pi * amp_freq * UI)
    echo = spike({SAMPLE_INDEX + 2 * SPU: 0.1})
    fields = dict(amp_freq=amp_freq, amp_h={pk: 1 - pk * TAP * delay for pk in range(16)},
                  echo_sub={0: echo, 32: echo, 63: echo}, vos_step=FINE)
    fields.update(changes)
    return hand(**fields)


def half_eye(pk, echo_sign):
    """Smallest one level by hand: main plus the echo, less both post-cursors."""
    tap = TAP * pk
    return 0.1 + 0.05 * echo_sign - abs(0.03 - (0.1 + 0.05 * echo_sign) * tap) - 0.03 * tap


def test_pattern_levels_by_hand():
    far = np.array([1, 0, 0, 1, 1, 1, 0])
    own = np.array([0, 1, 1, 0, 1, 0, 0])
    levels, symbols = model.pattern_levels(peaking_lane(), Codes(pk=2, dly=0), own, far)
    tap = 2 * TAP
    far_s, own_s = 2 * far - 1, 2 * own - 1
    expected = [0.1 * far_s[j] + (0.03 - 0.1 * tap) * far_s[j - 1] - 0.03 * tap * far_s[j - 2]
                + 0.05 * own_s[j - 2] - 0.05 * tap * own_s[j - 3] for j in range(7)]
    assert np.allclose(levels, expected, atol=1e-9)
    assert np.array_equal(symbols, far_s)


def test_pattern_levels_as_eye_waveform():
    params = model.synthetic()
    codes = Codes(pk=7, dly=47, rep=31)
    own, far = PRBS, 1 - np.roll(PRBS, 40)
    levels, _ = model.pattern_levels(params, codes, own, far, phase_ui=0.125)
    time, wave = model.eye_waveform(params, codes, np.tile(own, 3), np.tile(far, 3), phase_ui=0.125)
    instants = (127 + np.arange(127)) * UI + params.sample_time(47)
    assert np.allclose(np.interp(instants, time, wave), levels, atol=1e-9)


@pytest.mark.parametrize("echo_sign, landing", [(1, 5), (-1, 14)])
def test_pattern_tallest_pk_follows_the_alignment(echo_sign, landing):
    params = peaking_lane()
    own = np.roll(PRBS, -2) if echo_sign > 0 else 1 - np.roll(PRBS, -2)
    found = model.pattern_tallest_pk(params, Codes(dly=0), own, PRBS, offsets=(0.0, 0.0))
    assert found["pk"] == landing and found["chance"][landing] == 1.0
    assert model.tallest_eye_pk(params, Codes(dly=0)) == 7
    steps = [int(half_eye(pk, echo_sign) / -FINE) for pk in range(16)]
    assert found["heights"] == [2 * step + 1 for step in steps]


def test_pattern_eye_steps_by_hand():
    # pk 5 with the echo adding: 0.144 V either side, 47.2 steps. Offsets of
    # two steps up and down are taken back by centres of +2 and -2, and left
    # in they leave 45.2 steps either side of the slicer pair.
    params = peaking_lane()
    own = np.roll(PRBS, -2)
    offsets = (-2 * FINE, 2 * FINE)
    found = model.pattern_eye_steps(params, Codes(pk=5, dly=0), own, PRBS, offsets=(0.0, 0.0))
    assert (found["top"], found["bottom"], found["height"]) == (47, 47, 95)
    assert found["expected_height"] == pytest.approx(95.0)
    shifted = model.pattern_eye_steps(params, Codes(pk=5, dly=0, vos_even=2, vos_odd=-2), own,
                                      PRBS, offsets=offsets)
    assert (shifted["top"], shifted["bottom"]) == (47, 47)
    skewed = model.pattern_eye_steps(params, Codes(pk=5, dly=0), own, PRBS, offsets=offsets)
    assert (skewed["top"], skewed["bottom"]) == (45, 45)


@pytest.mark.parametrize("gains, landing", [
    ({3: 1.05, 9: 1.10}, 9),       # 22 and 23 steps either side
    ({3: 1.10, 9: 1.05}, 3),
    ({3: 1.05, 9: 1.06}, 3),       # both 22: the lower code stays
    ({3: 1.06, 9: 1.05}, 3),
])
def test_pattern_tallest_pk_keeps_the_lower_on_a_tie(gains, landing):
    # Half eye 0.07 V over 3.3 mV steps: 21.2 at unit gain
    amp_freq = np.linspace(0.0, 0.5 / DT, 65)
    amp_h = {pk: np.full(65, gains.get(pk, 1.0), complex) for pk in range(16)}
    params = hand(amp_freq=amp_freq, amp_h=amp_h, vos_step=-0.0033)
    found = model.pattern_tallest_pk(params, Codes(), PRBS, PRBS, offsets=(0.0, 0.0))
    assert found["pk"] == landing
    assert found["heights"][0] == 43


def test_pattern_tallest_pk_holds_when_every_eye_is_closed():
    params = peaking_lane(far_sub=spike({}))
    found = model.pattern_tallest_pk(params, Codes(dly=0), PRBS, PRBS, offsets=(0.0, 0.0))
    assert found["pk"] == model.PK_HOLD and max(found["heights"]) == 0


def test_pattern_tallest_pk_with_noisy_edges():
    # Sixteen equal eyes whose top and bottom codes are clean in about 6 of
    # 10 windows: pk 0 stays in most searches, a later code taller by chance
    # in the rest, and the same seed plays the same searches
    params = peaking_lane(far_sub=spike({SAMPLE_INDEX: 0.2}), echo_sub={0: spike({}), 63: spike({})},
                          amp_freq=np.linspace(0.0, 0.5 / DT, 65),
                          amp_h={pk: np.ones(65, complex) for pk in range(16)}, noise_rms=0.004)
    arguments = (params, Codes(), PRBS, PRBS, (0.0, 0.0), 508)
    found = model.pattern_tallest_pk(*arguments, searches=2000)
    assert found["chance"].sum() == pytest.approx(1.0)
    assert found["pk"] == 0 and 0.05 < found["chance"][0] < 0.95
    assert found["chance"][1:].max() < found["chance"][0]
    again = model.pattern_tallest_pk(*arguments, searches=2000)
    assert np.array_equal(found["chance"], again["chance"])


@pytest.mark.parametrize("chances, guess, edge", [
    ([1, 1, 1, 0, 0], 1, 2),        # clean start walks out
    ([1, 1, 1, 0, 0], 4, 2),        # failing start walks in
    ([1, 1, 1, 1, 1], 9, 4),        # guess beyond the range starts at its end
    ([1, 0, 0, 0, 0], 3, 0),        # nothing clean: 0 past point 1
    ([1, 1, 0, 1, 1], 0, 1),        # guess 0 starts at 1, and the walk stops at the first error
])
def test_walk_rules(chances, guess, edge):
    rng = np.random.default_rng(1)
    found = model._walk(np.array(chances, float), np.array([guess]), rng)
    assert found.tolist() == [edge]


def test_pattern_eye_noise_by_hand():
    # Levels +-0.1 with no ISI and 4 mV of noise. At point p each of the 63
    # zero bits of the period fails with Q((0.1 + FINE p) / sigma), and each
    # slicer judges it twice in a window of 508 bits. The chance falls
    # through one half between 29 (0.61) and 30 (0.01).
    params = peaking_lane(far_sub=spike({SAMPLE_INDEX: 0.2}), echo_sub={0: spike({}), 63: spike({})},
                          noise_rms=0.004)
    found = model.pattern_eye_steps(params, Codes(pk=0), PRBS, PRBS, offsets=(0.0, 0.0),
                                    window_bits=508)
    for point in (28, 29, 30):
        wrong = 0.5 * math.erfc((0.1 + FINE * point) / 0.004 / math.sqrt(2))
        clean = found["clean"][found["points"] == point][0]
        assert clean == pytest.approx((1 - wrong) ** (2 * 2 * 63), rel=0.01)
    assert found["top"] == 29 and found["bottom"] == 29


def test_pattern_eye_neighbours_by_hand():
    # Two near neighbours with a 0.01 cursor each, noiseless: the crosstalk
    # is -0.02, 0 or +0.02 with chances 1/4, 1/2, 1/4. From point 27 (82.4
    # mV) to 32 only +0.02 takes a zero (-0.1) over the threshold, and each
    # slicer judges every zero once in a window of 254 bits.
    params = peaking_lane(far_sub=spike({SAMPLE_INDEX: 0.2}), echo_sub={0: spike({}), 63: spike({})},
                          next_sub=spike({SAMPLE_INDEX: 0.02}))
    found = model.pattern_eye_steps(params, Codes(pk=0), PRBS, PRBS, offsets=(0.0, 0.0),
                                    window_bits=254)
    clean = dict(zip(found["points"].tolist(), found["clean"]))
    assert clean[26] == pytest.approx(1.0)
    assert clean[27] == pytest.approx(0.75 ** 126, rel=1e-6)
    assert clean[-27] == pytest.approx(0.75 ** 128, rel=1e-6)
    assert found["top"] == 26 and found["bottom"] == 26
    quiet = model.pattern_eye_steps(params, Codes(pk=0), PRBS, PRBS, offsets=(0.0, 0.0),
                                    window_bits=254, neighbours=False)
    assert quiet["top"] == 32


def test_pattern_eye_edges_in_lane_view():
    # Noiseless, the last clean code either side of the centres shows no
    # error over two periods and the next one does
    params = model.synthetic()
    offsets = (0.004, -0.003)
    own, far = PRBS, 1 - np.roll(PRBS, 40)
    centres = dict(vos_even=model.toggle_vos(params, "even", offsets[0]),
                   vos_odd=model.toggle_vos(params, "odd", offsets[1]))
    codes = Codes(pk=7, dly=47, rep=31, **centres)
    found = model.pattern_eye_steps(params, codes, own, far, offsets, noise=False, neighbours=False)

    def errors(point):
        trial = Codes(pk=7, dly=47, rep=31, vos_even=centres["vos_even"] + point,
                      vos_odd=centres["vos_odd"] + point)
        view = LaneView(params, offsets=offsets, noise=False, neighbours=False)
        ours_rx, _ = run(view, np.tile(far, 5), np.tile(own, 5), codes=trial, far_codes=trial)
        decided = ours_rx[view.latency + 127:view.latency + 381]
        return int(np.sum(decided != np.tile(far, 2)))

    assert errors(found["top"]) == 0 and errors(found["top"] + 1) > 0
    assert errors(-found["bottom"]) == 0 and errors(-found["bottom"] - 1) > 0


@pytest.mark.parametrize("change, message", [
    (dict(own_bits=PRBS[:126], far_bits=PRBS[:126]), "even period"),
    (dict(own_bits=PRBS[:125]), "equal length"),
    (dict(far_bits=np.full(127, 2)), "0 and 1"),
    (dict(far_bits=[1, 0]), "at least 3"),
    (dict(window_bits=0), "window_bits"),
    (dict(offsets=(0.0,)), "even, odd"),
    (dict(offsets=None), "offsets must be given"),
    (dict(codes=(0, 0)), "Codes"),
])
def test_pattern_eye_rejects_bad_input(change, message):
    arguments = dict(params=model.synthetic(), codes=Codes(), own_bits=PRBS, far_bits=PRBS,
                     offsets=(0.0, 0.0))
    arguments.update(change)
    with pytest.raises(ModelError, match=message):
        model.pattern_eye_steps(**arguments)


def test_pattern_levels_keep_the_bit_of_the_main_cursor():
    # A clock two UI later takes the main cursor of the bit launched two
    # slots after the one it is counted against, so the levels decide far bit
    # j + 2. A dly one UI later (32 codes of one sample) moves every cursor a
    # bit on and still decides that bit.
    far = np.array([1, 0, 0, 1, 1, 1, 0])
    far_s = 2 * far - 1
    late = hand(cks_delay={0: 3.5 * UI, 127: 3.5 * UI + 127 * DT})
    levels, symbols = model.pattern_levels(late, Codes(dly=0), far, far)
    expected = [0.1 * far_s[(j + 2) % 7] + 0.03 * far_s[(j + 1) % 7] for j in range(7)]
    assert np.allclose(levels, expected, atol=1e-9)
    assert np.array_equal(symbols, np.roll(far_s, -2))
    levels, symbols = model.pattern_levels(late, Codes(dly=0), far, far, dly=32)
    expected = [0.1 * far_s[(j + 3) % 7] + 0.03 * far_s[(j + 2) % 7] for j in range(7)]
    assert np.allclose(levels, expected, atol=1e-9)
    assert np.array_equal(symbols, np.roll(far_s, -2))


# ============================================================================
# Eyes over the vos range
# ============================================================================
# The far pulse is a triangle of one UI with a peak of 0.2 (a cursor of
# 0.1), and dly moves the clock by one sample a code, so at k codes from the
# peak (dly 64) the only cursor is 0.1 (1 - |k| / 16) times the amplifier's
# flat gain. At a 1 mV step the eye at the peak is 100 steps either side,
# over the range, and at the reach's half (31 steps, 0.031 V) it closes past
# |k| = 11.04.

MV = -0.001


def triangle_lane(gains=None, **changes):
    index = np.arange(8 * SPU)
    far = 0.2 * np.clip(1 - np.abs(index - SAMPLE_INDEX) / 16, 0.0, None)
    amp_freq = np.linspace(0.0, 0.5 / DT, 65)
    amp_h = {pk: np.full(65, (gains or {}).get(pk, 1.0), complex) for pk in range(16)}
    fields = dict(far_sub=far, amp_freq=amp_freq, amp_h=amp_h, vos_step=MV,
                  cks_delay={0: 1.5 * UI - 64 * DT, 127: 1.5 * UI + 63 * DT})
    fields.update(changes)
    return hand(**fields)


def side_half(gain, k=11):
    """Clean steps either side of the centre at k codes from the peak."""
    return math.floor(0.1 * gain * (1 - k / 16) / -MV - 1e-9)


def test_vos_reach():
    assert model.vos_reach(Codes()) == 63
    assert model.vos_reach(Codes(vos_even=2, vos_odd=-1)) == 61
    assert model.vos_reach(Codes(vos_even=-14, vos_odd=-11)) == 49
    assert model.vos_reach(Codes(vos_even=-11, vos_odd=-14)) == 49


def test_pattern_eye_over_the_range():
    params = triangle_lane()
    found = model.pattern_eye_steps(params, Codes(dly=64), PRBS, PRBS, offsets=(0.0, 0.0))
    assert (found["top"], found["bottom"], found["height"], found["over"]) == (63, 63, 127, True)
    shifted = model.pattern_eye_steps(params, Codes(dly=64, vos_even=2, vos_odd=-1), PRBS, PRBS,
                                      offsets=(0.0, 0.0))
    assert (shifted["top"], shifted["bottom"], shifted["over"]) == (61, 62, True)
    inside = model.pattern_eye_steps(triangle_lane(gains={0: 0.5}), Codes(pk=0, dly=64), PRBS,
                                     PRBS, offsets=(0.0, 0.0))
    assert (inside["top"], inside["bottom"], inside["over"]) == (49, 49, False)
    side = model.pattern_eye_steps(params, Codes(dly=64), PRBS, PRBS, offsets=(0.0, 0.0), dly=53)
    assert (side["top"], side["bottom"]) == (side_half(1.0), side_half(1.0)) == (31, 31)


@pytest.mark.parametrize("height, edge", [(31, 11), (20, 12), (45, 8), (5, 15)])
def test_pattern_width_dly_by_hand(height, edge):
    # Clean while 0.1 (1 - |k| / 16) > height mV
    assert edge == math.ceil(16 * (1 - height / 100)) - 1
    found = model.pattern_width_dly(triangle_lane(), Codes(dly=64), PRBS, PRBS, height,
                                    offsets=(0.0, 0.0))
    assert (found["top"], found["bottom"], found["width"]) == (edge, edge, 2 * edge + 1)
    assert found["points"][0] == 64 - 33 and found["points"][-1] == 64 + 33
    clean = dict(zip(found["points"].tolist(), found["clean"]))
    assert clean[64 + edge] == 1.0 and clean[64 + edge + 1] == 0.0
    assert clean[64 + 32] == 0.0            # the next bit's eye, not the one locked to


def test_pattern_width_dly_sees_an_offset():
    # The even slicer sits 31 steps up, at -31 mV, where it judges the zeros.
    # An offset of -5 mV on it closes the eye as 36 steps would, and the same
    # offset on the odd slicer (at +31 mV, judging the ones) opens it.
    closer = model.pattern_width_dly(triangle_lane(), Codes(dly=64), PRBS, PRBS, 31,
                                     offsets=(-0.005, 0.0))
    assert closer["top"] == closer["bottom"] == math.ceil(16 * (1 - 36 / 100)) - 1 == 10
    wider = model.pattern_width_dly(triangle_lane(), Codes(dly=64), PRBS, PRBS, 31,
                                    offsets=(-0.005, -0.005))
    assert wider["top"] == wider["bottom"] == 10


@pytest.mark.parametrize("gains, landing", [
    ({5: 1.2, 9: 1.1}, 5),          # side figures 150 and 138 against 126
    ({5: 1.1, 9: 1.2}, 9),
    ({3: 1.2, 7: 1.2}, 3),          # a tie: the lower code stays
    ({0: 0.505, 1: 0.505}, 2),      # 101 steps inside the range, then over
    ({1: 0.505, 2: 0.505}, 0),      # over first, then inside
])
def test_pattern_tallest_pk_over_the_range(gains, landing):
    params = triangle_lane(gains=gains)
    found = model.pattern_tallest_pk(params, Codes(dly=64), PRBS, PRBS, offsets=(0.0, 0.0),
                                     noise=False, neighbours=False, searches=200)
    assert found["pk"] == landing and found["chance"][landing] == 1.0
    assert found["sides"] == (11.0, 11.0)
    for pk in range(16):
        gain = gains.get(pk, 1.0)
        if gain > 0.63:
            assert found["over"][pk] == 1.0
            assert found["figures"][pk] == pytest.approx(4 * side_half(gain) + 2)
        else:
            assert found["over"][pk] == 0.0 and found["figures"][pk] is None
            assert found["heights"][pk] == 101


def test_pattern_tallest_pk_on_given_sides():
    # Side phases fixed 9 codes out, where the cursor is 0.04375 x gain
    params = triangle_lane(gains={5: 1.2, 9: 1.1})
    found = model.pattern_tallest_pk(params, Codes(dly=64), PRBS, PRBS, offsets=(0.0, 0.0),
                                     noise=False, neighbours=False, searches=50, sides=(9, 9))
    assert found["pk"] == 5 and found["sides"] == (9.0, 9.0)
    assert found["figures"][0] == 4 * side_half(1.0, 9) + 2 == 174
    assert found["figures"][5] == 4 * side_half(1.2, 9) + 2 == 210
    assert found["figures"][9] == 4 * side_half(1.1, 9) + 2 == 194
    for sides, message in (((9,), "up, down"), ((-1, 9), "sides up"), ((9, 65), "sides down")):
        with pytest.raises(ModelError, match=message):
            model.pattern_tallest_pk(params, Codes(dly=64), PRBS, PRBS, offsets=(0.0, 0.0),
                                     searches=5, sides=sides)


@pytest.mark.parametrize("change, message", [
    (dict(height=-1), "height"),
    (dict(height=2.5), "height"),
    (dict(span=0), "span"),
    (dict(window_bits=1), "window_bits"),
    (dict(offsets=(0.0,)), "even, odd"),
    (dict(codes=Codes(seg=0x0F)), "seg"),
])
def test_pattern_width_dly_rejects_bad_input(change, message):
    arguments = dict(params=triangle_lane(), codes=Codes(dly=64), own_bits=PRBS, far_bits=PRBS,
                     height=31, offsets=(0.0, 0.0))
    arguments.update(change)
    with pytest.raises(ModelError, match=message):
        model.pattern_width_dly(**arguments)

# ============================================================================
# Statistical eye
# ============================================================================
# Q at 1e-15 is 7.9413, and at 2e-15 it is 7.8494 (from the normal table).

Q15 = 7.9413
Q15_HALF = 7.8494


def trapezoid(entries, flat=4, ramp=8, length=8 * SPU):
    """Pulse flat for flat samples either side of each centre, then linear
    to zero over ramp samples."""
    index = np.arange(length)
    pulse = np.zeros(length)
    for centre, value in entries.items():
        distance = np.abs(index - centre)
        pulse += value * np.clip((flat + ramp - distance) / ramp, 0.0, 1.0)
    return pulse


def flat_lane(**changes):
    fields = dict(far_sub=trapezoid({SAMPLE_INDEX: 0.2}), echo_quiet_sub=spike({}),
                  noise_rms=0.002)
    fields.update(changes)
    return hand(**fields)


def test_q_factor():
    assert stateye.q_factor(1e-15) == pytest.approx(Q15, abs=1e-4)


def test_one_cursor_with_noise():
    # Symbols +-0.1 and sigma 2 mV: 2 (0.1 - 7.94 * 0.002)
    found = stateye.analyse(np.array([0.1]), np.zeros((1, 0)), 0.002, 0, 1e-15, 0.0)
    assert 2 * found["contour"][0] == pytest.approx(2 * (0.1 - Q15 * 0.002), rel=2e-4)

    eye = model.stat_eye(flat_lane(), Codes(), jitter=False, errors=False)
    assert eye["height_v"] == pytest.approx(2 * (0.1 - Q15 * 0.002), rel=2e-4)
    assert eye["best_height_v"] == pytest.approx(eye["height_v"], rel=1e-6)
    assert eye["assumptions"]["q"] == pytest.approx(Q15, abs=1e-4)


def test_two_cursors_by_hand():
    # Ones read 0.1 +- 0.03, so the inner level is 0.07 without noise. With
    # sigma 2 mV only the lower Gaussian reaches 1e-15, at half its weight:
    # 0.07 - 7.8494 * 0.002 = 0.054301
    params = flat_lane(far_sub=trapezoid({SAMPLE_INDEX: 0.2, SAMPLE_INDEX + SPU: 0.06}))
    quiet = model.stat_eye(params, Codes(), noise=False, jitter=False, errors=False)
    assert quiet["height_v"] == pytest.approx(0.14, rel=3e-4)
    noisy = model.stat_eye(params, Codes(), jitter=False, errors=False)
    assert noisy["height_v"] == pytest.approx(2 * 0.054301, rel=3e-4)

    # The sign of the post-cursor does not matter to the height
    params = flat_lane(far_sub=trapezoid({SAMPLE_INDEX: 0.2, SAMPLE_INDEX + SPU: -0.06}))
    assert model.stat_eye(params, Codes(), jitter=False, errors=False)["height_v"] == \
        pytest.approx(2 * 0.054301, rel=3e-4)


def test_jitter_against_closed_form():
    # A main cursor of slope 2 mV/ps: 0.3 ps rms reads as 0.6 mV more noise
    step = 0.25e-12
    phases = np.arange(-60, 61) * step
    found = stateye.analyse(0.1 + 2e9 * phases, np.zeros((phases.size, 0)), 1e-3,
                            0.3e-12 / step, 1e-15, 0.0)
    centre = 60 - found["reach"]
    assert found["contour"][centre] == pytest.approx(0.1 - Q15 * np.hypot(1e-3, 0.6e-3), rel=2e-4)


def test_threshold_and_phase_errors():
    # Half a 4 mV vos step costs 2 mV a side. cks moves 2 ps a code, so the
    # phase error is 1 ps, half a sample past the flat top on a 8-sample ramp:
    # 0.1 (1 - (0.512 - 0) / 8) once the 4-sample flat top is left
    fields = dict(cks_delay={0: 1.5 * UI - 64 * 2e-12, 127: 1.5 * UI + 63 * 2e-12},
                  far_sub=trapezoid({SAMPLE_INDEX: 0.2}, flat=0, ramp=16))
    params = flat_lane(noise_rms=0.0, **fields)
    assert model.threshold_error(params) == pytest.approx(0.002)
    eye = model.stat_eye(params, Codes(dly=64), jitter=False)
    main = 0.1 * (1 - 1e-12 / (16 * DT))
    assert eye["height_v"] == pytest.approx(2 * (main - 0.002), rel=1e-3)
    assert eye["best_height_v"] == pytest.approx(2 * (0.1 - 0.002), rel=1e-3)
    assert eye["assumptions"]["phase_error_s"] == pytest.approx(1e-12)


def test_threshold_error_beyond_vos_range():
    # 3 sigma of 90 mV against 63 steps of 4 mV leaves 18 mV
    assert model.threshold_error(hand(offset_sigma=0.09)) == pytest.approx(0.018)


def test_aggressor_law():
    assert np.allclose(model.aggressor_scales(3), [1, 1])
    scales = model.aggressor_scales(16, 0.5)
    assert len(scales) == 16
    assert np.allclose(scales[::2], 0.5 ** np.arange(8)) and np.allclose(scales[1::2], scales[::2])
    assert model.COUPLING == pytest.approx(0.08)


def test_crosstalk_in_stat_eye():
    # NEXT cursor 0.01 and FEXT cursor -0.005 per adjacent neighbour
    params = flat_lane(noise_rms=0.0, next_sub=trapezoid({SAMPLE_INDEX: 0.02}),
                       fext_sub=trapezoid({SAMPLE_INDEX: -0.01}))
    options = dict(noise=False, jitter=False, errors=False)
    two = model.stat_eye(params, Codes(), lanes=3, **options)["height_v"]
    assert two == pytest.approx(2 * (0.1 - 2 * 0.015), rel=1e-3)
    row = model.stat_eye(params, Codes(), lanes=16, coupling=0.5, **options)["height_v"]
    assert row == pytest.approx(2 * (0.1 - 0.015 * 2 * (1 - 0.5 ** 8) / 0.5), rel=2e-3)


def test_stat_eye_phase_direction():
    # A residual echo cursor of 0.01 at 104 samples counts only when our
    # data is a quarter UI late
    rows = {code: trapezoid({SAMPLE_INDEX + 2 * SPU - 8: 0.02}) for code in (0, 32, 63)}
    params = flat_lane(noise_rms=0.0, echo_sub=rows)
    options = dict(noise=False, jitter=False, errors=False)
    late = model.stat_eye(params, Codes(), phase_ui=0.25, **options)["height_v"]
    early = model.stat_eye(params, Codes(), phase_ui=-0.25, **options)["height_v"]
    assert late == pytest.approx(2 * (0.1 - 0.01), rel=1e-3)
    assert early == pytest.approx(0.2, rel=1e-3)


def test_stat_eye_width_and_bathtub():
    # Flat top of 9 samples and 8-sample ramps: without noise a one stays
    # above the threshold while the pulse is positive, 24 samples
    params = flat_lane(noise_rms=0.0)
    eye = model.stat_eye(params, Codes(), jitter=False, errors=False, noise=False)
    assert eye["width_ui"] == pytest.approx(24 / SPU, abs=0.01)
    tub = model.bathtub(params, Codes(), jitter=False, errors=False, noise=False)
    assert tub["log10_ber"].min() < -200 and tub["log10_ber"].max() > -1
    assert np.all(np.diff(tub["phase_ui"]) > 0)


def test_stat_eye_of_synthetic_lane():
    params = model.synthetic()
    codes = Codes(pk=7, dly=47)
    eye = model.stat_eye(params, codes)
    worst = model.worst_eye_v(params, codes)
    assert 0.0 < eye["height_v"] < worst - 2 * Q15 * params.noise_rms + 1e-3
    assert eye["assumptions"]["aggressors"] == 16
    assert 0.5 < eye["width_ui"] < 1.0


def test_stat_eye_rejects_bad_input():
    with pytest.raises(stateye.StatEyeError):
        stateye.analyse(np.array([0.1, np.nan]), np.zeros((2, 1)), 0.001, 0, 1e-15, 0.0)
    with pytest.raises(stateye.StatEyeError):
        stateye.analyse(np.array([0.1]), np.zeros((2, 1)), 0.001, 0, 1e-15, 0.0)
    with pytest.raises(ModelError):
        model.stat_eye(flat_lane(), Codes(), ber=0.7)


# ============================================================================
# Waveforms
# ============================================================================

def test_eye_waveform_superposition(bits):
    far_bits, own_bits = bits[0][:40], bits[1][:40]
    params = hand()
    time, wave = model.eye_waveform(params, Codes(), own_bits, far_bits, phase_ui=0.25,
                                    replica_quiet=True)
    assert time[1] - time[0] == pytest.approx(DT)
    far_symbols, own_symbols = 2 * far_bits - 1, 2 * own_bits - 1
    k = np.arange(2, 36)
    assert np.allclose(wave[SAMPLE_INDEX + SPU * k],
                       0.1 * far_symbols[k] + 0.03 * far_symbols[k - 1])
    # Our bits launch a quarter UI (8 samples) late: the echo lands at 112 + 8
    assert np.allclose(wave[SAMPLE_INDEX + 2 * SPU + 8 + SPU * k], 0.2 * own_symbols[k])


def test_eye_waveform_quiet_and_neighbours():
    params = hand(next_sub=spike({SAMPLE_INDEX: 0.02}), fext_sub=spike({SAMPLE_INDEX + 4: 0.04}))
    quiet = np.full(20, 0.5)
    ones = np.ones(20)
    _, wave = model.eye_waveform(params, Codes(), quiet, quiet,
                                 {"left_near": ones, "right_far": ones}, phase_ui=0.5)
    assert wave[SAMPLE_INDEX + 16 + 5 * SPU] == pytest.approx(0.01)    # NEXT, our phase
    assert wave[SAMPLE_INDEX + 4 + 5 * SPU] == pytest.approx(0.02)     # FEXT, far phase
    _, silent = model.eye_waveform(params, Codes(), quiet, quiet)
    assert not silent.any()
    with pytest.raises(ModelError, match="_near or _far"):
        model.eye_waveform(params, Codes(), quiet, quiet, {"left": ones})
    with pytest.raises(ModelError, match="0, 1 or 0.5"):
        model.eye_waveform(params, Codes(), quiet, np.full(20, 2.0))


def test_eye_waveform_at_far_end(bits):
    own_bits = bits[1][:30]
    params = hand(far_return=spike({SAMPLE_INDEX + 2 * SPU: 0.04}))
    _, wave = model.eye_waveform(params, Codes(), own_bits, np.zeros(30), end="far")
    k = np.arange(3, 26)
    assert np.allclose(wave[SAMPLE_INDEX + SPU * k], 0.1 * (2 * own_bits[k] - 1) - 0.02)


def test_model_eye_like_the_lane(bits):
    far_bits, own_bits = bits
    params = hand(far_sub=trapezoid({SAMPLE_INDEX: 0.2, SAMPLE_INDEX + SPU: 0.06}),
                  echo_quiet_sub=spike({}))
    found = model.model_eye(params, Codes(), own_bits[:200], far_bits[:200], first_bit=8, count=160)
    assert found["height"] == pytest.approx(0.14, rel=1e-6)
    assert found["lag"] == 0

    # Clock a UI late: each instant decides the next bit
    late = hand(far_sub=params.far_sub, echo_quiet_sub=spike({}),
                cks_delay={0: 2.5 * UI, 127: 2.5 * UI})
    found = model.model_eye(late, Codes(), own_bits[:200], far_bits[:200], first_bit=8, count=160)
    assert found["height"] == pytest.approx(0.14, rel=1e-6)
    assert found["lag"] == -1


# ============================================================================
# Echo parts and the far end
# ============================================================================

def test_echo_split_pure_trim_error():
    # Replica 6.25 % strong at rep 40 against 32
    split = model.echo_split(model.synthetic(**PURE), Codes(rep=40))
    assert split["main_pct"] == pytest.approx(6.25, rel=1e-6)
    assert split["reflection_pct"] == pytest.approx(0.0, abs=1e-9)
    assert split["tail_pct"] == pytest.approx(0.0, abs=1e-9)
    assert split["best_rep"] == pytest.approx(32.0)


def test_echo_split_by_hand():
    # Whole echo 0.2 V. Residual main part 1 mV per code away from rep 20,
    # a 10 mV reflection spike a round trip after the edge and a 4 mV tail
    # spike 4 UI later
    driver = trapezoid({40: 0.2})
    extra = spike({40 + 20: 0.01, 40 + 4 * SPU: 0.004})
    rows = {code: (code - 20) * 0.001 * driver / 0.2 + extra for code in (0, 32, 63)}
    params = hand(echo_quiet_sub=driver + extra, echo_sub=rows)
    split = model.echo_split(params, Codes(rep=30))
    assert split["best_rep"] == pytest.approx(20.0, abs=1e-6)
    assert split["swing_v"] == pytest.approx(0.2)
    assert split["main_pct"] == pytest.approx(5.0, rel=1e-6)
    assert split["reflection_pct"] == pytest.approx(5.0, rel=1e-6)
    assert split["tail_pct"] == pytest.approx(2.0, rel=1e-6)


def test_guard_steps_by_hand():
    # Own swing 0.4 V at the subtractor, flat amplifier gain 1.1 + 0.2 pk,
    # 3 mV a step: 10 % of 0.44, 1.3 and 1.64 V is 14.7, 30.7 and 54.7 steps
    gains = {pk: np.full(65, 1.1 + 0.2 * pk, complex) for pk in range(16)}
    params = hand(amp_h=gains, vos_step=-0.003)
    assert model.guard_steps(params, Codes(pk=0)) == 14
    assert model.guard_steps(params, Codes(pk=6)) == 30
    assert model.guard_steps(params, Codes(pk=15)) == 54
    assert model.guard_steps(hand(amp_h=gains, vos_step=0.003), Codes(pk=6)) == 30


def test_guard_steps_of_nominal_lane():
    # 10 % of 0.126 V times 3.2 at 2.2 mV a step, at every pk because the
    # analytic amplifier's tap lies a whole UI behind the pulse's top
    params = model.synthetic()
    assert model.guard_steps(params, Codes()) == 18
    assert model.guard_steps(params, Codes(pk=15)) == 18
    assert model.guard_steps(model.synthetic(vos_step=-1.1e-3), Codes()) == 36


def test_guard_steps_rejects_bad_input():
    with pytest.raises(ModelError, match="beyond the range"):
        model.guard_steps(model.synthetic(vos_step=-0.2e-3), Codes())
    with pytest.raises(ModelError, match="no positive main cursor"):
        model.guard_steps(hand(echo_quiet_sub=spike({SAMPLE_INDEX: -0.4})), Codes())
    with pytest.raises(ModelError, match="default segment"):
        model.guard_steps(model.synthetic(), Codes(seg=0x0F))


def test_far_eye():
    # Our main 0.1 against the far end's own return of 0.02 and the adjacent
    # neighbours' NEXT at the far end of 0.005 each
    params = hand(own_far=trapezoid({SAMPLE_INDEX: 0.2}),
                  far_return=trapezoid({SAMPLE_INDEX + SPU: 0.04}),
                  next_far=trapezoid({SAMPLE_INDEX: 0.01}))
    found = model.far_eye(params, Codes())
    assert found["height_v"] == pytest.approx(2 * (0.1 - 0.02 - 2 * 0.005), rel=1e-6)
    assert abs(found["best_phase_s"] - SAMPLE_INDEX * DT) <= 4.5 * DT
    assert found["width_ui"] == pytest.approx(24 / SPU, abs=0.01)
    weak = model.far_eye(hand(own_far=trapezoid({SAMPLE_INDEX: 0.02}),
                              far_return=trapezoid({SAMPLE_INDEX: 0.04})), Codes())
    assert weak["height_v"] <= 0 and weak["width_ui"] == 0.0


# ============================================================================
# Plot generator
# ============================================================================

def test_plot_model(tmp_path):
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "tools" / "plot_model.py"
    spec = importlib.util.spec_from_file_location("plot_model", path)
    tool = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(tool)

    params = tmp_path / "params.npz"
    model.synthetic(corner="tt").save(params)
    assert tool.main([str(params), "--out", str(tmp_path), "--dly", "47"]) == 0
    assert (tmp_path / "stat_eye_tt.png").stat().st_size > 10000
    assert (tmp_path / "bathtub_tt.png").stat().st_size > 10000
    assert tool.main([str(tmp_path / "absent.npz"), "--out", str(tmp_path)]) == 1
