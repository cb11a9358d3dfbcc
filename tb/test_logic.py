# ============================================================================
# test_logic.py  Cases of the logic bench
# ============================================================================

import dataclasses
import json
import os
import time

import cocotb

from cocotb.triggers import FallingEdge, RisingEdge

from lanes import (MISSION_WORDS, STATE_FAILED, STATE_MISSION, End, MissionWatch, await_recentre,
                   collect, cycles, failure_name, register_offsets, successor, train)
# lanes puts the project's root on the path, which peaking needs
import peaking
from fesduplex import model
from fesduplex.model import Codes, LaneView
from fesduplex.regview import sequencer_constants

RESULTS = os.environ.get("LOGIC_RESULTS", "logic_results.jsonl")
SEARCHES = os.environ.get("LOGIC_SEARCHES", "logic_searches.jsonl")
_, PEAK = peaking.sequencer_constants()

# Time-out base of each step, in words at scale 0 and for step 7 per word of
# the scan window
_, TIMEOUT_BASE = sequencer_constants()
WINDOW_STEP = 7


def timeout_words(step, window, scale=4):
    base = TIMEOUT_BASE.get(step, TIMEOUT_BASE["default"]) << scale
    return base << min(window, 8) if step == WINDOW_STEP else base


# Eye walks judge each point over 4 scan windows of 16-bit words, and the
# window field saturates at 8
EYE_WINDOWS = 4
WORD_BITS   = 16

# ============================================================================
# Results
# ============================================================================

def record(case, name, passed, detail="", listed=None):
    """One check. A listed line is written as passed and marked listed, so
    that it is reported with its case without counting as a failure, and
    listed says whether it is a miss."""
    entry = {"case": case, "check": name, "passed": bool(passed), "detail": detail}
    if listed is not None:
        entry["listed"] = True
        entry["miss"] = bool(listed)
    with open(RESULTS, "a") as handle:
        handle.write(json.dumps(entry) + "\n")


def nearest(value, centres):
    """The eye centre nearest value. Eyes repeat every UI along the dly
    range, and the phase scan may keep any one whose two edges it saw."""
    return min(centres, key=lambda centre: abs(centre - value)) if centres else None


def eye_bits(window):
    return EYE_WINDOWS * WORD_BITS << min(window, 8)


def within(case, name, value, expected, tolerance):
    passed = value is not None and expected is not None and abs(value - expected) <= tolerance
    record(case, name, passed, f"{value} against {expected} +-{tolerance}")


# ============================================================================
# Checks
# ============================================================================

def check_mission(case, run):
    for name in ("near", "far"):
        final = run.final[name]
        record(case, f"{name}.mission", final["state"] == STATE_MISSION,
               f"state {final['state']}, failure {final['failure']}")
        record(case, f"{name}.quiet_trim", run.live[name] == 0,
               "trimmed while the other end was sending" if run.live[name] else "")
        words = run.mission[name]
        broken = [index for index in range(1, len(words))
                  if words[index] != successor(words[index - 1])]
        record(case, f"{name}.words_as_sent", len(words) == MISSION_WORDS and not broken,
               f"{len(words)} words, {len(broken)} out of sequence, offset {run.offset[name]}")


def check_loops(case, run, params, view):
    """Each loop against the model's own answer, for both ends. The far end
    is built from the same Parameters, so the same oracles apply with its
    own slicer offsets. The phase scan's dly is not held to the model,
    because step 8 re-centres it at the kept pk, and the final dly is."""
    offsets = {"near": view.offsets, "far": view.far_offsets}
    for name in ("near", "far"):
        leaving = run.leaving[name]
        final = run.final[name]
        after_offset = leaving.get(2)
        after_echo = leaving.get(3)
        after_trim = leaving.get(4)
        after_phase = leaving.get(6)
        after_peak = leaving.get(7)
        if None in (after_offset, after_echo, after_trim, after_phase, after_peak):
            record(case, f"{name}.steps", False, f"states seen {run.states[name]}")
            continue

        for index, slicer in enumerate(model.SLICERS):
            found = after_offset.vos_even if slicer == "even" else after_offset.vos_odd
            within(case, f"{name}.vos_{slicer}", found,
                   model.toggle_vos(params, slicer, offsets[name][index]), 1)

        within(case, f"{name}.echo_dly", after_echo.dly,
               model.echo_centre_dly(params, Codes(pk=after_echo.pk)), 1)
        within(case, f"{name}.rep", after_trim.rep,
               model.least_echo_rep(params, Codes(dly=after_echo.dly, pk=after_echo.pk)), 1)
        check_peak(case, run, params, name, offsets[name], after_offset, after_trim, after_phase,
                   after_peak)
        within(case, f"{name}.final_dly", final["dly"],
               nearest(final["dly"], model.eye_centres_dly(params, Codes(pk=final["pk"], rep=final["rep"]))), 1)


def check_peak(case, run, params, name, offsets, after_offset, after_trim, after_phase, after_peak):
    """The search's pk three ways: the decision against the sequencer's rule
    applied to what the search itself measured, each eye it measured
    against the model's range for that scan, and the kept code's
    noise-free eye against the tallest. The old comparison with the code
    that the model's play of a single-pass search keeps most often is a
    listed line."""
    search = run.searches[name]
    if search is None or run.patterns is None or search.home != after_phase.dly:
        reason = ("no search reached its check" if search is None else
                  "no repeating PRBS7 period seen while both ends searched" if run.patterns is None
                  else f"the search ran at dly {search.home}, the phase scan left {after_phase.dly}")
        for check in ("pk_decision", "pk_measurement", "pk_outcome"):
            record(case, f"{name}.{check}", False, reason)
        return
    search.kept = after_peak.pk
    other = "far" if name == "near" else "near"
    codes = Codes(rep=after_trim.rep, dly=search.home, vos_even=after_offset.vos_even,
                  vos_odd=after_offset.vos_odd)
    with open(SEARCHES, "a") as handle:
        handle.write(json.dumps({
            "case": case, "end": name, "codes": dataclasses.asdict(codes), "offsets": list(offsets),
            "window_bits": eye_bits(run.window), "own_bits": run.patterns[name],
            "far_bits": run.patterns[other], "search": dataclasses.asdict(search)}) + "\n")

    # Decision
    passed, detail = peaking.decision_check(search, PEAK["PEAK_NEAR"], PEAK["PEAK_SCANS"],
                                            PEAK["MIDDLE_PK"])
    record(case, f"{name}.pk_decision", passed, detail)

    # Measurement
    eyes = peaking.EyeModel(params, codes, run.patterns[name], run.patterns[other], offsets,
                            eye_bits(run.window))
    passed, detail = peaking.measurement_check(search, eyes)
    record(case, f"{name}.pk_measurement", passed, detail)

    # Outcome
    over = max(scan.score for scan in search.scans if scan.again == 0) >= peaking.OVER_SCORE
    heights = peaking.clean_eyes(params, codes.rep, codes.dly, search.sides if over else None)
    passed, detail = peaking.outcome_check(heights, search.kept)
    record(case, f"{name}.pk_outcome", passed,
           detail + (f", summed at the side phases {search.sides}" if over else ""))

    # The old comparison
    expected = model.pattern_tallest_pk(params, codes, run.patterns[name], run.patterns[other],
                                        offsets, eye_bits(run.window))
    record(case, f"{name}.pk_model", True,
           f"kept {search.kept}, the model's single-pass search keeps {expected['pk']} most often "
           f"and {search.kept} in {expected['chance'][search.kept]:.0%} of {model.SEARCHES}",
           listed=search.kept != expected["pk"])


def check_failure(case, run, name, code):
    final = run.final[name]
    record(case, f"{name}.failure_code", final["fail"] == code,
           f"{failure_name(final['fail'])} ({final['fail']:#04x}) against "
           f"{failure_name(code)} ({code:#04x})")
    # A step that fails within a poll of its start is timed from the state
    # seen before it, which can only make it longer
    step = code >> 4
    failed = run.entered[name].get(STATE_FAILED)
    entered = run.entered[name].get(step)
    if entered is None and failed is not None:
        entered = max((words for words, state in run.states[name] if words < failed), default=None)
    limit = timeout_words(step, run.window)
    spent = None if entered is None or failed is None else failed - entered
    record(case, f"{name}.before_timeout", spent is not None and spent < limit,
           f"{spent} words in step {step} against its time-out of {limit}")
    record(case, f"{name}.not_done", final["state"] != STATE_MISSION, f"state {final['state']}")


async def check_mission_registers(case, dut, run):
    """PRBS7 in mission mode counts no errors, a bus write replaces the
    trained vos, and the errors it causes are counted."""
    if run.final["near"]["state"] != STATE_MISSION:
        record(case, "near.mission_prbs", False, "not in mission mode")
        return
    offsets = register_offsets()
    near, far = End(dut, "near", offsets), End(dut, "far", offsets)
    # The count runs from our own prbs write, so the far end switches first
    await far.write("ctrl", 0b1000)
    await cycles(dut.near_wclk, 64)
    await near.write("ctrl", 0b1010)
    await cycles(dut.near_wclk, 256)
    clean = await near.read("errors")
    record(case, "near.mission_prbs", clean == 0, f"{clean} errors in about 3800 bits")

    await near.write("vos_even", 0x7F)
    await cycles(dut.near_wclk, 64)
    written = await near.read("vos_even")
    errors = await near.read("errors")
    record(case, "near.register_override", written == 0x7F and near.codes.vos_even == -63,
           f"vos_even register {written:#04x}, slicer code {near.codes.vos_even}")
    record(case, "near.error_count", errors > 0, f"{errors} errors with vos_even at -63")


# ============================================================================
# Cases
# ============================================================================

OFFSETS_SEEN = {}


def bench_case(function):
    """A cocotb test that records a crash as a failed check."""
    async def wrapper(dut):
        started = time.process_time()
        try:
            await function(dut)
        except Exception as error:      # noqa: BLE001
            record(function.__name__, "ran", False, f"{type(error).__name__}: {error}")
            raise
        record(function.__name__, "ran", True, f"{time.process_time() - started:.1f} CPU s")
    wrapper.__name__ = function.__name__
    wrapper.__qualname__ = function.__qualname__
    return cocotb.test()(wrapper)


async def loops_case(dut, case, params, latency, **options):
    view = LaneView(params, seed=latency + 1, latency_bits=latency)
    run = await train(dut, view, case, **options)
    check_mission(case, run)
    check_loops(case, run, params, view)
    OFFSETS_SEEN[latency] = run.offset["near"]
    return run


# Clock-to-data offsets of the review (clock late by 15, 20 and 12 ps at tt,
# ss and ff), with the two ends started 0, 500 and 5000 words apart. The
# replica strength needed goes as 1/kr, so the least-echo code moves from
# about 32 to about 15 at ss and 55 at ff.

@bench_case
async def clock_offset_tt_started_together(dut):
    case = "clock_offset_tt_started_together"
    run = await loops_case(dut, case, model.synthetic(corner="tt", clock_offset_s=15e-12), 0,
                           keep_lane=True)
    await check_mission_registers(case, dut, run)
    run.lane.stop()


@bench_case
async def clock_offset_ss_far_500_words_later(dut):
    await loops_case(dut, "clock_offset_ss_far_500_words_later",
                     model.synthetic(corner="ss", clock_offset_s=20e-12, echo_zero_rep=15.0), 1, gap=500)


@bench_case
async def clock_offset_ff_near_5000_words_later(dut):
    await loops_case(dut, "clock_offset_ff_near_5000_words_later",
                     model.synthetic(corner="ff", clock_offset_s=12e-12, echo_zero_rep=55.0), 2, gap=5000, first="far")


# With the offsets left in, the trim would settle where the residual equals
# the offset. The residual's main part after trim must be no larger than one
# rep step from the least-echo code leaves.

@bench_case
async def slicer_offsets_30mv(dut):
    case = "slicer_offsets_30mv"
    params = model.synthetic(offsets_v=(0.03, -0.03), echo_zero_rep=20.0)
    run = await loops_case(dut, case, params, 3)
    for name in ("near", "far"):
        trimmed = run.leaving[name].get(4)
        if trimmed is None:
            record(case, f"{name}.residual_echo", False, "no echo trim")
            continue
        best = round(model.echo_split(params, Codes())["best_rep"])
        found = model.echo_split(params, Codes(rep=trimmed.rep))["main_pct"]
        allowed = max(model.echo_split(params, Codes(rep=code))["main_pct"]
                      for code in (max(best - 1, 0), min(best + 1, 63)))
        record(case, f"{name}.residual_echo", found <= allowed + 1e-9,
               f"main part {found:.2f} % of own swing at rep {trimmed.rep}, "
               f"{allowed:.2f} % one step from rep {best}")


# Without the far-pad reflection the eye grows with every pk, so the search
# must keep the last code.

@bench_case
async def eye_growing_with_pk(dut):
    await loops_case(dut, "eye_growing_with_pk", model.synthetic(isi=0.7, reflection=0.0, tail=0.0), 4)


# Eyes over the vos range
# With a 1 mV vos step and a far main cursor of 120 mV every eye that stays
# open reaches both ends of the vos range at the phase centre, so the search
# judges those codes at the side phases. A tap of 0.08 a code makes the
# figure peak sharply at pk 4 (kept in 92 % of the model's searches or more
# at every alignment of the two patterns tried), while the worst-case eye
# peaks at pk 5. Slicer offsets of 2 mV leave the reach at 61 steps, and the
# scan window of 8 words halves the cost of the search. The guard is written
# from the model, because the reset value of 18 steps sits at 18 mV with
# this step.

OVER_LANE = dict(main_v=0.12, vos_step=-1e-3, isi=0.4, peaking_step=0.08, offsets_v=(0.002, -0.002))
OVER_WINDOW = 3


@bench_case
async def eye_over_vos_range(dut):
    case = "eye_over_vos_range"
    params = model.synthetic(**OVER_LANE)

    def steps(pk):
        return model.guard_steps(params, Codes(pk=pk))

    view = LaneView(params, seed=8)
    run = await train(dut, view, case, window=OVER_WINDOW, guard={"near": steps, "far": steps})
    check_mission(case, run)
    check_loops(case, run, params, view)


def reset_when(victim, other, state):
    """Resets victim once other has reached state, then starts it again as
    software would."""
    done = []

    async def event(run, ends):
        if done or ends[other].state < state or ends[other].state == STATE_FAILED:
            return
        done.append(run.words)
        run.reset_at = run.words
        await ends[victim].reset()
        await ends[victim].configure(victim == "near")
        await ends[victim].start(victim == "near")

    return event


def check_restart(case, run, other):
    at = getattr(run, "reset_at", None)
    after = [state for words, state in run.states[other] if at is not None and words > at]
    record(case, f"{other}.restarted", at is not None and bool(after) and min(after) <= 2,
           f"reset at word {at}, states after it {after[:6]}")


@bench_case
async def far_reset_in_peaking_search(dut):
    case = "far_reset_in_peaking_search"
    run = await loops_case(dut, case, model.synthetic(), 5, event=reset_when("far", "near", 7))
    check_restart(case, run, "near")


@bench_case
async def near_reset_in_phase_scan(dut):
    case = "near_reset_in_phase_scan"
    run = await loops_case(dut, case, model.synthetic(), 6, event=reset_when("near", "far", 6))
    check_restart(case, run, "far")


# The other nine word offsets need only the mission words, so these cases run
# with a scan window of 4 words.

def alignment_case(latency):
    async def case_function(dut):
        case = f"word_offset_latency_{latency}"
        params = model.synthetic()
        view = LaneView(params, seed=latency + 1, latency_bits=latency)
        run = await train(dut, view, case, window=2)
        check_mission(case, run)
        OFFSETS_SEEN[latency] = run.offset["near"]
    case_function.__name__ = f"word_offset_latency_{latency}"
    case_function.__qualname__ = case_function.__name__
    return case_function


for _latency in range(7, 16):
    globals()[f"word_offset_latency_{_latency}"] = bench_case(alignment_case(_latency))


@bench_case
async def word_offsets_all_sixteen(dut):
    seen = sorted(set(OFFSETS_SEEN.values()))
    record("word_offsets_all_sixteen", "offsets", seen == list(range(16)),
           f"aligner offsets {seen} from latencies {sorted(OFFSETS_SEEN)}")


# Calibration that cannot succeed

@bench_case
async def replica_too_weak(dut):
    case = "replica_too_weak"
    params = model.synthetic(echo_zero_rep=90)
    run = await train(dut, LaneView(params, seed=21), case)
    check_failure(case, run, "near", 0x47)


@bench_case
async def far_end_dead(dut):
    case = "far_end_dead"
    view = LaneView(model.synthetic(far_dead=True), model.synthetic(), seed=22)
    run = await train(dut, view, case)
    check_failure(case, run, "near", 0x62)


@bench_case
async def phase_scan_one_edge(dut):
    # A step of 0.5 ps spans 63.5 ps over the 128 codes, about one UI, and
    # the clock 5 ps late puts the closed stretch between two far eyes inside
    # it, so no eye has both edges in range while the echo eye still has
    case = "phase_scan_one_edge"
    view = LaneView(model.synthetic(dly_step_s=0.5e-12, clock_offset_s=5e-12), seed=23)
    run = await train(dut, view, case)
    check_failure(case, run, "near", 0x62)


# Echo trim guard
# Five times the nominal far-pad reflection leaves up to 6.3 vos steps of
# residual at the odd slicer after the trim (model at rep 27 and dly 57),
# with 0.7 steps of noise and crosstalk. At a guard of 10 the model gives no
# odd slicer hits. At a guard of 3 it gives 46 % of the odd bits, spread over
# both own values, which the live check takes for a far end sending.

GUARD_LANE  = dict(reflection=0.2)
GUARD_ABOVE = 10
GUARD_BELOW = 3


def check_guard(case, run, expected):
    record(case, "guard_registers", run.guard == expected, f"read {run.guard} against {expected}")


@bench_case
async def guard_above_residual(dut):
    case = "guard_above_residual"
    written = {"near": GUARD_ABOVE, "far": GUARD_ABOVE}
    run = await train(dut, LaneView(model.synthetic(**GUARD_LANE), seed=23), case, guard=written)
    check_guard(case, run, written)
    check_mission(case, run)


@bench_case
async def guard_below_residual(dut):
    case = "guard_below_residual"
    written = {"near": GUARD_BELOW, "far": GUARD_ABOVE}
    run = await train(dut, LaneView(model.synthetic(**GUARD_LANE), seed=24), case, guard=written)
    check_guard(case, run, written)
    check_failure(case, run, "near", 0x43)


# A trim that leaves a main-cursor residual
# The even slicer's threshold is written TRIM_OFFSET steps up once the trim
# has begun, as an offset left after centring would be. The vote comes out
# even once the residual at the lag is under that offset, so the loop stops
# short of the least echo, near rep 43 on a lane that needs rep 54. The model
# at dly 57 and rep 43 gives a residual of 5.6 to 7.4 steps on bits of one
# own value and -5.6 steps or less on the others, so the odd slicer sees it
# on one own value only and the live check stays quiet. A guard of 14 lies
# over it and one of 4 under it.

TRIM_LANE        = dict(echo_zero_rep=55.0)
TRIM_OFFSET      = 8
TRIM_GUARD_OVER  = 14
TRIM_GUARD_UNDER = 4
TRIM_WORDS       = 64
TRIM_SETTLED     = 16


def offset_in_trim():
    async def event(run, ends):
        near = ends["near"]
        centred = run.leaving["near"].get(2)
        if getattr(run, "offset_at", None) is not None or near.state != 4 or centred is None:
            return
        codes = near.codes
        if codes.vos_odd != max(centred.vos_odd - run.guard["near"], -63):
            return
        raised = codes.vos_even - TRIM_OFFSET
        await near.write("vos_even", (0x40 | -raised) if raised < 0 else raised)
        run.offset_at = run.words
    return event


def past_trim(run, ends):
    return ends["near"].state in range(5, 11)


@bench_case
async def trim_residual_under_guard(dut):
    case = "trim_residual_under_guard"
    written = {"near": TRIM_GUARD_OVER, "far": TRIM_GUARD_OVER}
    run = await train(dut, LaneView(model.synthetic(**TRIM_LANE), seed=26), case, guard=written,
                      event=offset_in_trim(), until=past_trim)
    check_guard(case, run, written)
    final = run.final["near"]
    record(case, "near.offset_written", getattr(run, "offset_at", None) is not None,
           f"at word {getattr(run, 'offset_at', None)}")
    record(case, "near.trim_passed", final["fail"] == 0 and 5 in run.entered["near"],
           f"states {run.states['near']}, failure {final['failure']}, rep {final['rep']}")


@bench_case
async def trim_residual_over_guard(dut):
    case = "trim_residual_over_guard"
    written = {"near": TRIM_GUARD_UNDER, "far": TRIM_GUARD_OVER}
    run = await train(dut, LaneView(model.synthetic(**TRIM_LANE), seed=27), case, guard=written,
                      event=offset_in_trim())
    check_guard(case, run, written)
    record(case, "near.offset_written", getattr(run, "offset_at", None) is not None,
           f"at word {getattr(run, 'offset_at', None)}")
    check_failure(case, run, "near", 0x43)
    entered, failed = run.entered["near"].get(4), run.entered["near"].get(STATE_FAILED)
    spent = None if entered is None or failed is None else failed - entered
    record(case, "near.settled_run", spent is not None and spent >= TRIM_SETTLED * TRIM_WORDS,
           f"{spent} words in step 4, a settled run takes {TRIM_SETTLED * TRIM_WORDS} or more")


# The far end's driver is forced on through our whole trim, with the guard
# set from the model as bring-up software sets it.

@bench_case
async def far_end_live_in_trim(dut):
    case = "far_end_live_in_trim"
    params = model.synthetic()

    async def force(run, ends):
        run.lane.far_forced = ends["near"].state == 4

    def steps(pk):
        return model.guard_steps(params, Codes(pk=pk))

    run = await train(dut, LaneView(params, seed=25), case, event=force,
                      guard={"near": steps, "far": steps})
    check_guard(case, run, {"near": steps(8), "far": steps(8)})
    check_failure(case, run, "near", 0x43)


# ============================================================================
# Drift after training and the re-centre
# ============================================================================
# Both ends train at the ss case's clock offset of 20 ps and the offset then
# moves by the +24 ps that the model gives for ss_cold codes run at ss_hot,
# or the other way. The trained dly then sits at the edge of the new eye. The
# first case waits for the leader's timer, the second uses the command, first
# at the follower (which must ignore it) and then at the leader.
#
# The eye centre without offset is moved from dly 48 to 60, which keeps the
# first eye's early edge at dly 14 or above at both offsets. A run that
# starts at dly 0 or 1 is passed over by the scan when its first codes happen
# to be clean, while the model names it as the first eye.

DRIFT_LANE       = dict(corner="ss", echo_zero_rep=15.0, centre_dly=60)
DRIFT_EARLY      = 20e-12
DRIFT_LATE       = 44e-12
DRIFT_INTERVAL   = 12
DRIFT_LIMIT      = 20000
DRIFT_TOLERANCE  = 1
IGNORED_WORDS    = 512
TIMER_SLACK      = 8


def out_of_sequence(words):
    return sum(1 for index in range(1, len(words)) if words[index] != successor(words[index - 1]))


async def mission_words(ends):
    near_words = cocotb.start_soon(collect(ends["near"], MISSION_WORDS))
    far_words = await collect(ends["far"], MISSION_WORDS)
    return {"near": await near_words, "far": far_words}


async def first_words(dut, end):
    """The first MISSION_WORDS words an end passes on after it next leaves
    mission mode and comes back."""
    signal = getattr(dut, f"{end.name}_mission")
    await FallingEdge(signal)
    await RisingEdge(signal)
    return await collect(end, MISSION_WORDS)


async def drift_case(dut, case, trained_at, drifted_to, latency, seed, by_timer):
    params = model.synthetic(clock_offset_s=trained_at, **DRIFT_LANE)
    later = model.synthetic(clock_offset_s=drifted_to, **DRIFT_LANE)
    watch = MissionWatch(dut)
    view = LaneView(params, seed=seed, latency_bits=latency)
    run = await train(dut, view, case, keep_lane=True,
                      interval=DRIFT_INTERVAL if by_timer else 0)
    check_mission(case, run)
    if not all(final["state"] == STATE_MISSION for final in run.final.values()):
        run.lane.stop()
        watch.stop()
        return
    trained = {name: run.final[name] for name in ("near", "far")}
    for name, final in trained.items():
        centres = model.eye_centres_dly(params, Codes(pk=final["pk"], rep=final["rep"]))
        within(case, f"{name}.trained_dly", final["dly"], nearest(final["dly"], centres), DRIFT_TOLERANCE)

    # Drift in mission mode
    offsets = register_offsets()
    ends = {"near": End(dut, "near", offsets), "far": End(dut, "far", offsets)}
    run.lane.drift(later, seed=seed + 100)
    drifted = await mission_words(ends)
    eyes = {}
    for name, final in trained.items():
        codes = Codes(pk=final["pk"], rep=final["rep"], dly=final["dly"])
        centre = nearest(final["dly"], model.eye_centres_dly(later, codes))
        away = None if centre is None else abs(final["dly"] - centre)
        eyes[name] = (model.worst_eye_v(params, codes), model.worst_eye_v(later, codes))
        record(case, f"{name}.drift_seen", away is not None and away > DRIFT_TOLERANCE,
               f"dly {final['dly']} is {away} codes from the nearest centre {centre} after the "
               f"drift, worst-case eye {eyes[name][0] * 1e3:.1f} mV before and "
               f"{eyes[name][1] * 1e3:.1f} mV after it, {out_of_sequence(drifted[name])} of "
               f"{len(drifted[name])} words out of sequence")

    # Trigger
    returning = {name: cocotb.start_soon(first_words(dut, end)) for name, end in ends.items()}
    if not by_timer:
        await ends["far"].recentre(False)
        await cycles(dut.near_wclk, IGNORED_WORDS)
        states = {name: end.state for name, end in ends.items()}
        record(case, "far.command_ignored", all(state == STATE_MISSION for state in states.values()),
               f"states {states} {IGNORED_WORDS} words after the follower's command")
        await ends["near"].recentre(True)
    words, states = await await_recentre(dut, ends, DRIFT_LIMIT)
    back = all(end.state == STATE_MISSION for end in ends.values())
    if back:
        await cycles(dut.near_wclk, 32)
    after = await mission_words(ends)
    returned = {}
    for name, task in returning.items():
        returned[name] = task.result() if back and task.done() else []
        task.cancel()

    # Results
    for name, end in ends.items():
        report = end.report()
        record(case, f"{name}.recentred", report["state"] == STATE_MISSION,
               f"state {report['state']}, failure {report['failure']} after {words} words, "
               f"states {states[name]}")
        codes = Codes(pk=report["pk"], rep=report["rep"], dly=report["dly"])
        within(case, f"{name}.recentred_dly", report["dly"], model.eye_centre_dly(later, codes),
               DRIFT_TOLERANCE)
        restored = model.worst_eye_v(later, codes)
        record(case, f"{name}.eye_restored", restored > eyes[name][1],
               f"worst-case eye {restored * 1e3:.1f} mV at the re-centred dly against "
               f"{eyes[name][1] * 1e3:.1f} mV at the trained one")
        kept = {key: (trained[name][key], report[key]) for key in ("rep", "pk", "vos_even", "vos_odd")}
        record(case, f"{name}.codes_kept", all(old == new for old, new in kept.values()),
               f"(trained, re-centred) {kept}")
        count = await end.read("recentres")
        record(case, f"{name}.recentre_count", count == 1, f"{count} re-centres counted")
        words_after = after[name]
        record(case, f"{name}.words_after", len(words_after) == MISSION_WORDS
               and out_of_sequence(words_after) == 0,
               f"{len(words_after)} words, {out_of_sequence(words_after)} out of sequence, "
               f"offset {end.aligner_offset}")
        record(case, f"{name}.first_words_back", len(returned[name]) == MISSION_WORDS
               and out_of_sequence(returned[name]) == 0,
               f"first {len(returned[name])} words passed on after the return, "
               f"{out_of_sequence(returned[name])} out of sequence")
        gaps = watch.gaps(name)
        record(case, f"{name}.recentre_words", len(gaps) == 1,
               f"out of mission mode for {[length for _, length in gaps]} words")
    if by_timer:
        entered = watch.rises["near"][0] if watch.rises["near"] else None
        gaps = watch.gaps("near")
        waited = None if entered is None or not gaps else gaps[0][0] - entered
        expected = 1 << DRIFT_INTERVAL
        record(case, "near.timer_interval", waited is not None and 0 <= waited - expected <= TIMER_SLACK,
               f"re-centre began {waited} words into mission mode against {expected}")
    watch.stop()
    run.lane.stop()


@bench_case
async def drift_late_recentred_by_timer(dut):
    await drift_case(dut, "drift_late_recentred_by_timer", DRIFT_EARLY, DRIFT_LATE, 1, 31, True)


@bench_case
async def drift_early_recentred_by_command(dut):
    await drift_case(dut, "drift_early_recentred_by_command", DRIFT_LATE, DRIFT_EARLY, 0, 32, False)


# A far end that stops sending in mission mode leaves the re-centre's scan
# without an eye, and our end must fail in step 12 for range inside its
# time-out, as the phase scan of training does.

@bench_case
async def recentre_without_far_end(dut):
    case = "recentre_without_far_end"
    params = model.synthetic()
    run = await train(dut, LaneView(params, seed=33), case, keep_lane=True, interval=0)
    check_mission(case, run)
    offsets = register_offsets()
    ends = {"near": End(dut, "near", offsets), "far": End(dut, "far", offsets)}
    run.lane.drift(model.synthetic(far_dead=True), params, seed=133)
    await ends["near"].recentre(True)
    words, states = await await_recentre(dut, ends, DRIFT_LIMIT)
    near = ends["near"].report()
    record(case, "near.failure_code", near["fail"] == 0xC2,
           f"{failure_name(near['fail'])} ({near['fail']:#04x}) against {failure_name(0xC2)} (0xc2), "
           f"states {states['near']}")
    entered = next((at for at, state in states["near"] if state == 12), None)
    failed = next((at for at, state in states["near"] if state == STATE_FAILED), None)
    spent = None if entered is None or failed is None else failed - entered
    limit = timeout_words(12, 4)
    record(case, "near.before_timeout", spent is not None and spent < limit,
           f"{spent} words in step 12 against its time-out of {limit}")
    count = await ends["near"].read("recentres")
    record(case, "near.recentre_count", count == 0, f"{count} re-centres counted")
    run.lane.stop()


# A reset of the follower in the middle of a re-centre must bring both ends
# back through training, as a reset in training does.

RESET_LIMIT = 80000


@bench_case
async def far_reset_in_recentre(dut):
    case = "far_reset_in_recentre"
    run = await train(dut, LaneView(model.synthetic(), seed=34), case, keep_lane=True, interval=0)
    check_mission(case, run)
    offsets = register_offsets()
    ends = {"near": End(dut, "near", offsets), "far": End(dut, "far", offsets)}
    await ends["near"].recentre(True)
    reset = []

    async def event(words, polled):
        if not reset and polled["far"].state == 12:
            reset.append(words)
            await polled["far"].reset()
            await polled["far"].configure(False)
            await polled["far"].start(False)

    words, states = await await_recentre(dut, ends, RESET_LIMIT, event)
    after = [state for at, state in states["near"] if reset and at > reset[0]]
    record(case, "near.restarted", bool(reset) and bool(after) and min(after) <= 2,
           f"far reset at word {reset[0] if reset else None}, near states after it {after[:6]}")
    for name, end in ends.items():
        record(case, f"{name}.mission_again", end.state == STATE_MISSION,
               f"state {end.state}, failure {failure_name(end.fail)} after {words} words")
    await cycles(dut.near_wclk, 32)
    words_after = await mission_words(ends)
    for name in ends:
        record(case, f"{name}.words_after", len(words_after[name]) == MISSION_WORDS
               and out_of_sequence(words_after[name]) == 0,
               f"{len(words_after[name])} words, {out_of_sequence(words_after[name])} out of sequence")
    run.lane.stop()


# ============================================================================
# Failure codes of the ends' roles, the far end and the FIFO
# ============================================================================

STATUS_OVERFLOW  = 1 << 12
STATUS_UNDERFLOW = 1 << 13


@bench_case
async def replica_too_strong(dut):
    case = "replica_too_strong"
    run = await train(dut, LaneView(model.synthetic(echo_zero_rep=-20), seed=41), case)
    check_failure(case, run, "near", 0x48)


# Two leaders meet in the first echo slot, each showing step 3, and two
# followers each wait in step 5 for the other.

@bench_case
async def role_both_leaders(dut):
    case = "role_both_leaders"
    run = await train(dut, LaneView(model.synthetic(), seed=42), case,
                      leader={"near": True, "far": True})
    check_failure(case, run, "near", 0x35)
    check_failure(case, run, "far", 0x35)


@bench_case
async def role_both_followers(dut):
    case = "role_both_followers"
    run = await train(dut, LaneView(model.synthetic(), seed=43), case,
                      leader={"near": False, "far": False})
    check_failure(case, run, "near", 0x55)
    check_failure(case, run, "far", 0x55)


# The far end's replica is too weak for its rep range, so the far end fails
# in its own echo trim while ours waits in step 5, and ours must name the
# far end's failure there.

@bench_case
async def far_end_failed(dut):
    case = "far_end_failed"
    view = LaneView(model.synthetic(), model.synthetic(echo_zero_rep=90), seed=44)
    run = await train(dut, view, case)
    check_failure(case, run, "far", 0x47)
    check_failure(case, run, "near", 0x56)


# Our rclk runs at 2.5 GHz for FIFO_WORDS words, or stops for as long, from
# the first poll in step 2. Fast, the FIFO gains a word every four and
# overflows after about sixteen. Stopped, it runs dry after about four.

FIFO_WORDS = 64


def disturb_rclk(dut, signal):
    async def event(run, ends):
        if getattr(run, "disturbed_at", None) is None and ends["near"].state == 2:
            run.disturbed_at = run.words
            getattr(dut, signal).value = 1
            await cycles(dut.near_wclk, FIFO_WORDS)
            getattr(dut, signal).value = 0
    return event


async def check_sticky(case, dut, bit, name):
    near = End(dut, "near", register_offsets())
    status = await near.read("status")
    record(case, f"near.{name}_bit", bool(status & bit), f"status {status:#06x}")
    await near.write("status", bit)
    cleared = await near.read("status")
    record(case, f"near.{name}_cleared", not cleared & bit, f"status {cleared:#06x} after writing 1")


@bench_case
async def fifo_overflow_in_offset(dut):
    case = "fifo_overflow_in_offset"
    run = await train(dut, LaneView(model.synthetic(), seed=45), case,
                      event=disturb_rclk(dut, "near_rclk_fast"))
    check_failure(case, run, "near", 0x29)
    await check_sticky(case, dut, STATUS_OVERFLOW, "overflow")


@bench_case
async def fifo_underflow_in_offset(dut):
    case = "fifo_underflow_in_offset"
    run = await train(dut, LaneView(model.synthetic(), seed=46), case,
                      event=disturb_rclk(dut, "near_rclk_stop"))
    check_failure(case, run, "near", 0x2A)
    await check_sticky(case, dut, STATUS_UNDERFLOW, "underflow")

