# ============================================================================
# lanes.py  Two lane controllers around the lane model, for cocotb
# ============================================================================

import sys
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fesduplex.model import Codes, EndInput  # noqa: E402

RDL = ROOT / "rtl" / "lane_regs.rdl"

STATE_IDLE    = 0
STATE_DONE    = 10
STATE_MISSION = 11
STATE_FAILED  = 15

CAUSES = {1: "time-out", 2: "range", 3: "guard", 4: "check"}

# Slice vector of one end, and its bits below tx_d (quiet, replica_quiet
# and the codes)
SLICE_BITS   = 49
SLICE_MASK   = (1 << SLICE_BITS) - 1
SETTING_MASK = (1 << 41) - 1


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
        await ClockCycles(self.wclk, words)
        self.rst_n.value = 1
        await ClockCycles(self.wclk, 4)

    async def configure(self, leader, timeout=4, window=4):
        await self.write("scale", (window << 4) | timeout)
        await self.write("ctrl", int(leader) << 1)

    async def start(self, leader):
        await self.write("ctrl", (int(leader) << 1) | 1)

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
    """Steps a LaneView once each tclk cycle, on our tclk falling edge, with
    both ends' tx_d and codes, and drives their rx_d. Both ends are read from
    one vector and written in one, because each handle access costs about as
    much as a tenth of the model step."""

    def __init__(self, dut, view):
        self.dut = dut
        self.view = view
        self.settings = {}
        self.bits = {}
        self.packed = {}
        self.task = None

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

    def pack(self, bits):
        key = tuple(bits)
        value = self.packed.get(key)
        if value is None:
            value = self.packed[key] = sum(bit << i for i, bit in enumerate(key))
        return value

    async def run(self):
        dut = self.dut
        edge = FallingEdge(dut.near_tclk)
        slices, rx_pair = dut.slices, dut.rx_pair
        step, end_input, pack = self.view.step, self.end_input, self.pack
        while True:
            await edge
            value = int(slices.value)
            ours, theirs = step(end_input(value & SLICE_MASK), end_input(value >> SLICE_BITS))
            rx_pair.value = pack(ours) | (pack(theirs) << 8)

    def start(self):
        self.task = cocotb.start_soon(self.run())
        return self

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None
