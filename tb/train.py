#!/usr/bin/env python3
# ============================================================================
# train.py  Training of both lane controllers on a Parameters file
# ============================================================================

import argparse
import json
import os
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
RTL = ROOT / "rtl"
sys.path.insert(0, str(ROOT))

STATE_NAMES = {0: "idle", 10: "done", 11: "mission", 15: "failed"}
TRACE_FIELDS = ("word", "step", "rep", "dly", "pk", "vos_even", "vos_odd")


class TrainError(Exception):
    pass


def state_name(state):
    return STATE_NAMES.get(state, f"step {state}")


def end_report(final, guard, params):
    return {"state": state_name(final["state"]), "state_code": final["state"],
            "fail": final["fail"], "failure": final["failure"], "lag": final["lag"],
            "guard_steps": guard, "guard_mv": round(guard * abs(params.vos_step) * 1e3, 2),
            "codes": {name: final[name] for name in
                      ("seg", "rep", "pk", "dly", "vos_even", "vos_odd")}}


# ============================================================================
# Inside the simulator
# ============================================================================

if os.environ.get("COCOTB_TEST_MODULES"):
    import cocotb
    from cocotb.triggers import ClockCycles

    from fesduplex import model
    from fesduplex.model import Codes, LaneView, Parameters, guard_steps
    from lanes import (MISSION_WORDS, POLL_WORDS, STATE_MISSION, End, MissionWatch,
                       await_recentre, collect, register_offsets, successor, train)

    # Mission words before the drift's re-centre is commanded, and the most
    # it may take
    DRIFT_WORDS    = 256
    RECENTRE_LIMIT = 20000

    # Eye walks judge each point over four scan windows of 16-bit words
    EYE_WINDOWS = 4
    WORD_BITS   = 16

    def guard_of(params):
        return lambda pk: guard_steps(params, Codes(pk=pk))

    def oracles(run, name, params, offsets, phase_ui):
        """The model's pk at the codes the search held: the worst-case
        tallest eye, and the pattern oracle's play of the search over the
        bits both ends sent."""
        leaving = run.leaving[name]
        if any(leaving.get(step) is None for step in (2, 4, 6)) or run.patterns is None:
            return None
        other = "far" if name == "near" else "near"
        codes = Codes(rep=leaving[4].rep, dly=leaving[6].dly, vos_even=leaving[2].vos_even,
                      vos_odd=leaving[2].vos_odd)
        arguments = (params, codes, run.patterns[name], run.patterns[other], offsets,
                     EYE_WINDOWS * WORD_BITS << min(run.window, 8), phase_ui)
        found = model.pattern_tallest_pk(*arguments)
        kept = run.final[name]["pk"]
        result = {"tallest_eye_pk": model.tallest_eye_pk(params, codes, phase_ui),
                  "pattern_pk": found["pk"], "pattern_chance_of_kept": float(found["chance"][kept]),
                  "vos_reach": model.vos_reach(codes), "sides_model": found["sides"],
                  "sides_found": run.sides[name],
                  "figures_measured": [run.figures[name].get(pk) for pk in model.PK_CODES],
                  "figures_model": [None if figure is None else round(figure, 1)
                                    for figure in found["figures"]]}

        # The same play on the side phases this search found
        if run.sides[name] is not None:
            given = model.pattern_tallest_pk(*arguments, sides=run.sides[name])
            result.update({"pattern_pk_on_sides": given["pk"],
                           "pattern_chance_of_kept_on_sides": float(given["chance"][kept]),
                           "figures_model_on_sides": [None if figure is None else round(figure, 1)
                                                      for figure in given["figures"]]})
        return result

    def drift_report(recentred, drift, phase_ui):
        """Codes before the drift, the re-centre's length in words at each
        end and the model's first eye centre at the re-centred codes."""
        if recentred is None:
            return {"recentred": False, "reason": "training did not reach mission mode"}
        report = {"recentred": recentred["back"], "poll_words": recentred["words"],
                  "states": {key: recentred["states"][name] for name, key in
                             (("near", "ours"), ("far", "far"))}}
        for name, key, phase in (("near", "ours", phase_ui), ("far", "far", -phase_ui)):
            before = recentred["trained"][name]
            after = recentred["final"][name]
            codes = Codes(pk=after["pk"], rep=after["rep"])
            report[key] = {"trained_codes": {field: before[field] for field in
                                             ("seg", "rep", "pk", "dly", "vos_even", "vos_odd")},
                           "recentre_words": recentred["gaps"][name],
                           "model_centre_dly": model.eye_centre_dly(drift, codes, phase),
                           "model_centres_dly": model.eye_centres_dly(drift, codes, phase)}
        return report

    def tracer(trace):
        """Poll hook that keeps the step and codes of both ends. It reads
        only the handles the runner polls anyway, so the training itself and
        its timing are the same with or without it."""
        async def sample(run, ends):
            for name, key in (("near", "ours"), ("far", "far")):
                end = ends[name]
                codes = end.codes
                trace[key].append({"word": run.words, "step": end.state, "rep": codes.rep,
                                   "dly": codes.dly, "pk": codes.pk,
                                   "vos_even": codes.vos_even, "vos_odd": codes.vos_odd})
        return sample

    def words_in_order(words):
        return bool(words) and all(words[index] == successor(words[index - 1])
                                   for index in range(1, len(words)))

    async def recentre_after_drift(dut, run, drift, seed, trace, watch):
        """Switches both ends' models to the drift Parameters in mission
        mode, commands a re-centre at the leader once DRIFT_WORDS words have
        passed, and waits for both ends to be back in mission mode."""
        offsets = register_offsets()
        ends = {"near": End(dut, "near", offsets), "far": End(dut, "far", offsets)}
        sample = tracer(trace) if trace is not None else None
        base = run.words

        async def event(words, polled):
            if sample is not None:
                await sample(SimpleNamespace(words=base + words), polled)

        trained = {name: end.report() for name, end in ends.items()}
        run.lane.drift(drift, seed=seed + 100)
        await ClockCycles(dut.near_wclk, DRIFT_WORDS)
        base += DRIFT_WORDS
        await ends["near"].recentre(True)
        words, states = await await_recentre(dut, ends, RECENTRE_LIMIT, event)
        run.words = base + words
        back = all(end.state == STATE_MISSION for end in ends.values())
        mission = {"near": [], "far": []}
        if back:
            await ClockCycles(dut.near_wclk, 32)
            near_words = cocotb.start_soon(collect(ends["near"], MISSION_WORDS))
            mission["far"] = await collect(ends["far"], MISSION_WORDS)
            mission["near"] = await near_words
        return {"back": back, "words": words, "states": states, "trained": trained,
                "mission": mission, "gaps": {name: [length for _, length in watch.gaps(name)]
                                             for name in ends},
                "final": {name: end.report() for name, end in ends.items()}}

    @cocotb.test()
    async def training(dut):
        ours = Parameters.load(os.environ["TRAIN_PARAMS"])
        far_path = os.environ.get("TRAIN_FAR_PARAMS")
        far = Parameters.load(far_path) if far_path else None
        drift_path = os.environ.get("TRAIN_DRIFT_PARAMS")
        drift = Parameters.load(drift_path) if drift_path else None
        seed = int(os.environ["TRAIN_SEED"])
        phase_ui = float(os.environ["TRAIN_PHASE_UI"])

        # A drifted lane that needs more latency gets it from the start, so
        # the switch slips no bits
        latency_bits = 0
        if drift is not None:
            needed = LaneView(drift, seed=seed, phase_ui=phase_ui).intrinsic_bits
            latency_bits = max(0, needed - LaneView(ours, far, seed=seed, phase_ui=phase_ui).intrinsic_bits)
        view = LaneView(ours, far, seed=seed, phase_ui=phase_ui, latency_bits=latency_bits)
        trace_path = os.environ.get("TRAIN_TRACE")
        trace = {"ours": [], "far": []}
        watch = MissionWatch(dut) if drift is not None else None
        run = await train(dut, view, "training",
                          guard={"near": guard_of(ours), "far": guard_of(far or ours)},
                          event=tracer(trace) if trace_path else None, keep_lane=drift is not None)
        recentred = None
        if drift is not None:
            if all(final["state"] == STATE_MISSION for final in run.final.values()):
                recentred = await recentre_after_drift(dut, run, drift, seed,
                                                       trace if trace_path else None, watch)
            run.lane.stop()
            watch.stop()

        trained = all(final["state"] == STATE_MISSION for final in run.final.values())
        words_as_sent = {"ours": words_in_order(run.mission["near"]),
                         "far": words_in_order(run.mission["far"])}
        models = {"ours": oracles(run, "near", ours, view.offsets, view.phase_ui),
                  "far": oracles(run, "far", far or ours, view.far_offsets, -view.phase_ui)}
        final = run.final
        if recentred is not None:
            final = recentred["final"]
            words_as_sent = {"ours": words_in_order(recentred["mission"]["near"]),
                             "far": words_in_order(recentred["mission"]["far"])}
        result = {"trained": trained, "words": run.words, "model_pk": models,
                  "ours": end_report(final["near"], run.guard["near"], ours),
                  "far": end_report(final["far"], run.guard["far"], far or ours),
                  "mission_words_as_sent": words_as_sent}
        if drift is not None:
            result["drift"] = drift_report(recentred, drift, phase_ui)
        Path(os.environ["TRAIN_RESULT"]).write_text(json.dumps(result, indent=2) + "\n")
        if trace_path:
            Path(trace_path).write_text(json.dumps(
                {"corner": ours.corner, "far_corner": (far or ours).corner,
                 "poll_words": POLL_WORDS, "fields": list(TRACE_FIELDS), "words": run.words,
                 "ends": trace}) + "\n")


# ============================================================================
# Command line
# ============================================================================

def rtl_sources():
    package = RTL / "lane_pkg.sv"
    return [package] + sorted(path for path in RTL.glob("*.sv") if path != package)


def run_training(params, far_params, seed, phase_ui, out, trace=None, drift=None):
    from cocotb_tools.runner import get_results, get_runner

    from fesduplex.model import Codes, Parameters, guard_steps

    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise TrainError(f"{tool} is not installed")
    for path in (params, far_params, drift):
        if path is not None:
            guard_steps(Parameters.load(path), Codes())

    folder = out.parent / f"{out.stem}_sim"
    folder.mkdir(parents=True, exist_ok=True)
    result = folder / "result.json"
    result.unlink(missing_ok=True)
    traced = folder / "trace.json"
    traced.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources() + [TB / "bench_top.sv"], hdl_toplevel="bench_top",
                 build_dir=folder, timescale=("1ps", "1ps"), build_args=["-g2012"], always=True)
    environment = {"TRAIN_PARAMS": str(params), "TRAIN_SEED": str(seed),
                   "TRAIN_PHASE_UI": repr(phase_ui), "TRAIN_RESULT": str(result),
                   "PYTHONPATH": os.pathsep.join([str(ROOT), str(TB)])}
    if far_params is not None:
        environment["TRAIN_FAR_PARAMS"] = str(far_params)
    if trace is not None:
        environment["TRAIN_TRACE"] = str(traced)
    if drift is not None:
        environment["TRAIN_DRIFT_PARAMS"] = str(drift)
    xml = runner.test(hdl_toplevel="bench_top", test_module="train", test_dir=TB,
                      build_dir=folder, results_xml=str(folder / "results.xml"),
                      log_file=folder / "training.log", extra_env=environment)
    total, failed = get_results(xml)
    if total != 1 or failed or not result.exists():
        raise TrainError(f"the training simulation did not finish; see {folder / 'training.log'}")

    report = json.loads(result.read_text())
    report.update({"params": str(params), "far_params": str(far_params) if far_params else None,
                   "seed": seed, "phase_ui": phase_ui})
    if drift is not None:
        report["drift_params"] = str(drift)
    out.write_text(json.dumps(report, indent=2) + "\n")

    # Trace, with the same run details as the codes
    if trace is not None:
        if not traced.exists():
            raise TrainError(f"the training simulation wrote no trace; see {folder / 'training.log'}")
        samples = json.loads(traced.read_text())
        samples.update({"params": str(params), "far_params": str(far_params) if far_params else None,
                        "drift_params": str(drift) if drift else None,
                        "seed": seed, "phase_ui": phase_ui})
        trace.parent.mkdir(parents=True, exist_ok=True)
        trace.write_text(json.dumps(samples) + "\n")

    # A drift run whose re-centre did not come back has no codes to give
    if drift is not None:
        if not report["trained"]:
            raise TrainError(f"training on {params} did not reach mission mode, so no drift was "
                             f"run; codes in {out}")
        if not report["drift"]["recentred"]:
            raise TrainError(f"the re-centre after the drift to {drift} did not end in mission mode "
                             f"(ours {report['ours']['state']}, {report['ours']['failure']}; far "
                             f"{report['far']['state']}, {report['far']['failure']}); see {out}")
    return report


def main():
    parser = argparse.ArgumentParser(
        description="Train both lane controllers in Icarus on the lane model and write their codes")
    parser.add_argument("--params", type=Path, required=True, help="Parameters file (.npz) of our end")
    parser.add_argument("--far-params", type=Path,
                        help="Parameters file of the far end (default: ours, mirrored)")
    parser.add_argument("--out", type=Path, required=True, help="codes as JSON")
    parser.add_argument("--seed", type=int, default=1, help="seed of noise, offsets and neighbours")
    parser.add_argument("--phase-ui", type=float, default=0.0,
                        help="phase of our data against the far end's, in UI")
    parser.add_argument("--trace", type=Path,
                        help="step and codes of both ends at every poll, as JSON")
    parser.add_argument("--drift", type=Path,
                        help="Parameters file that both ends' models switch to in mission mode, "
                             "after which the leader re-centres and the re-centred codes are written")
    arguments = parser.parse_args()

    from fesduplex.model import ModelError

    for path in (arguments.params, arguments.far_params, arguments.drift):
        if path is not None and not path.is_file():
            print(f"train.py: no Parameters file at {path}", file=sys.stderr)
            return 2
    try:
        report = run_training(arguments.params.resolve(),
                              arguments.far_params.resolve() if arguments.far_params else None,
                              arguments.seed, arguments.phase_ui, arguments.out.resolve(),
                              arguments.trace.resolve() if arguments.trace else None,
                              arguments.drift.resolve() if arguments.drift else None)
    except (TrainError, ModelError, OSError) as error:
        print(f"train.py: {error}", file=sys.stderr)
        return 1
    for name in ("ours", "far"):
        end = report[name]
        print(f"{name}: {end['state']}, failure {end['failure']}, guard {end['guard_steps']} steps "
              f"({end['guard_mv']} mV), codes {end['codes']}")
        if "drift" in report:
            drifted = report["drift"][name]
            print(f"{name}: trained dly {drifted['trained_codes']['dly']}, re-centred dly "
                  f"{end['codes']['dly']} (model {drifted['model_centre_dly']}), out of mission "
                  f"mode for {drifted['recentre_words']} words")
        found = report["model_pk"][name]
        if found is not None:
            print(f"{name}: model pk {found['tallest_eye_pk']} (worst case), {found['pattern_pk']} "
                  f"(patterns, keeps pk {end['codes']['pk']} in "
                  f"{found['pattern_chance_of_kept']:.0%} of its searches)")
            if "pattern_pk_on_sides" in found:
                print(f"{name}: model pk {found['pattern_pk_on_sides']} on the side phases found "
                      f"{found['sides_found']} (keeps pk {end['codes']['pk']} in "
                      f"{found['pattern_chance_of_kept_on_sides']:.0%} of its searches)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
