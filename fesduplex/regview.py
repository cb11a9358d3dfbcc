#!/usr/bin/env python3
# ============================================================================
# regview.py  Register-level view of the link on the model
# ============================================================================

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from fesduplex import model
from fesduplex.model import Codes, EndInput, LaneView, ModelError, Parameters

ROOT      = Path(__file__).resolve().parent.parent
RDL       = ROOT / "rtl" / "lane_regs.rdl"
SEQUENCER = ROOT / "rtl" / "train_seq.sv"

LANES          = 16
LANE_SHIFT     = 8
ADDRESS_LIMIT  = LANES << LANE_SHIFT
WORD_BITS      = 16
COUNT_TOP      = 0xFFFF
STATE_IDLE     = 0
STATE_MISSION  = 11
STATE_FAILED   = 15
PRBS7_PERIOD   = 127

# Word counts of the sequencer, for the length of each step
SETTLE_CODE    = 16
SETTLE_STEP    = 32
READY_WORDS    = 16
TRIM_WORDS     = 64
TRIM_SETTLED   = 16
MIN_RUN        = 4
MIN_EYE_STEPS  = 6
MIDDLE_PK      = 8
ALIGN_WORDS    = 64
SETTLE_WORDS   = 31
WALK_POINTS    = 6
PEAK_STEP      = 7        # its time-out also scales with the scan window
PEAK_SCANS     = 8        # scans of each code near the tallest eye in step 7
NEAR_CODES     = 3        # codes near the tallest eye, as on the nominal lane


class ViewError(Exception):
    pass


# ============================================================================
# Register map and sequencer constants
# ============================================================================

@dataclass
class Field:
    name:      str
    lsb:       int
    width:     int
    reset:     int
    writable:  bool
    pulse:     bool
    clear:     bool = False

    @property
    def mask(self):
        return ((1 << self.width) - 1) << self.lsb


@dataclass
class Register:
    name:    str
    offset:  int
    fields:  list = field(default_factory=list)

    @property
    def reset(self):
        return sum(item.reset << item.lsb for item in self.fields)

    @property
    def write_mask(self):
        return sum(item.mask for item in self.fields if item.writable and not item.clear)

    @property
    def clear_mask(self):
        return sum(item.mask for item in self.fields if item.clear)

    @property
    def read_mask(self):
        return sum(item.mask for item in self.fields if not item.pulse)


def register_map(path=RDL):
    """Registers of one lane by offset, from the SystemRDL map."""
    from systemrdl import RDLCompileError, RDLCompiler

    path = Path(path)
    if not path.is_file():
        raise ViewError(f"no register map at {path}")
    compiler = RDLCompiler()
    try:
        compiler.compile_file(str(path))
        lane = compiler.elaborate("lane_regs").top
    except RDLCompileError as error:
        raise ViewError(f"{path} does not compile: {error}") from error
    registers = {}
    for node in lane.registers():
        register = Register(node.inst_name, node.address_offset)
        for item in node.fields():
            register.fields.append(Field(item.inst_name, item.lsb, item.width,
                                         item.get_property("reset") or 0, item.is_sw_writable,
                                         bool(item.get_property("singlepulse")),
                                         bool(item.get_property("woclr"))))
        registers[register.offset] = register
    return registers


def sequencer_constants(path=SEQUENCER):
    """Failure causes by code and the time-out base of each step, read from
    the training sequencer."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"no training sequencer at {path}")
    text = path.read_text()
    causes = {int(code): name.lower() for name, code in
              re.findall(r"localparam logic \[3:0\] CAUSE_(\w+)\s*=\s*4'd(\d+);", text)}
    body = re.search(r"function automatic logic \[13:0\] timeout_base(.*?)endfunction", text, re.S)
    if not causes or body is None:
        raise ViewError(f"{path} holds no failure causes or time-out bases")
    bases = {int(step): int(words) for step, words in
             re.findall(r"4'd(\d+):\s*timeout_base\s*=\s*14'd(\d+);", body.group(1))}
    fallback = re.search(r"default:\s*timeout_base\s*=\s*14'd(\d+);", body.group(1))
    if not bases or fallback is None:
        raise ViewError(f"{path}: timeout_base has no step bases")
    bases["default"] = int(fallback.group(1))
    return causes, bases


def cause_code(causes, name):
    for code, known in causes.items():
        if known == name:
            return code
    raise ViewError(f"the sequencer has no failure cause {name}")


# ============================================================================
# Training on the model
# ============================================================================

def signed_vos(code):
    return -(code & 0x3F) if code & 0x40 else code & 0x3F


def vos_code(value):
    return (0x40 | -value) if value < 0 else value


@dataclass
class Step:
    number:  int
    words:   int
    codes:   dict = field(default_factory=dict)
    cause:   str = ""


def echo_residual(params, codes, phase_ui):
    """Echo cursor left at the lag at codes.rep, at the slicer input in V."""
    offset = params.sample_time(codes.dly) - phase_ui * params.ui
    index, quiet = model._cursors(model.slicer_pulse(params, codes.pk, "echo_quiet"),
                                  params.dt, params.ui, offset)
    lag = index[np.argmax(np.abs(quiet))]
    where, values = model._cursors(model.slicer_pulse(params, codes.pk, "echo", codes.rep),
                                   params.dt, params.ui, offset)
    hits = values[where == lag]
    return abs(float(hits[0])) if hits.size else 0.0, int(lag)


def plan_training(params, offsets, registers, phase_ui):
    """The steps of one training with the codes each writes as it ends. A
    failing step ends the list with its cause. Each length is an estimate
    from the step's windows, which the time-out is judged on."""
    window = 1 << min(registers["window"], 8)
    steps = [Step(1, READY_WORDS + 8)]

    # Step 2, slicer offsets
    raw = [-offset / params.vos_step for offset in offsets]
    words = SETTLE_STEP + 9 * 4 * window + 8 * SETTLE_CODE
    if any(abs(value) >= model.VOS_LIMIT for value in raw):
        return steps + [Step(2, words, cause="range")]
    vos = [int(np.clip(round(value), -model.VOS_LIMIT, model.VOS_LIMIT)) for value in raw]
    steps.append(Step(2, words, {"vos_even": vos[0], "vos_odd": vos[1]}))

    # Step 3, echo alignment
    codes = Codes(rep=registers["rep"], pk=registers["pk"], vos_even=vos[0], vos_odd=vos[1])
    echo_dly = model.echo_centre_dly(params, codes, phase_ui)
    if echo_dly is None:
        return steps + [Step(3, SETTLE_STEP + 128 * (SETTLE_CODE + window), cause="range")]
    steps.append(Step(3, SETTLE_STEP + (echo_dly + MIN_RUN) * (SETTLE_CODE + window),
                      {"dly": echo_dly}))

    # Step 4, echo trim, and step 5 while the far end trims
    codes = Codes(rep=codes.rep, pk=codes.pk, dly=echo_dly)
    rep = model.least_echo_rep(params, codes, phase_ui)
    words = SETTLE_STEP + (abs(rep - codes.rep) + TRIM_SETTLED) * (SETTLE_CODE + TRIM_WORDS)
    if rep in (0, model.REP_LIMIT):
        return steps + [Step(4, words, {"rep": rep}, cause="strong" if rep == 0 else "weak")]
    residual, _ = echo_residual(params, Codes(rep=rep, pk=codes.pk, dly=echo_dly), phase_ui)
    if residual > registers["guard"] * abs(params.vos_step):
        return steps + [Step(4, words, {"rep": rep}, cause="guard")]
    steps += [Step(4, words, {"rep": rep}), Step(5, words)]

    # Step 6, phase scan
    codes = Codes(rep=rep, pk=MIDDLE_PK)
    centre = model.eye_centre_dly(params, codes, phase_ui)
    if centre is None:
        return steps + [Step(6, SETTLE_STEP + 128 * (SETTLE_CODE + window), {"pk": MIDDLE_PK},
                             cause="range")]
    walk = 2 * WALK_POINTS * (SETTLE_CODE + 4 * window)
    steps.append(Step(6, SETTLE_STEP + (centre + MIN_RUN) * (SETTLE_CODE + window) + walk,
                      {"pk": MIDDLE_PK, "dly": centre}))

    # Step 7, peaking search, every code once and the near ones again
    pk = model.tallest_eye_pk(params, Codes(rep=rep, dly=centre), phase_ui)
    height = model.worst_eye_v(params, Codes(rep=rep, pk=pk, dly=centre), phase_ui)
    scans = len(model.PK_CODES) + NEAR_CODES * PEAK_SCANS
    words = SETTLE_STEP + scans * WALK_POINTS * (SETTLE_CODE + 4 * window)
    if height < MIN_EYE_STEPS * abs(params.vos_step):
        return steps + [Step(7, words, {"pk": pk}, cause="check")]
    steps.append(Step(7, words, {"pk": pk}))

    # Step 8, re-centring at the kept pk
    again = model.eye_centre_dly(params, Codes(rep=rep, pk=pk), phase_ui)
    if again is None:
        return steps + [Step(8, SETTLE_STEP + walk, cause="check")]
    steps.append(Step(8, SETTLE_STEP + walk, {"dly": again}))

    # Step 9, word alignment
    steps.append(Step(9, ALIGN_WORDS))
    return steps


# ============================================================================
# One lane
# ============================================================================

def prbs7(state, count):
    """count bits of x^7 + x^6 + 1 from a 7-bit state, and the new state."""
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits, state


class Lane:
    """Registers, training and mission errors of one lane."""

    def __init__(self, number, params, registers, causes, bases, phase_ui):
        self.number = number
        self.params = params
        self.registers = registers
        self.causes = causes
        self.bases = bases
        self.phase_ui = phase_ui
        self.view = LaneView(params, seed=number + 1, phase_ui=phase_ui)
        self.reset()

    def reset(self):
        self.values = {offset: register.reset for offset, register in self.registers.items()}
        self.plan = []
        self.started = 0
        self.mission_state = (0x01, 0x5A)
        self.sent = []
        self.settle = SETTLE_WORDS * WORD_BITS // model.WORD

    # Fields by name
    def field(self, register, name):
        for offset, item in self.registers.items():
            if item.name == register:
                for part in item.fields:
                    if part.name == name:
                        return (self.values[offset] & part.mask) >> part.lsb
        raise ViewError(f"no field {register}.{name} in the map")

    def set_field(self, register, name, value):
        for offset, item in self.registers.items():
            if item.name == register:
                for part in item.fields:
                    if part.name == name:
                        value = max(0, min(int(value), (1 << part.width) - 1))
                        self.values[offset] = ((self.values[offset] & ~part.mask)
                                               | (value << part.lsb))
                        return
        raise ViewError(f"no field {register}.{name} in the map")

    def set_code(self, name, value):
        if name in ("vos_even", "vos_odd"):
            code = vos_code(value)
            self.set_field(name, "magnitude", code & 0x3F)
            self.set_field(name, "sign", code >> 6)
        else:
            self.set_field(name, name, value)

    def codes(self):
        return Codes(seg=self.field("seg", "seg"), rep=self.field("rep", "rep"),
                     pk=self.field("pk", "pk"), dly=self.field("dly", "dly"),
                     vos_even=signed_vos(self.field("vos_even", "magnitude")
                                         | self.field("vos_even", "sign") << 6),
                     vos_odd=signed_vos(self.field("vos_odd", "magnitude")
                                        | self.field("vos_odd", "sign") << 6))

    # Bus
    def read(self, offset):
        register = self.registers.get(offset)
        if register is None:
            return 0
        return self.values[offset] & register.read_mask

    def write(self, offset, value, now):
        register = self.registers.get(offset)
        if register is None:
            return
        mask = register.write_mask
        self.values[offset] = (self.values[offset] & ~mask & ~(value & register.clear_mask)) \
            | (value & mask)
        if register.name != "ctrl":
            return

        # Pulses of ctrl
        if self.field("ctrl", "recentre") and self.state() == STATE_MISSION \
                and self.field("ctrl", "leader"):
            self.set_field("recentres", "count", self.field("recentres", "count") + 1)
        if self.field("ctrl", "start"):
            self.begin(now)
        for name in ("start", "recentre"):
            self.set_field("ctrl", name, 0)

    # Training
    def begin(self, now):
        self.set_field("status", "fail", 0)
        self.set_field("recentres", "count", 0)
        self.set_field("errors", "count", 0)
        registers = {"rep": self.field("rep", "rep"), "pk": self.field("pk", "pk"),
                     "guard": self.field("guard", "steps"), "window": self.field("scale", "window")}
        try:
            self.plan = plan_training(self.params, self.view.offsets, registers, self.phase_ui)
        except ModelError as error:
            raise ViewError(f"lane {self.number}: the model failed in training: {error}") from error
        self.started = now
        self.set_field("status", "state", 1)

    def limit(self, step):
        limit = self.bases.get(step, self.bases["default"]) << self.field("scale", "timeout")
        if step == PEAK_STEP:
            limit <<= min(self.field("scale", "window"), 8)
        return limit

    def advance(self, now):
        """Steps that ended by now write their codes, in order."""
        while self.plan:
            step = self.plan[0]
            if step.words > self.limit(step.number):
                if now - self.started < self.limit(step.number):
                    return
                self.fail(step.number, "timeout")
                return
            if now - self.started < step.words:
                return
            self.plan.pop(0)
            self.started += step.words
            for name, value in step.codes.items():
                self.set_code(name, value)
            if step.cause:
                self.fail(step.number, step.cause)
                return
            self.set_field("status", "state", self.plan[0].number if self.plan else STATE_MISSION)
            if not self.plan:
                lag = self.view.latency + echo_residual(self.params, self.codes(), self.phase_ui)[1]
                self.set_field("lag", "lag", lag % PRBS7_PERIOD)

    def fail(self, step, cause):
        self.plan = []
        self.set_field("status", "state", STATE_FAILED)
        self.set_field("status", "fail", step << 4 | cause_code(self.causes, cause))

    def state(self):
        return self.field("status", "state")

    # Mission
    def count_errors(self, words):
        """PRBS7 from both ends through the lane view at the codes in the
        registers, and the far end's bits that our receiver got wrong."""
        if self.state() != STATE_MISSION or not self.field("ctrl", "prbs"):
            self.set_field("errors", "count", 0)
            self.sent = []
            self.settle = SETTLE_WORDS * WORD_BITS // model.WORD
            return
        codes = self.codes()
        far_codes = Codes(rep=codes.rep, pk=codes.pk, dly=codes.dly)
        ours_state, far_state = self.mission_state
        errors = 0
        for _ in range(words * WORD_BITS // model.WORD):
            ours_bits, ours_state = prbs7(ours_state, model.WORD)
            far_bits, far_state = prbs7(far_state, model.WORD)
            try:
                ours_rx, _ = self.view.step(EndInput(tx_bits=tuple(ours_bits), codes=codes),
                                            EndInput(tx_bits=tuple(far_bits), codes=far_codes))
            except ModelError as error:
                raise ViewError(f"lane {self.number}: {error}") from error

            # Decisions come out view.latency bits after their bits were sent.
            # The first words are not counted, because the lane's history
            # still holds the quiet wire.
            self.sent += far_bits
            for bit in ours_rx:
                if len(self.sent) > self.view.latency:
                    errors += bit != self.sent.pop(0) and self.settle == 0
            self.settle = max(0, self.settle - 1)
        self.mission_state = (ours_state, far_state)
        self.set_field("errors", "count", min(COUNT_TOP, self.field("errors", "count") + errors))


# ============================================================================
# Link and line protocol
# ============================================================================

class Link:
    def __init__(self, params, phase_ui=0.0, rdl=RDL, sequencer=SEQUENCER):
        registers = register_map(rdl)
        causes, bases = sequencer_constants(sequencer)
        self.lanes = [Lane(number, params, registers, causes, bases, phase_ui)
                      for number in range(LANES)]
        self.now = 0

    def reset(self):
        for lane in self.lanes:
            lane.reset()

    def lane_of(self, address):
        if not 0 <= address < ADDRESS_LIMIT or address % 2:
            raise ViewError(f"address {address:#x} is not a 16-bit register of the link")
        return self.lanes[address >> LANE_SHIFT], address & ((1 << LANE_SHIFT) - 1)

    def read(self, address):
        lane, offset = self.lane_of(address)
        return lane.read(offset)

    def write(self, address, value):
        if not 0 <= value <= COUNT_TOP:
            raise ViewError(f"value {value:#x} is wider than 16 bits")
        lane, offset = self.lane_of(address)
        lane.write(offset, value, self.now)

    def wait(self, words):
        if words < 1:
            raise ViewError("a wait must be one word or more")
        self.now += words
        for lane in self.lanes:
            lane.advance(self.now)
            lane.count_errors(words)


def parse_number(text, base):
    try:
        return int(text, base)
    except ValueError:
        raise ViewError(f"{text!r} is not a number") from None


def answer(link, line):
    """One request line, one reply line."""
    parts = line.split()
    if not parts:
        raise ViewError("empty request")
    command, arguments = parts[0], parts[1:]
    expected = {"R": 1, "W": 2, "T": 1, "X": 0}
    if command not in expected:
        raise ViewError(f"unknown request {command!r}")
    if len(arguments) != expected[command]:
        raise ViewError(f"{command} takes {expected[command]} argument(s)")
    if command == "R":
        return f"D {link.read(parse_number(arguments[0], 16)):04x}"
    if command == "W":
        link.write(parse_number(arguments[0], 16), parse_number(arguments[1], 16))
    elif command == "T":
        link.wait(parse_number(arguments[0], 10))
    else:
        link.reset()
    return "K"


def serve(link, source, sink):
    for line in source:
        try:
            reply = answer(link, line)
        except ViewError as error:
            reply = f"E {error}"
        sink.write(reply + "\n")
        sink.flush()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Register view of the link on the model")
    parser.add_argument("--params", type=Path, help="Parameters file (.npz); synthetic() without")
    parser.add_argument("--phase-ui", type=float, default=0.0)
    arguments = parser.parse_args(argv)
    try:
        params = Parameters.load(arguments.params) if arguments.params else model.synthetic()
        link = Link(params, arguments.phase_ui)
    except (ModelError, ViewError) as error:
        print(f"regview: {error}", file=sys.stderr)
        return 2
    serve(link, sys.stdin, sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
