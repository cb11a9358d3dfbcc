# ============================================================================
# test_peaking.py  Known answers for the checks of the peaking search
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

from fesduplex import model

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import peaking  # noqa: E402
from peaking import Eye, PeakError, Scan, Search  # noqa: E402

NEAR, SCANS, HOLD = 2, 4, 8


def first_pass(scores):
    return [Scan(pk, 0, score) for pk, score in enumerate(scores)]


def again(sums_by_pk):
    """SCANS scans of each code whose figures add up to the sum given."""
    scans = []
    for pk, total in sums_by_pk.items():
        part = [total // SCANS] * SCANS
        part[0] += total - sum(part)
        scans += [Scan(pk, 1, figure) for figure in part]
    return scans


# ============================================================================
# Decision
# ============================================================================

PEAKED = [30, 34, 38, 42, 46, 50, 52, 53, 51, 46, 42, 38, 34, 30, 26, 22]


def test_first_pass_alone_keeps_the_highest():
    scores = [20] * 16
    scores[9] = 40
    kept, near, sums = peaking.decide(first_pass(scores), NEAR, HOLD)
    assert (kept, near, sums) == (9, [], {})


def test_near_codes_are_ranked_on_their_sums():
    # pk 6, 7 and 8 lie within two steps of 53 at pk 7, pk 5 does not
    kept, near, sums = peaking.decide(first_pass(PEAKED) + again({6: 210, 7: 206, 8: 201}),
                                      NEAR, HOLD)
    assert near == [6, 7, 8]
    assert kept == 6
    assert sums == {6: 210, 7: 206, 8: 201}


@pytest.mark.parametrize("sums, kept", [({6: 200, 7: 204, 8: 190}, 7),
                                        ({6: 204, 7: 200, 8: 190}, 6),
                                        ({6: 190, 7: 200, 8: 204}, 8)])
def test_the_highest_sum_wins_in_either_order(sums, kept):
    assert peaking.decide(first_pass(PEAKED) + again(sums), NEAR, HOLD)[0] == kept


def test_a_tie_keeps_the_lower_code():
    assert peaking.decide(first_pass(PEAKED) + again({6: 204, 7: 204, 8: 204}),
                          NEAR, HOLD)[0] == 6


def test_first_pass_tie_keeps_the_lower_code_and_closed_eyes_hold():
    scores = [10] * 16
    scores[3] = scores[12] = 40
    kept, near, _ = peaking.decide(first_pass(scores) + again({3: 160, 12: 160}), NEAR, HOLD)
    assert (kept, near) == (3, [3, 12])
    assert peaking.decide(first_pass([0] * 16), NEAR, HOLD)[0] == HOLD


def test_codes_over_the_range_rank_among_themselves():
    over = peaking.OVER_SCORE
    scores = [60] * 16
    scores[4], scores[5] = over + 40, over + 39
    kept, near, _ = peaking.decide(first_pass(scores) + again({4: 150, 5: 158}), NEAR, HOLD)
    assert (kept, near) == (5, [4, 5])


def test_codes_over_the_range_without_side_phases_are_not_scanned_again():
    over = peaking.OVER_SCORE
    scores = [over] * 16
    kept, near, _ = peaking.decide(first_pass(scores), NEAR, HOLD, sides_found=False)
    assert (kept, near) == (0, [])


def test_decision_check_wants_each_near_code_scanned_again():
    search = Search(scans=first_pass(PEAKED) + again({6: 210, 7: 206, 8: 201}), kept=6)
    assert peaking.decision_check(search, NEAR, SCANS, HOLD)[0]
    search.kept = 7
    assert not peaking.decision_check(search, NEAR, SCANS, HOLD)[0]
    search = Search(scans=first_pass(PEAKED) + again({6: 210, 7: 206}), kept=6)
    assert not peaking.decision_check(search, NEAR, SCANS, HOLD)[0]


@pytest.mark.parametrize("scans, kept", [
    (first_pass(PEAKED)[:15], 6),
    (first_pass(PEAKED) + [Scan(16, 1, 40)], 6),
    (first_pass(PEAKED), 16),
])
def test_garbled_search_fails(scans, kept):
    with pytest.raises(PeakError):
        peaking.decision_check(Search(scans=scans, kept=kept), NEAR, SCANS, HOLD)


# ============================================================================
# Measurement
# ============================================================================

def square_eye(top, bottom, room=40, centre=1.0):
    """Chances of an eye clean to top and bottom steps and closed beyond."""
    points = np.arange(-room, room + 1)
    clean = np.where((points <= top) & (points >= -bottom), 1.0, 0.0)
    clean[room] = centre
    return {"points": points, "clean": clean}


@pytest.mark.parametrize("top_start, bottom_start", [(4, 4), (16, 16), (30, 2)])
def test_a_sure_eye_has_one_height(top_start, bottom_start):
    assert peaking.scan_range(square_eye(10, 7), top_start, bottom_start) == (18, 18)


def test_an_eye_closed_at_the_centre_measures_zero():
    assert peaking.scan_range(square_eye(10, 7, centre=0.0), 16, 16) == (0, 0)


def test_range_holds_the_middle_of_the_draws():
    # The top edge's last point is clean half the time, so the height is 18
    # or 19 with the walk from inside
    eye = square_eye(10, 7)
    eye["clean"][40 + 11] = 0.5
    assert peaking.scan_range(eye, 4, 4) == (18, 19)


def test_measurement_check_names_an_eye_outside():
    class Fixed:
        def chances(self, pk, dly):
            return square_eye(10, 7)
    inside = Eye(pk=3, again=0, side="centre", dly=48, top_start=16, bottom_start=16, top=10,
                 bottom=7, height=18)
    outside = Eye(pk=4, again=0, side="centre", dly=48, top_start=16, bottom_start=16, top=12,
                  bottom=7, height=20)
    assert peaking.measurement_check(Search(eyes=[inside]), Fixed())[0]
    passed, detail = peaking.measurement_check(Search(eyes=[inside, outside]), Fixed())
    assert not passed and "pk 4" in detail


class LaneEyes:
    """The synthetic lane's eyes at pk 7 and dly 48, one dly code a pk."""

    def __init__(self):
        params = model.synthetic()
        bits = np.array([(0x5A3C >> (k % 16)) & 1 for k in range(127)])
        self.eyes = peaking.EyeModel(params, model.Codes(rep=32, dly=48), bits, np.roll(bits, 40),
                                     (0.0, 0.0), 1024)

    def chances(self, pk, dly):
        return self.eyes.chances(7, 48)


def lane_search(shift):
    eyes = LaneEyes()
    heights = model.scan_heights(eyes.chances(7, 48), 24, 24, 4001, 9)
    middle = int(np.median(heights))
    return Search(eyes=[Eye(pk=pk % 16, again=0, side="centre", dly=48, top_start=24,
                            bottom_start=24, top=0, bottom=0, height=middle + shift)
                        for pk in range(40)]), eyes


def test_eyes_at_the_model_median_pass():
    passed, detail = peaking.measurement_check(*lane_search(0))
    assert passed and detail.startswith("0 of 40")


def test_every_eye_two_steps_off_fails():
    for shift in (2, -2):
        assert not peaking.measurement_check(*lane_search(shift))[0]


def test_garbled_eye_fails():
    with pytest.raises(model.ModelError):
        peaking.scan_range({"points": np.arange(1, 4), "clean": np.ones(3)}, 4, 4)
    with pytest.raises(PeakError):
        peaking.measurement_check(Search(), None)


# ============================================================================
# Outcome
# ============================================================================

def test_noise_free_eyes_of_slicer_offsets_far_end():
    params = model.synthetic(offsets_v=(0.03, -0.03), echo_zero_rep=20.0)
    eyes = peaking.clean_eyes(params, rep=18, dly=47)
    assert eyes[6] == pytest.approx(52.25, abs=0.01)
    assert eyes[7] == pytest.approx(54.41, abs=0.01)
    assert not peaking.outcome_check(eyes, 6)[0]
    assert peaking.outcome_check(eyes, 7)[0]


@pytest.mark.parametrize("eyes, kept, passed", [
    ([50.0] + [40.0] * 14 + [49.5], 15, True),
    ([49.5] + [40.0] * 14 + [50.0], 0, True),
    ([50.0] + [40.0] * 14 + [48.5], 15, False),
    ([48.5] + [40.0] * 14 + [50.0], 0, False),
])
def test_outcome_against_the_tallest_in_either_order(eyes, kept, passed):
    assert peaking.outcome_check(eyes, kept)[0] == passed


def test_outcome_at_the_side_phases_adds_both():
    params = model.synthetic()
    centre = peaking.clean_eyes(params, rep=32, dly=48)
    sides = peaking.clean_eyes(params, rep=32, dly=48, sides=(6, 5))
    late = peaking.clean_eyes(params, rep=32, dly=54)
    early = peaking.clean_eyes(params, rep=32, dly=43)
    assert sides == pytest.approx([a + b for a, b in zip(late, early)])
    assert sides != pytest.approx(centre)


def test_garbled_outcome_input_fails():
    with pytest.raises(PeakError):
        peaking.outcome_check([50.0] * 15, 3)
    with pytest.raises(PeakError):
        peaking.clean_eyes(model.synthetic(), rep=32, dly=120, sides=(10, 4))


# ============================================================================
# Sequencer constants
# ============================================================================

def test_constants_are_read_from_the_sequencer():
    phases, constants = peaking.sequencer_constants()
    assert phases["IDLE"] == 0 and phases["EYE_DONE"] > phases["EYE_CENTRE"]
    assert constants["MIDDLE_PK"] == 8 and constants["PEAK_SCANS"] >= 2


def test_garbled_sequencer_fails(tmp_path):
    garbled = tmp_path / "train_seq.sv"
    garbled.write_text("module train_seq; endmodule\n")
    with pytest.raises(PeakError):
        peaking.sequencer_constants(garbled)
    with pytest.raises(PeakError):
        peaking.sequencer_constants(tmp_path / "absent.sv")
