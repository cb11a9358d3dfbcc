#!/usr/bin/env python3
# ============================================================================
# logic_bench.py  Training cases around the model and the reset test
# ============================================================================

import argparse
import json
import os
import re
import resource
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


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def require_tools():
    for tool in ("iverilog", "vvp", "verilator"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")


# ============================================================================
# Training cases in cocotb
# ============================================================================

# The cases run in Icarus in two processes at once, each with its own build
# and folder. word_offsets_all_sixteen reads the aligner offsets that the
# loop cases and the word-offset cases found, so all of them run in the
# first process, about 58 % of the simulated words. The second runs the rest.

FIRST_WORKER = ("clock_offset_tt_started_together", "clock_offset_ss_far_500_words_later",
                "clock_offset_ff_near_5000_words_later", "slicer_offsets_30mv",
                "eye_growing_with_pk", "far_reset_in_peaking_search", "near_reset_in_phase_scan",
                "word_offsets_all_sixteen")
FIRST_PREFIX = "word_offset_latency_"


def case_filters(cases=None):
    """COCOTB_TEST_FILTER of each worker: the named cases in one worker, or
    the whole bench split in two."""
    if cases:
        return [r"\.(" + "|".join(re.escape(case) for case in cases) + ")$"]
    first = "|".join([re.escape(case) for case in FIRST_WORKER] + [re.escape(FIRST_PREFIX) + r"\d+"])
    return [rf"\.(?:{first})$", rf"\.(?!(?:{first})$)\w+$"]


def run_worker(folder, test_filter):
    """Builds the bench in folder and runs the cases that test_filter picks."""
    from cocotb_tools.runner import get_runner

    folder.mkdir(parents=True, exist_ok=True)
    for name in ("checks.jsonl", "searches.jsonl", "results.xml"):
        (folder / name).unlink(missing_ok=True)
    runner = get_runner("icarus")
    build = folder / "sim_build"
    runner.build(sources=rtl_sources() + [TB / "bench_top.sv"], hdl_toplevel="bench_top",
                 build_dir=build, timescale=("1ps", "1ps"), build_args=["-g2012"], always=True,
                 log_file=folder / "build.log")
    runner.test(hdl_toplevel="bench_top", test_module="test_logic", test_dir=TB,
                build_dir=build, results_xml=str(folder / "results.xml"),
                test_filter=test_filter, log_file=folder / "cases.log",
                extra_env={"LOGIC_RESULTS": str(folder / "checks.jsonl"),
                           "LOGIC_SEARCHES": str(folder / "searches.jsonl"),
                           "PYTHONPATH": os.pathsep.join([str(ROOT), str(TB)])})


def start_worker(folder, test_filter):
    command = [sys.executable, str(Path(__file__).resolve()), "--worker", str(folder),
               "--filter", test_filter]
    return subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                            cwd=ROOT)


def worker_checks(folder):
    """Checks and case records of one worker. A case that crashed, or a
    case without a record, means the bench could not run."""
    from cocotb_tools.runner import get_results

    results = folder / "checks.jsonl"
    if not (folder / "results.xml").is_file():
        raise BenchError(f"the cases in {folder} wrote no results")
    total, _ = get_results(folder / "results.xml")
    if not results.exists():
        raise BenchError(f"the cases in {folder} wrote no checks")
    checks = [json.loads(line) for line in results.read_text().splitlines() if line.strip()]
    ran = [check for check in checks if check["check"] == "ran"]
    crashed = [check for check in ran if not check["passed"]]
    if crashed:
        raise BenchError("case crashed: " + "; ".join(f"{check['case']} ({check['detail']})"
                                                      for check in crashed))
    if len(ran) != total or total == 0:
        raise BenchError(f"{total} cases started in {folder} but {len(ran)} finished")
    return [check for check in checks if check["check"] != "ran"], ran


def run_cases(folder, cases=None):
    """Runs the cocotb cases and returns the checks they recorded and the
    cases that ran."""
    folders = [folder / f"worker{index + 1}" for index in range(len(case_filters(cases)))]
    workers = [start_worker(place, test_filter)
               for place, test_filter in zip(folders, case_filters(cases))]
    outputs = [worker.communicate()[0] for worker in workers]
    for place, worker, output in zip(folders, workers, outputs):
        (place / "worker.log").write_text(output)
        if worker.returncode != 0:
            raise BenchError(f"cases in {place} exited {worker.returncode}:\n{output[-3000:]}")
    checks, ran = [], []
    for place in folders:
        found, started = worker_checks(place)
        checks += found
        ran += started
    return checks, ran


# ============================================================================
# Reset test
# ============================================================================
# Icarus counts the output bits left unknown after reset. Verilator runs the
# same test with every register started at random, once a seed, and counts
# the output bits that differ between seeds.

RESET_SEEDS = (1, 2, 3, 4, 5, 6)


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


def reset_outputs(text):
    """The output vector that one Verilator run printed."""
    found = re.findall(r"^outputs = ([0-9a-f]+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"Verilator reset run printed {len(found)} output lines:\n{text[-2000:]}")
    return int(found[0], 16)


def differing_bits(vectors):
    """Output bits that differ between any two runs."""
    if len(vectors) < 2:
        raise BenchError(f"{len(vectors)} Verilator reset runs, at least 2 are needed")
    differ = 0
    for vector in vectors[1:]:
        differ |= vector ^ vectors[0]
    return bin(differ).count("1")


def run_reset_verilator(folder):
    build = folder / "reset_verilator"
    shutil.rmtree(build, ignore_errors=True)
    # The run lasts 250 ns, so the C++ is built without optimisation, which
    # halves the build.
    command = ["verilator", "--binary", "--timing", "-j", "1", "--x-initial", "unique",
               "--x-assign", "unique", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", "reset_test", "-Mdir", str(build),
               "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
               str(TB / "reset_test.sv")] + [str(path) for path in rtl_sources()]
    built = subprocess.run(command, capture_output=True, text=True)
    program = build / "Vreset_test"
    if built.returncode != 0 or not program.is_file():
        raise BenchError(f"Verilator reset test does not build:\n{built.stdout[-2000:]}{built.stderr[-3000:]}")
    vectors = []
    for seed in RESET_SEEDS:
        ran = subprocess.run([str(program), "+verilator+rand+reset+2", f"+verilator+seed+{seed}"],
                             capture_output=True, text=True, cwd=build)
        if ran.returncode != 0:
            raise BenchError(f"Verilator reset run at seed {seed} exited {ran.returncode}:\n"
                             f"{ran.stdout[-2000:]}{ran.stderr[-2000:]}")
        vectors.append(reset_outputs(ran.stdout))
    return differing_bits(vectors)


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
    parser.add_argument("--worker", type=Path, help=argparse.SUPPRESS)
    parser.add_argument("--filter", help=argparse.SUPPRESS)
    arguments = parser.parse_args()

    # One worker's share of the cases, started by run_cases
    if arguments.worker:
        if not arguments.filter:
            print("logic bench worker needs --filter", file=sys.stderr)
            return 2
        run_worker(arguments.worker.resolve(), arguments.filter)
        return 0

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
        started = time.monotonic()
        unknown = run_reset_test(folder)
        differing = run_reset_verilator(folder)
        checks, cases = run_cases(folder, arguments.case)
    except (BenchError, subprocess.SubprocessError, OSError) as error:
        print(f"logic bench could not run: {error}", file=sys.stderr)
        return 1

    failed = [check for check in checks if not check["passed"]]
    listed = [check for check in checks if check.get("listed")]
    misses = [check for check in listed if check["miss"]]
    for check in failed:
        print(f"FAIL {check['case']}.{check['check']}: {check['detail']}")
    for check in listed:
        print(f"listed{' miss' if check['miss'] else ''}: {check['case']}.{check['check']}: "
              f"{check['detail']}")
    for case in cases:
        print(f"case {case['case']}: {case['detail']}")
    print(f"{len(checks)} checks in {len(cases)} cases, {time.monotonic() - started:.0f} s of wall "
          f"time, {cpu_seconds():.0f} CPU s with the builds and simulations")
    print(f"failures = {len(failed)}")
    print(f"listed_misses = {len(misses)}")
    print(f"unknown_outputs_icarus = {unknown}")
    print(f"seed_dependent_outputs_verilator = {differing}")
    print(f"unknown_outputs = {unknown + differing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
