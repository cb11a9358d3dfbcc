# ============================================================================
# peaking.py  Checks of the peaking search's decisions
# ============================================================================

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from fesduplex import model
from fesduplex.model import Codes, ModelError

ROOT      = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "rtl" / "train_seq.sv"

# Measurement ranges
# Each eye the search measured is compared with the heights of the model's
# own play of that scan, from the same start points, over DRAWS plays from
# its own seed (DRAW_SEED and its place in the search). The range holds the
# middle 98 % of them. On a correct search about 0.3 % of eyes still fall
# outside, and a search holds 16 to 60 eyes, so a search fails only when
# more of its eyes are outside than the model's plays of the same eyes leave
# outside in COUNT_SHARE of plays.
DRAWS       = 4000
DRAW_SEED   = 1
RANGE_SHARE = (0.01, 0.99)
COUNT_SHARE = 0.999

# Score of a code judged at the side phases, above every code judged by height
OVER_SCORE  = 512

SIDES = ("centre", "late", "early")


class PeakError(Exception):
    pass


# ============================================================================
# Sequencer constants
# ============================================================================

def sequencer_constants(path=SEQUENCER):
    """Phase numbers by name, and the search's near steps, scans and the
    code it holds when every eye is closed, read from the sequencer."""
    path = Path(path)
    if not path.is_file():
        raise PeakError(f"no training sequencer at {path}")
    text = path.read_text()
    body = re.search(r"typedef enum logic \[\d+:0\] \{(.*?)\} phase_t;", text, re.S)
    numbers = {}
    for name in (re.sub(r"//.*", "", body.group(1)) if body else "").replace("\n", " ").split(","):
        if name.strip():
            numbers[name.strip()] = len(numbers)
    found = {name: re.search(rf"localparam int {name}\s*=\s*(\d+);", text)
             for name in ("PEAK_NEAR", "PEAK_SCANS", "MIDDLE_PK")}
    missing = [name for name, match in found.items() if match is None]
    if not numbers or missing:
        raise PeakError(f"{path} holds no phase names or no {', '.join(missing)}")
    return numbers, {name: int(match.group(1)) for name, match in found.items()}


# ============================================================================
# What the search measured
# ============================================================================

@dataclass
class Eye:
    """One vertical eye of the search: its pk, pass (0 first, 1 again), the
    side phase it was taken at and its dly, the walks' first points, and
    the top, bottom and height found (height 0 with errors at the centre)."""
    pk:            int
    again:         int
    side:          str
    dly:           int
    top_start:     int
    bottom_start:  int
    top:           int
    bottom:        int
    height:        int


@dataclass
class Scan:
    """One figure the search ranked: its pk, pass, and score (the figure, in
    the first pass plus OVER_SCORE for a code judged at the side phases)."""
    pk:     int
    again:  int
    score:  int


@dataclass
class Search:
    eyes:   list = field(default_factory=list)
    scans:  list = field(default_factory=list)
    sides:  tuple = None
    home:   int = None
    kept:   int = None


def check_search(search, near_steps, scans_each, hold_pk):
    """Rejects a record that no search of the sequencer can leave."""
    first = [scan for scan in search.scans if scan.again == 0]
    if [scan.pk for scan in first] != list(model.PK_CODES):
        raise PeakError(f"the first pass ranked pk {[scan.pk for scan in first]}, not 0 to 15 once each")
    for scan in search.scans:
        if scan.pk not in model.PK_CODES or scan.score < 0 or scan.again not in (0, 1):
            raise PeakError(f"garbled scan {scan}")
    if search.kept not in model.PK_CODES:
        raise PeakError(f"kept pk {search.kept} is not a code")
    if near_steps < 0 or scans_each < 1 or hold_pk not in model.PK_CODES:
        raise PeakError("near steps, scans and the held code must be a count, a count and a code")


# ============================================================================
# Decision
# ============================================================================

def decide(scans, near_steps, hold_pk, sides_found=True):
    """The pk the search must keep from the scores it ranked, as the
    sequencer decides: the first pass keeps the highest score, the lowest
    code on a tie and hold_pk while every score is 0. Every code of the
    same kind within near_steps of it is then scanned again when there
    are two or more (and, for codes over the range, the side phases were
    found), and the highest sum of those scans wins, the
    lowest code on a tie. Returns the kept pk, the codes scanned again and
    their sums."""
    first = {scan.pk: scan.score for scan in scans if scan.again == 0}
    kept, best = hold_pk, 0
    for pk in sorted(first):
        if first[pk] > best:
            kept, best = pk, first[pk]
    kind = best >= OVER_SCORE
    near = [pk for pk in sorted(first)
            if (first[pk] >= OVER_SCORE) == kind and first[pk] + near_steps >= best]
    if len(near) < 2 or (kind and not sides_found):
        return kept, [], {}
    sums = {pk: sum(scan.score for scan in scans if scan.again == 1 and scan.pk == pk)
            for pk in near}
    total = 0
    for pk in near:
        if sums[pk] > total:
            kept, total = pk, sums[pk]
    return kept, near, sums


def decision_check(search, near_steps, scans_each, hold_pk):
    """(passed, detail) of the kept pk against the sequencer's rule applied
    to what the search itself measured, with each near code scanned
    scans_each times again and no other code."""
    check_search(search, near_steps, scans_each, hold_pk)
    expected, near, sums = decide(search.scans, near_steps, hold_pk, search.sides is not None)
    again = {}
    for scan in search.scans:
        if scan.again == 1:
            again[scan.pk] = again.get(scan.pk, 0) + 1
    expected_again = {pk: scans_each for pk in near}
    passed = search.kept == expected and again == expected_again
    first = [scan.score for scan in search.scans if scan.again == 0]
    detail = (f"kept {search.kept}, rule gives {expected}; first scores {first}, near codes {near} "
              f"with sums {sums}, scanned again {again}")
    return passed, detail


# ============================================================================
# Measurement
# ============================================================================

def height_range(heights, shares=RANGE_SHARE):
    """(low, high) holding shares[0] to shares[1] of the heights: low is the
    least height with at least shares[0] of them at or under it, high the
    least with at least shares[1]."""
    ordered = np.sort(np.asarray(heights))
    if ordered.size == 0:
        raise PeakError("no heights to take a range of")
    low = ordered[int(np.ceil(shares[0] * ordered.size)) - 1]
    high = ordered[int(np.ceil(shares[1] * ordered.size)) - 1]
    return int(low), int(high)


def scan_range(eye_chances, top_start, bottom_start, draws=DRAWS, seed=DRAW_SEED, shares=RANGE_SHARE):
    """(low, high) of the heights that one scan measures in the model's own
    plays, as height_range gives them."""
    return height_range(model.scan_heights(eye_chances, top_start, bottom_start, draws, seed), shares)


class EyeModel:
    """Model chances of the search's vertical eyes at the codes it held,
    each pk and dly worked out once."""

    def __init__(self, params, codes, own_bits, far_bits, offsets, window_bits, phase_ui=0.0):
        self.params = params
        self.codes = codes
        self.options = dict(own_bits=own_bits, far_bits=far_bits, offsets=offsets,
                            window_bits=window_bits, phase_ui=phase_ui)
        self.eyes = {}

    def chances(self, pk, dly):
        key = (pk, dly)
        if key not in self.eyes:
            codes = Codes(seg=self.codes.seg, rep=self.codes.rep, pk=pk, dly=self.codes.dly,
                          vos_even=self.codes.vos_even, vos_odd=self.codes.vos_odd)
            self.eyes[key] = model.pattern_eye_steps(self.params, codes, dly=dly, **self.options)
        return self.eyes[key]


def measurement_check(search, eye_model, draws=DRAWS):
    """(passed, detail): the eyes the search measured that lie outside the
    model's range for their pk, dly and start points are no more than the
    model's plays of the same eyes leave outside in COUNT_SHARE of plays."""
    if not search.eyes:
        raise PeakError("the search measured no eye")
    outside = []
    plays_outside = np.zeros(draws, dtype=int)
    for index, eye in enumerate(search.eyes):
        if eye.side not in SIDES or eye.pk not in model.PK_CODES:
            raise PeakError(f"garbled eye {eye}")
        heights = model.scan_heights(eye_model.chances(eye.pk, eye.dly), eye.top_start,
                                     eye.bottom_start, draws, DRAW_SEED + index)
        low, high = height_range(heights)
        plays_outside += (heights < low) | (heights > high)
        if not low <= eye.height <= high:
            beyond = np.mean(heights <= eye.height if eye.height < low else heights >= eye.height)
            outside.append(f"pk {eye.pk} {eye.side} pass {eye.again} at dly {eye.dly}, walks from "
                           f"{eye.top_start} and {eye.bottom_start}: {eye.height} outside {low} "
                           f"to {high}, {beyond:.2%} of the plays as far out")
    allowed = int(np.quantile(plays_outside, COUNT_SHARE, method="higher"))
    detail = (f"{len(outside)} of {len(search.eyes)} eyes outside the model's {RANGE_SHARE[0]:.0%} "
              f"to {RANGE_SHARE[1]:.0%} range of {draws} plays, which leave up to {allowed} outside "
              f"in {COUNT_SHARE:.1%} of plays")
    return len(outside) <= allowed, detail + ("; " + "; ".join(outside) if outside else "")


# ============================================================================
# Outcome
# ============================================================================

def clean_eyes(params, rep, dly, sides=None, phase_ui=0.0):
    """Noise-free worst-case eye of every pk code in vos steps, at dly, or
    for a search that judged the kept code at its side phases the sum of
    the eyes at dly + sides[0] and dly - sides[1]."""
    step = abs(params.vos_step)
    if sides is None:
        places = [dly]
    else:
        places = [dly + sides[0], dly - sides[1]]
        if min(places) < 0 or max(places) > model.DLY_LIMIT:
            raise PeakError(f"side phases {sides} about dly {dly} fall outside the dly range")
    return [sum(model.worst_eye_v(params, Codes(rep=rep, pk=pk, dly=place), phase_ui)
                for place in places) / step for pk in model.PK_CODES]


def outcome_check(eyes, kept, tolerance=1.0):
    """(passed, detail): the kept code's noise-free eye lies within
    tolerance vos steps of the tallest."""
    if len(eyes) != len(model.PK_CODES) or kept not in model.PK_CODES:
        raise PeakError(f"{len(eyes)} eyes and kept pk {kept} do not fit the pk codes")
    tallest = int(np.argmax(eyes))
    passed = eyes[kept] >= eyes[tallest] - tolerance
    return passed, (f"pk {kept} at {eyes[kept]:.2f} vos steps against the tallest, pk {tallest} "
                    f"at {eyes[tallest]:.2f}")
