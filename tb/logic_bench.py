#!/usr/bin/env python3
# ============================================================================
# logic_bench.py  Training cases around the model and the reset test
# ============================================================================

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
RTL = ROOT / "rtl"


class BenchError(Exception):
    pass


def rtl_sources():
    package = RTL / "lane_pkg.sv"
    return [package] + sorted(path for path in RTL.glob("*.sv") if path != package)


def require_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")


# ============================================================================
# Training cases in cocotb
# ============================================================================

def run_cases(folder, cases=None):
    """Runs the cocotb cases and returns the checks they recorded. A case
    that crashed, or a case without a record, means the bench could not run."""
    from cocotb_tools.runner import get_results, get_runner

    results = folder / "checks.jsonl"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=rtl_sources() + [TB / "bench_top.sv"], hdl_toplevel="bench_top",
                 build_dir=build, timescale=("1ps", "1ps"), build_args=["-g2012"], always=True)
    xml = runner.test(hdl_toplevel="bench_top", test_module="test_logic", test_dir=TB,
                      build_dir=build, results_xml=str(folder / "results.xml"),
                      testcase=cases, log_file=folder / "cases.log",
                      extra_env={"LOGIC_RESULTS": str(results),
                                 "PYTHONPATH": os.pathsep.join([str(ROOT), str(TB)])})
    total, _ = get_results(xml)
    if not results.exists():
        raise BenchError("the cases wrote no checks")
    checks = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    ran = [check for check in checks if check["check"] == "ran"]
    crashed = [check for check in ran if not check["passed"]]
    if crashed:
        raise BenchError("case crashed: " + "; ".join(f"{check['case']} ({check['detail']})"
                                                      for check in crashed))
    if len(ran) != total or total == 0:
        raise BenchError(f"{total} cases started but {len(ran)} finished")
    return [check for check in checks if check["check"] != "ran"], ran


# ============================================================================
# Reset test in Icarus
# ============================================================================

def run_reset_test(folder):
    image = folder / "reset_test.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", "reset_test",
               str(TB / "reset_test.sv")] + [str(path) for path in rtl_sources()]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"reset test does not compile:\n{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    found = re.findall(r"^unknown_outputs = (\d+)$", ran.stdout, re.MULTILINE)
    if ran.returncode != 0 or len(found) != 1:
        raise BenchError(f"reset test gave no count:\n{ran.stdout}{ran.stderr}")
    return int(found[0])


# ============================================================================
# Self-check of the bench
# ============================================================================
# A case that checks every loop must pass on the product and fail on a
# scratch copy with the echo update fault applied, so the bench is known to
# see the DUT at all.

SELF_CHECK_CASE = "clock_offset_tt_started_together"
FAULT_PATCH     = ROOT / "tests" / "faults" / "echo_update_sign.patch"


def failures_of(root, folder):
    command = [sys.executable, str(root / "tb" / "logic_bench.py"), "--folder", str(folder),
               "--case", SELF_CHECK_CASE]
    ran = subprocess.run(command, capture_output=True, text=True, cwd=root)
    found = re.findall(r"^failures = (\d+)$", ran.stdout, re.MULTILINE)
    if ran.returncode != 0 or len(found) != 1:
        raise BenchError(f"bench in {root} did not run:\n{ran.stdout}{ran.stderr}")
    return int(found[0])


def self_check(folder):
    clean = failures_of(ROOT, folder / "clean")
    scratch = folder / "scratch"
    shutil.rmtree(scratch, ignore_errors=True)
    for part in ("rtl", "tb", "fesduplex", "tests"):
        shutil.copytree(ROOT / part, scratch / part,
                        ignore=shutil.ignore_patterns("__pycache__", "sim_build"))
    patched = subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT_PATCH)], cwd=scratch,
                             capture_output=True, text=True)
    if patched.returncode != 0:
        raise BenchError(f"fault patch does not apply:\n{patched.stdout}{patched.stderr}")
    faulty = failures_of(scratch, folder / "faulty")
    print(f"{SELF_CHECK_CASE}: {clean} failures on the product, {faulty} with the echo update fault")
    return clean == 0 and faulty > 0


# ============================================================================
# Main
# ============================================================================

def main():
    parser = argparse.ArgumentParser(description="Logic bench of the lane controller")
    parser.add_argument("--folder", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    parser.add_argument("--case", action="append", help="run only these cases")
    parser.add_argument("--self-check", action="store_true",
                        help="run one case on the product and on a copy with the echo update fault")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    if arguments.self_check:
        try:
            passed = self_check(folder)
        except (BenchError, OSError) as error:
            print(f"logic bench self-check could not run: {error}", file=sys.stderr)
            return 1
        print("self-check passed" if passed else "self-check FAILED")
        return 0 if passed else 1

    try:
        require_tools()
        started = time.process_time()
        unknown = run_reset_test(folder)
        checks, cases = run_cases(folder, arguments.case)
    except (BenchError, subprocess.SubprocessError, OSError) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    failed = [check for check in checks if not check["passed"]]
    listed = [check for check in checks if check.get("listed")]
    for check in failed:
        print(f"FAIL {check['case']}.{check['check']}: {check['detail']}")
    for check in listed:
        print(f"listed miss: {check['case']}.{check['check']}: {check['detail']}")
    for case in cases:
        print(f"case {case['case']}: {case['detail']}")
    print(f"{len(checks)} checks in {len(cases)} cases, "
          f"{time.process_time() - started:.0f} CPU s in this process")
    print(f"failures = {len(failed)}")
    print(f"listed_misses = {len(listed)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
