# ============================================================================
# lanes.py  Two lane controllers around the lane model, for cocotb
# ============================================================================

import random
import sys
from collections import deque
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fesduplex.model import Codes, EndInput, LaneView, ModelError  # noqa: E402
from peaking import OVER_SCORE, Eye, Scan, Search, sequencer_constants  # noqa: E402

RDL = ROOT / "rtl" / "lane_regs.rdl"

STATE_MISSION     = 11
STATE_SCAN_AGAIN  = 12
STATE_ALIGN_AGAIN = 13
STATE_FAILED      = 15

CAUSES = {1: "time-out", 2: "range", 3: "guard", 4: "check", 5: "role", 6: "far", 7: "weak",
          8: "strong", 9: "overflow", 10: "underflow"}

POLL_WORDS    = 16
FORCED_SEED   = 7
LIMIT_WORDS   = 200000
MISSION_WORDS = 64
PEAK_STEP     = 7
PRBS7_PERIOD  = 127
WORD_PS       = 1000

# The slices kept for the patterns of the peaking search cover two PRBS7
# periods (256 bits) and fit inside one poll interval
HISTORY_SLICES = 2 * POLL_WORDS

# Slice vector of one end, and its bits below tx_d (quiet, replica_quiet
# and the codes)
SLICE_BITS   = 49
SLICE_MASK   = (1 << SLICE_BITS) - 1
SETTING_MASK = (1 << 41) - 1


# ============================================================================
# Waits
# ============================================================================

async def cycles(clock, count):
    """Returns at the count-th rising edge of a word clock, as ClockCycles
    does, with three simulator callbacks instead of one an edge."""
    await RisingEdge(clock)
    if count > 1:
        await Timer((count - 1) * WORD_PS - WORD_PS // 2, "ps")
        await RisingEdge(clock)


# ============================================================================
# Register map
# ============================================================================

def register_offsets():
    """Offsets of the lane registers, read from the SystemRDL map."""
    from systemrdl import RDLCompiler

    compiler = RDLCompiler()
    compiler.compile_file(str(RDL))
    lane = compiler.elaborate("lane_regs").top
    return {register.inst_name: register.address_offset for register in lane.registers()}


def failure_name(code):
    if code == 0:
        return "none"
    return f"step {code >> 4} {CAUSES.get(code & 0xF, 'unknown')}"


# ============================================================================
# Slice codes
# ============================================================================

def signed_vos(code):
    return -(code & 0x3F) if code & 0x40 else code & 0x3F


def slice_fields(value):
    """Fields of the bench's slice vector of one end."""
    return {
        "tx_d":          (value >> 41) & 0xFF,
        "quiet":         (value >> 40) & 1,
        "replica_quiet": (value >> 39) & 1,
        "seg":           (value >> 31) & 0xFF,
        "rep":           (value >> 25) & 0x3F,
        "pk":            (value >> 21) & 0xF,
        "dly":           (value >> 14) & 0x7F,
        "vos_even":      signed_vos((value >> 7) & 0x7F),
        "vos_odd":       signed_vos(value & 0x7F),
    }


def slice_codes(value):
    fields = slice_fields(value)
    return Codes(seg=fields["seg"], rep=fields["rep"], pk=fields["pk"], dly=fields["dly"],
                 vos_even=fields["vos_even"], vos_odd=fields["vos_odd"])


# ============================================================================
# One end
# ============================================================================

class End:
    """Bus, reset and status of one lane controller in bench_top."""

    def __init__(self, dut, name, offsets):
        self.name = name
        self.offsets = offsets
        self.wclk = getattr(dut, f"{name}_wclk")
        self.rst_n = getattr(dut, f"{name}_rst_n")
        self.addr = getattr(dut, f"{name}_addr")
        self.wdata = getattr(dut, f"{name}_wdata")
        self.we = getattr(dut, f"{name}_we")
        self.re = getattr(dut, f"{name}_re")
        self.rdata = getattr(dut, f"{name}_rdata")
        self.slice = getattr(dut, f"{name}_slice")
        self.rx_word = getattr(dut, f"{name}_rx_word")
        self.rx_valid = getattr(dut, f"{name}_rx_valid")
        self.controller = getattr(dut, name)

    async def write(self, register, value):
        await RisingEdge(self.wclk)
        self.addr.value = self.offsets[register]
        self.wdata.value = value
        self.we.value = 1
        await RisingEdge(self.wclk)
        self.we.value = 0

    async def read(self, register):
        await RisingEdge(self.wclk)
        self.addr.value = self.offsets[register]
        self.re.value = 1
        await RisingEdge(self.wclk)
        self.re.value = 0
        await RisingEdge(self.wclk)
        return int(self.rdata.value)

    async def reset(self, words=8):
        self.rst_n.value = 0
        await cycles(self.wclk, words)
        self.rst_n.value = 1
        await cycles(self.wclk, 4)

    async def configure(self, leader, timeout=4, window=4):
        await self.write("scale", (window << 4) | timeout)
        await self.write("ctrl", int(leader) << 1)

    async def start(self, leader):
        await self.write("ctrl", (int(leader) << 1) | 1)

    async def recentre(self, leader):
        await self.write("ctrl", (int(leader) << 1) | (1 << 4))

    @property
    def state(self):
        return int(self.controller.state.value)

    @property
    def fail(self):
        return int(self.controller.fail.value)

    @property
    def codes(self):
        return slice_codes(int(self.slice.value))

    @property
    def aligner_offset(self):
        return int(self.controller.aligner.offset.value)

    @property
    def lag(self):
        return int(self.controller.lag.value)

    def report(self):
        codes = self.codes
        return {"state": self.state, "fail": self.fail, "failure": failure_name(self.fail),
                "seg": codes.seg, "rep": codes.rep, "pk": codes.pk, "dly": codes.dly,
                "vos_even": codes.vos_even, "vos_odd": codes.vos_odd, "lag": self.lag}


# ============================================================================
# Lane model between the ends
# ============================================================================

class Lane:
    """Steps a LaneView for two tclk cycles at each falling edge of our wclk,
    with both ends' tx_d and codes of each cycle, and drives their rx_d
    (bench_top holds the cycle before and the decisions of the cycle after).
    Both ends are read from one vector and written in one, because each
    handle access costs about as much as a tenth of the model step. While
    far_forced is set the far end's driver sends random bits whatever its
    controller asks. drift() puts a new view in place between two calls."""

    def __init__(self, dut, view):
        self.dut = dut
        self.view = view
        self.settings = {}
        self.bits = {}
        self.packed = {}
        self.history = deque(maxlen=HISTORY_SLICES)
        self.task = None
        self.far_forced = False
        self.forced_bits = random.Random(FORCED_SEED)

    def end_input(self, value):
        setting = self.settings.get(value & SETTING_MASK)
        if setting is None:
            fields = slice_fields(value)
            setting = self.settings[value & SETTING_MASK] = (
                bool(fields["quiet"]), bool(fields["replica_quiet"]), slice_codes(value))
        tx_d = value >> 41
        bits = self.bits.get(tx_d)
        if bits is None:
            bits = self.bits[tx_d] = tuple((tx_d >> i) & 1 for i in range(8))
        return EndInput(tx_bits=bits, quiet=setting[0], replica_quiet=setting[1], codes=setting[2])

    def forced(self, far):
        tx_d = self.forced_bits.getrandbits(8)
        bits = self.bits.get(tx_d)
        if bits is None:
            bits = self.bits[tx_d] = tuple((tx_d >> i) & 1 for i in range(8))
        return EndInput(tx_bits=bits, quiet=False, replica_quiet=False, codes=far.codes)

    def pack(self, bits):
        key = tuple(bits)
        value = self.packed.get(key)
        if value is None:
            value = self.packed[key] = sum(bit << i for i, bit in enumerate(key))
        return value

    async def run(self):
        dut = self.dut
        edge = FallingEdge(dut.near_wclk)
        slices, before, rx_pair, rx_next = dut.slices, dut.slices_before, dut.rx_pair, dut.rx_next
        end_input, pack = self.end_input, self.pack
        keep = self.history.append
        while True:
            await edge
            decided = []
            for value in (int(before.value), int(slices.value)):
                keep(value)
                far = end_input(value >> SLICE_BITS)
                if self.far_forced:
                    far = self.forced(far)
                ours, theirs = self.view.step(end_input(value & SLICE_MASK), far)
                decided.append(pack(ours) | (pack(theirs) << 8))
            rx_pair.value, rx_next.value = decided

    def patterns(self):
        """One PRBS7 period of the bits each end sent in the kept slices, in
        one bit slot numbering, or None when they do not repeat at that
        period."""
        if len(self.history) < HISTORY_SLICES:
            return None
        sent = {"near": [], "far": []}
        for value in self.history:
            for name, shift in (("near", 41), ("far", SLICE_BITS + 41)):
                sent[name] += [((value >> shift) >> i) & 1 for i in range(8)]
        for bits in sent.values():
            if bits[PRBS7_PERIOD:] != bits[:len(bits) - PRBS7_PERIOD]:
                return None
        return {name: bits[:PRBS7_PERIOD] for name, bits in sent.items()}

    def drift(self, params_ours, params_far=None, seed=1):
        self.view = drifted(self.view, params_ours, params_far, seed)
        return self.view

    def start(self):
        self.task = cocotb.start_soon(self.run())
        return self

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None


def drifted(view, params_ours, params_far=None, seed=1):
    """A LaneView on new Parameters that carries on from view: the same
    slicer offsets, phase and noise settings, the same latency and the bits
    already on the wire, so the switch itself makes no burst of errors.
    The latency is held because a change of it would slip the word boundary,
    which a drift of the clock path alone never does."""
    options = dict(phase_ui=view.phase_ui, offsets=view.offsets, far_offsets=view.far_offsets,
                   noise=view.noise, neighbours=view.neighbours)
    probe = LaneView(params_ours, params_far, seed=seed, **options)
    extra = view.latency - probe.intrinsic_bits
    if extra < 0:
        raise ModelError(f"the new Parameters need a latency of {probe.intrinsic_bits} bits, "
                         f"more than the {view.latency} of the running lane; train with "
                         f"latency_bits of {probe.intrinsic_bits - view.intrinsic_bits} or more")
    new = LaneView(params_ours, params_far, seed=seed, latency_bits=extra, **options)

    # History, newest bits last. The model keeps it in a private buffer.
    kept = min(view._buffer.shape[1], new._buffer.shape[1])
    new._buffer[:, -kept:] = view._buffer[:, -kept:]
    return new


# ============================================================================
# Peaking search as the sequencer ran it
# ============================================================================

SIDE_NAMES = ("centre", "late", "early")


class PeakWatch:
    """Every vertical eye and every ranked figure of one end's peaking
    searches, read from the sequencer's own registers at each change of its
    phase. searches holds the searches that reached their check, last one
    last. An eye starts as the phase enters EYE_CENTRE and ends as it
    leaves EYE_DONE, and a figure was ranked when the code, the pass or the
    scan count moved there, or the search went on to choose."""

    def __init__(self, end, phases):
        self.end = end
        self.phases = phases
        self.searches = []
        self.search = None
        self.task = cocotb.start_soon(self.watch())

    def stop(self):
        self.task.cancel()

    async def watch(self):
        sequencer = self.end.controller.sequencer
        phases = self.phases
        centre, done = phases["EYE_CENTRE"], phases["EYE_DONE"]
        ranked_into = {phases["PEAK_SELECT"], phases["PEAK_RANK"], phases["PEAK_CHECK"]}
        previous = None
        started = None
        place = None
        while True:
            await sequencer.phase.value_change
            await ReadOnly()
            phase = int(sequencer.phase.value)
            if int(sequencer.step.value) != PEAK_STEP:
                previous = None
                continue
            if previous is None:
                self.search = Search()
                place = (0, 0, 0)
            search = self.search

            # An eye ends
            if previous == done and started is not None:
                if not started["across"]:
                    closed = int(sequencer.eye_closed.value)
                    top, bottom = int(sequencer.eye_top.value), int(sequencer.eye_bottom.value)
                    search.eyes.append(Eye(pk=started["pk"], again=started["again"],
                                           side=SIDE_NAMES[started["side"]], dly=started["dly"],
                                           top_start=started["top"], bottom_start=started["bottom"],
                                           top=top, bottom=bottom,
                                           height=0 if closed else top + bottom + 1))
                now = (int(sequencer.pk_index.value), int(sequencer.again.value),
                       int(sequencer.round.value))
                if now != place or phase in ranked_into:
                    figure = int(sequencer.code_figure.value)
                    over = int(sequencer.code_over.value) if place[1] == 0 else 0
                    search.scans.append(Scan(pk=place[0], again=place[1],
                                             score=figure + OVER_SCORE * over))
                started = None

            # An eye starts
            if phase == centre:
                place = (int(sequencer.pk_index.value), int(sequencer.again.value),
                         int(sequencer.round.value))
                side = int(sequencer.side.value)
                names = (("guess_top", "guess_bottom"), ("late_top", "late_bottom"),
                         ("early_top", "early_bottom"))[side]
                home = int(sequencer.home.value)
                if int(sequencer.sides_found.value):
                    search.sides = (int(sequencer.side_late.value), int(sequencer.side_early.value))
                late, early = search.sides or (0, 0)
                started = {"pk": place[0], "again": place[1], "side": side,
                           "dly": (home, home + late, home - early)[side],
                           "across": int(sequencer.across.value),
                           "top": int(getattr(sequencer, names[0]).value),
                           "bottom": int(getattr(sequencer, names[1]).value)}
            if phase == phases["PEAK_CHECK"]:
                search.home = int(sequencer.home.value)
                self.searches.append(search)
            previous = phase


# ============================================================================
# Training
# ============================================================================

def successor(word):
    """The next mission word of the bench's 16-bit Galois LFSR."""
    return (word >> 1) ^ 0xB400 if word & 1 else word >> 1


class Run:
    """What one training did: state changes of each end and the codes each
    end held just after it last left every state. Every step writes its
    result as it hands over, and no step changes that code in its first
    POLL_WORDS words. patterns holds one period of the bits both ends sent
    while both were in the peaking search (None when never seen), and
    searches each end's last peaking search that reached its check (a
    Search, or None). figures holds the figure of each pk in that search's
    first pass, with a leading "+" for a code judged at the side phases,
    and sides the side phases it found."""

    def __init__(self):
        self.states = {"near": [], "far": []}
        self.leaving = {"near": {}, "far": {}}
        self.entered = {"near": {}, "far": {}}
        self.patterns = None
        self.searches = {"near": None, "far": None}
        self.figures = {"near": {}, "far": {}}
        self.sides = {"near": None, "far": None}
        self.words = 0

    def keep_searches(self, watches):
        for name, watch in watches.items():
            watch.stop()
            search = watch.searches[-1] if watch.searches else None
            self.searches[name] = search
            if search is None:
                continue
            self.sides[name] = search.sides
            self.figures[name] = {scan.pk: f"+{scan.score - OVER_SCORE}" if scan.score >= OVER_SCORE
                                  else scan.score for scan in search.scans if scan.again == 0}


async def collect(end, count):
    """Up to count received mission words, giving up after 4 count cycles."""
    words = []
    for _ in range(4 * count):
        if len(words) == count:
            break
        await RisingEdge(end.wclk)
        await ReadOnly()
        if int(end.rx_valid.value):
            words.append(int(end.rx_word.value))
    return words


async def train(dut, view, case, *, window=4, timeout=4, gap=0, first="near", event=None,
                keep_lane=False, guard=None, until=None, interval=None, leader=None):
    """Resets both ends, starts first and then the other gap words later, and
    polls until both are in mission mode, either has failed, or LIMIT_WORDS
    have passed. event(run, ends) is awaited at every poll, and run.lane is
    the lane model. With keep_lane the lane model goes on running for checks
    after training. guard maps an end to the guard count written before the
    start, or to a function that gives it from the pk register, as bring-up
    software would. run.guard holds each end's guard register. until(run,
    ends) ends the polling early when it returns true. interval, when given,
    is written to both ends' re-centre interval before the start. leader
    maps each end to its role, by default ours the leader."""
    offsets = register_offsets()
    ends = {"near": End(dut, "near", offsets), "far": End(dut, "far", offsets)}
    leader = leader or {"near": True, "far": False}

    # Reset and set-up
    # Every case starts from a quiet wire at a rising edge of our wclk, so
    # that it gives the same result alone as after another case.
    dut.rx_pair.value = 0
    dut.rx_next.value = 0
    await RisingEdge(dut.near_wclk)
    reset = cocotb.start_soon(ends["near"].reset())
    await ends["far"].reset()
    await reset
    dut.near_live.value = 0
    dut.far_live.value = 0
    lane = Lane(dut, view).start()
    for name, end in ends.items():
        await end.configure(leader[name], timeout=timeout, window=window)
        if interval is not None:
            await end.write("interval", interval)

    # Echo trim guard
    guard_read = {}
    for name, end in ends.items():
        setting = (guard or {}).get(name)
        if callable(setting):
            setting = setting(await end.read("pk"))
        if setting is not None:
            await end.write("guard", setting)
        guard_read[name] = await end.read("guard")

    # Starts
    second = "far" if first == "near" else "near"
    await ends[first].start(leader[first])
    started = {first: True, second: False}
    run = Run()
    run.window = window
    run.guard = guard_read
    run.lane = lane
    last = {"near": None, "far": None}
    phases, _ = sequencer_constants()
    watches = {name: PeakWatch(end, phases) for name, end in ends.items()}
    both_searching = False

    async def poll():
        await cycles(dut.near_wclk, POLL_WORDS)
        run.words += POLL_WORDS
        changed = [name for name, end in ends.items() if end.state != last[name]]
        if changed:
            # A step hands over in the cycle its last code is written, and
            # the register takes it a cycle later.
            await cycles(dut.near_wclk, 4)
            run.words += 4
        for name, end in ends.items():
            state = end.state
            codes = end.codes
            if state != last[name]:
                if last[name] is not None:
                    run.leaving[name][last[name]] = codes
                run.entered[name][state] = run.words
                run.states[name].append((run.words, state))
                last[name] = state

    while run.words < LIMIT_WORDS:
        if not started[second] and run.words >= gap:
            await ends[second].start(leader[second])
            started[second] = True
        await poll()

        # The kept slices lie inside the search when both ends were in it at
        # the poll before as well
        searching = all(end.state == PEAK_STEP for end in ends.values())
        if searching and both_searching:
            found = lane.patterns()
            if found is not None:
                run.patterns = found
        both_searching = searching

        if event is not None:
            await event(run, ends)
        if until is not None and until(run, ends):
            break
        states = {name: end.state for name, end in ends.items()}
        if all(state == STATE_MISSION for state in states.values()):
            break
        if STATE_FAILED in states.values():
            # The other end sees the failure on the sideband within a few
            # words and fails as well
            await poll()
            break

    run.keep_searches(watches)

    # Mission words
    run.mission = {"near": [], "far": []}
    if all(end.state == STATE_MISSION for end in ends.values()):
        await cycles(dut.near_wclk, 32)
        near_words = cocotb.start_soon(collect(ends["near"], MISSION_WORDS))
        run.mission["far"] = await collect(ends["far"], MISSION_WORDS)
        run.mission["near"] = await near_words
    run.final = {name: end.report() for name, end in ends.items()}
    run.live = {"near": int(dut.near_live.value), "far": int(dut.far_live.value)}
    run.offset = {name: end.aligner_offset for name, end in ends.items()}
    if not keep_lane:
        lane.stop()
    dut._log.info(f"{case}: {run.words} words, near {run.final['near']}, far {run.final['far']}, "
                  f"states near {run.states['near']}, far {run.states['far']}")
    return run


# ============================================================================
# Re-centre in mission mode
# ============================================================================

class MissionWatch:
    """Word times at which each end's mission output rose and fell, from its
    edges, so a gap is exact to the word."""

    def __init__(self, dut):
        self.rises = {"near": [], "far": []}
        self.falls = {"near": [], "far": []}
        self.tasks = [cocotb.start_soon(self.watch(getattr(dut, f"{name}_mission"), name))
                      for name in self.rises]

    @staticmethod
    def now():
        return round(get_sim_time(unit="ps") / WORD_PS)

    async def watch(self, signal, name):
        while True:
            if str(signal.value) == "1":
                await FallingEdge(signal)
                self.falls[name].append(self.now())
            else:
                await RisingEdge(signal)
                self.rises[name].append(self.now())

    def gaps(self, name):
        """(fall, words out of mission mode) of each gap that has ended,
        from the first rise on. An earlier fall is the reset of a lane left
        in mission mode by the case before."""
        found = []
        if not self.rises[name]:
            return found
        for fall in (fall for fall in self.falls[name] if fall > self.rises[name][0]):
            later = [rise for rise in self.rises[name] if rise > fall]
            if later:
                found.append((fall, later[0] - fall))
        return found

    def stop(self):
        for task in self.tasks:
            task.cancel()


async def await_recentre(dut, ends, limit, event=None):
    """Polls until both ends have left mission mode and are back in it, one
    has failed, or limit words have passed. Returns the words polled and the
    state changes of each end. event(words, ends) is awaited at every poll."""
    words = 0
    left = {name: False for name in ends}
    states = {name: [] for name in ends}
    while words < limit:
        await cycles(dut.near_wclk, POLL_WORDS)
        words += POLL_WORDS
        if event is not None:
            await event(words, ends)
        for name, end in ends.items():
            state = end.state
            if not states[name] or states[name][-1][1] != state:
                states[name].append((words, state))
            if state != STATE_MISSION:
                left[name] = True
        current = [end.state for end in ends.values()]
        if STATE_FAILED in current:
            break
        if all(left.values()) and all(state == STATE_MISSION for state in current):
            break
    return words, states

