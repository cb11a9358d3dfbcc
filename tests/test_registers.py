# ============================================================================
# test_registers.py  Register RTL against its SystemRDL map
# ============================================================================

import filecmp
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RDL = ROOT / "rtl" / "lane_regs.rdl"
HEADER = ROOT / "bringup" / "lane_regs.h"
BUS_MASK = 0xFFFF


# ============================================================================
# Map from the SystemRDL
# ============================================================================

def register_map():
    """Every register of every lane as (address, name, reset, writable,
    read_only), where writable holds the bits that read back as written and
    read_only the bits that keep their reset value under a write. A bit
    cleared by writing 1 keeps its reset value here, because nothing sets
    it."""
    from systemrdl import RDLCompiler
    from systemrdl.node import RegNode

    compiler = RDLCompiler()
    compiler.compile_file(str(RDL))
    root = compiler.elaborate("link_regs")
    registers = []
    for register in root.top.descendants(unroll=True):
        if not isinstance(register, RegNode):
            continue
        reset = writable = read_only = 0
        for field in register.fields():
            mask = ((1 << field.width) - 1) << field.lsb
            reset |= (field.get_property("reset") or 0) << field.lsb
            cleared = bool(field.get_property("woclr"))
            if field.is_sw_writable and not field.get_property("singlepulse") and not cleared:
                writable |= mask
            elif not field.is_sw_writable or cleared:
                read_only |= mask
        registers.append((register.absolute_address, register.get_path(), reset,
                          writable, read_only))
    return registers


def test_map_is_sixteen_lanes_of_sixteen_bit_registers():
    registers = register_map()
    assert len(registers) == 16 * 14
    addresses = [address for address, *_ in registers]
    assert len(set(addresses)) == len(addresses)
    assert all(address % 2 == 0 and address < 0x1000 for address in addresses)
    assert {address >> 8 for address in addresses} == set(range(16))


def test_missing_map_fails(tmp_path):
    from systemrdl import RDLCompileError, RDLCompiler

    compiler = RDLCompiler()
    try:
        compiler.compile_file(str(tmp_path / "absent.rdl"))
    except (RDLCompileError, FileNotFoundError):
        return
    raise AssertionError("a missing register map compiled")


# ============================================================================
# RTL in Icarus
# ============================================================================

def rtl_sources():
    """The package first, then every module."""
    package = ROOT / "rtl" / "lane_pkg.sv"
    return [package] + sorted(path for path in (ROOT / "rtl").glob("*.sv") if path != package)


def test_rtl_matches_map(tmp_path):
    from cocotb_tools.runner import get_results, get_runner

    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(), hdl_toplevel="link_top",
                 build_dir=tmp_path, timescale=("1ps", "1ps"), build_args=["-g2012"])
    results = runner.test(hdl_toplevel="link_top", test_module="test_registers",
                          test_dir=Path(__file__).parent, build_dir=tmp_path,
                          results_xml=str(tmp_path / "results.xml"),
                          extra_env={"PYTHONPATH": str(ROOT / "tests")})
    total, failed = get_results(results)
    assert total == 1
    assert failed == 0


def test_header_is_current(tmp_path):
    assert shutil.which("make"), "make is not installed"
    fresh = tmp_path / "lane_regs.h"
    subprocess.run(["make", "--no-print-directory", "-C", str(ROOT), "regs",
                    f"REGS_HEADER={fresh}"], check=True, capture_output=True)
    assert filecmp.cmp(fresh, HEADER, shallow=False), \
        "bringup/lane_regs.h differs from the SystemRDL map: run make regs"


# ============================================================================
# cocotb test, run inside the simulator by test_rtl_matches_map
# ============================================================================

if os.environ.get("COCOTB_TEST_MODULES"):
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import ClockCycles, RisingEdge

    async def write(dut, address, value):
        await RisingEdge(dut.wclk)
        dut.addr.value = address
        dut.wdata.value = value
        dut.we.value = 1
        await RisingEdge(dut.wclk)
        dut.we.value = 0

    async def read(dut, address):
        await RisingEdge(dut.wclk)
        dut.addr.value = address
        dut.re.value = 1
        await RisingEdge(dut.wclk)
        dut.re.value = 0
        await RisingEdge(dut.wclk)
        return int(dut.rdata.value)

    @cocotb.test()
    async def registers_follow_map(dut):
        registers = register_map()
        mismatches = []

        def check(label, address, got, expected):
            if got != expected:
                mismatches.append(f"{label} {address:#05x}: read {got:#06x}, expected {expected:#06x}")

        # Reset
        for name in ("we", "re", "addr", "wdata", "tclk", "rclk", "tx_word", "rx_d", "sb_in"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        cocotb.start_soon(Clock(dut.wclk, 1000, unit="ps").start())
        await ClockCycles(dut.wclk, 4)
        dut.rst_n.value = 1
        await ClockCycles(dut.wclk, 4)

        # Reset values
        for address, name, reset, _, _ in registers:
            check(f"reset {name}", address, await read(dut, address), reset)

        # Writable bits, lane by lane, start last
        ordered = sorted(registers, key=lambda entry: (entry[0] >> 8, entry[1].endswith("ctrl")))
        for value in (BUS_MASK, 0):
            for address, name, reset, writable, read_only in ordered:
                await write(dut, address, value)
                expected = (value & writable) | (reset & read_only)
                if name.endswith("status"):
                    continue
                check(f"write {value:#06x} {name}", address, await read(dut, address), expected)

        # Lanes stay apart
        await write(dut, 0x304, 0x00A5)
        for lane in range(16):
            address = (lane << 8) | 0x04
            check(f"lane {lane} seg", address, await read(dut, address), 0x00A5 if lane == 3 else 0)

        for line in mismatches:
            dut._log.error(line)
        assert not mismatches, f"{len(mismatches)} register mismatches"
