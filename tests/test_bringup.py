# ============================================================================
# test_bringup.py  Register view, lane server and the bring-up program
# ============================================================================

import io
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from fesduplex import model
from fesduplex.laneserve import ServeError, Server
from fesduplex.model import Codes
from fesduplex.regview import Link, ViewError, answer, register_map, sequencer_constants, serve

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "bringup"
PROGRAM = BUILD / "bringup"

STATUS, DLY, REP, PK = 0x02, 0x0A, 0x06, 0x08
VOS_EVEN, VOS_ODD, ERRORS, SCALE, GUARD = 0x0C, 0x0E, 0x10, 0x14, 0x16
START, LEADER, PRBS = 0x1, 0x2, 0x8


# ============================================================================
# Register view
# ============================================================================

@pytest.fixture(scope="module")
def params():
    return model.synthetic()


def read(link, lane, offset):
    reply = answer(link, f"R {lane << 8 | offset:03x}")
    assert reply.startswith("D ")
    return int(reply[2:], 16)


def write(link, lane, offset, value):
    assert answer(link, f"W {lane << 8 | offset:03x} {value:04x}") == "K"


def train(link, lane, words=256, polls=200):
    write(link, lane, 0x00, LEADER | START)
    for _ in range(polls):
        answer(link, f"T {words}")
        state = read(link, lane, STATUS) & 0xF
        if state in (11, 15):
            return read(link, lane, STATUS)
    raise AssertionError("training did not end")


def signed(code):
    return -(code & 0x3F) if code & 0x40 else code & 0x3F


def test_reset_values_and_access_follow_the_map(params):
    link = Link(params)
    assert read(link, 5, DLY) == 64
    assert read(link, 5, REP) == 32
    assert read(link, 5, PK) == 8
    assert read(link, 5, SCALE) == 0x44
    assert read(link, 5, GUARD) == 18
    assert read(link, 5, 0x04) == 0xFF

    # Read-only status, FIFO bits cleared by writing 1, pulse fields read
    # as 0, unmapped offsets read 0
    write(link, 5, STATUS, 0xFFFF)
    assert read(link, 5, STATUS) == 0
    link.lanes[5].values[STATUS] = 0x3000
    write(link, 5, STATUS, 0x1000)
    assert read(link, 5, STATUS) == 0x2000
    write(link, 5, 0x00, 0x1F & ~START)
    assert read(link, 5, 0x00) == 0x0E
    assert read(link, 5, 0x40) == 0

    # Only the addressed lane changes
    write(link, 3, DLY, 0x7F)
    assert read(link, 3, DLY) == 0x7F
    assert read(link, 4, DLY) == 64


def test_sequencer_constants_are_read_from_the_rtl():
    causes, bases = sequencer_constants()
    assert causes == {1: "timeout", 2: "range", 3: "guard", 4: "check", 5: "role", 6: "far",
                      7: "weak", 8: "strong", 9: "overflow", 10: "underflow"}
    assert bases[7] == 1024 and bases[1] == 64 and bases["default"] == 256


def test_missing_sources_fail(tmp_path):
    with pytest.raises(ViewError):
        register_map(tmp_path / "absent.rdl")
    with pytest.raises(ViewError):
        sequencer_constants(tmp_path / "absent.sv")
    garbled = tmp_path / "train_seq.sv"
    garbled.write_text("module train_seq; endmodule\n")
    with pytest.raises(ViewError):
        sequencer_constants(garbled)


def test_training_lands_on_the_model_searches(params):
    link = Link(params)
    status = train(link, 2)
    assert status == 11
    view = link.lanes[2].view
    rep = read(link, 2, REP)
    pk = read(link, 2, PK)
    dly = read(link, 2, DLY)
    echo = model.echo_centre_dly(params, Codes())
    assert rep == model.least_echo_rep(params, Codes(dly=echo))
    assert pk == model.tallest_eye_pk(params, Codes(rep=rep, dly=model.eye_centre_dly(params, Codes(rep=rep))))
    assert dly == model.eye_centre_dly(params, Codes(rep=rep, pk=pk))
    assert signed(read(link, 2, VOS_EVEN)) == model.toggle_vos(params, "even", view.offsets[0])
    assert signed(read(link, 2, VOS_ODD)) == model.toggle_vos(params, "odd", view.offsets[1])

    # The two slicers' offsets differ, so a swap of even and odd shows
    assert read(link, 2, VOS_EVEN) != read(link, 2, VOS_ODD)


def test_write_overrides_trained_code_and_errors_follow_it(params):
    link = Link(params)
    assert train(link, 0) == 11
    write(link, 0, 0x00, LEADER | PRBS)
    answer(link, "T 64")
    assert read(link, 0, ERRORS) == 0

    # dly 10 lies far outside the eye, so about half of the 1024 bits fail
    write(link, 0, DLY, 10)
    answer(link, "T 64")
    assert read(link, 0, DLY) == 10
    assert 350 < read(link, 0, ERRORS) < 700

    # prbs off clears the count
    write(link, 0, 0x00, LEADER)
    answer(link, "T 16")
    assert read(link, 0, ERRORS) == 0


@pytest.mark.parametrize("figures, setting, failure", [
    ({"far_dead": True}, None, 0x62),
    ({"echo_zero_rep": 90}, None, 0x47),
    ({"echo_zero_rep": -20}, None, 0x48),
    ({}, (SCALE, 0x40), 0x31),
    ({}, (GUARD, 0), 0x43),
])
def test_failure_codes(figures, setting, failure):
    link = Link(model.synthetic(**figures))
    if setting is not None:
        write(link, 1, *setting)
    status = train(link, 1)
    assert status & 0xF == 15
    assert status >> 4 == failure


def test_peaking_time_out_scales_with_the_window(params):
    # At a window of 64 words step 7 lasts about 65,000 words, past its base
    # of 1024 words times 2 to the time-out scale alone
    link = Link(params)
    write(link, 1, SCALE, 0x64)
    assert train(link, 1, words=4096) & 0xF == 11


def test_protocol_errors(params):
    link = Link(params)
    for line in ("", "Q", "R", "R 1000", "R 003", "R zz", "W 00a 10000", "T 0", "T x", "X 1"):
        with pytest.raises(ViewError):
            answer(link, line)
    sink = io.StringIO()
    serve(link, io.StringIO("R 1000\nR 00a\n"), sink)
    assert sink.getvalue().splitlines()[0].startswith("E ")
    assert sink.getvalue().splitlines()[1] == "D 0040"


def test_view_with_missing_parameters_fails(tmp_path):
    ran = subprocess.run([sys.executable, "-m", "fesduplex.regview", "--params",
                          str(tmp_path / "absent.npz")], input="", capture_output=True, text=True,
                         cwd=ROOT)
    assert ran.returncode == 2
    assert "no Parameters file" in ran.stderr


# ============================================================================
# Lane server
# ============================================================================

def test_lane_server_tables(params):
    server = Server(params, lanes=2)
    sizes = [float(value) for value in server.setup([]).split()[1:]]
    assert sizes[:4] == [2, model.STREAMS, server.views[0]._length, model.WORD]
    matrix = server.matrix(["0", "7", "47", "31"]).split()[1:]
    assert len(matrix) == model.WORD * model.STREAMS * server.views[0]._length
    offsets = [float(value) for value in server.offsets(["1"]).split()[1:]]
    assert offsets == list(server.views[1].offsets + server.views[1].far_offsets)
    for request, fields in ((server.matrix, ["2", "7", "47", "31"]), (server.matrix, ["0", "7"]),
                            (server.offsets, ["2"]), (server.curve, ["0", "16"]),
                            (server.step, ["0"] * 3), (server.step, ["zz"] * 4)):
        with pytest.raises(ServeError):
            request(fields)


# ============================================================================
# Program
# ============================================================================

@pytest.fixture(scope="module")
def program():
    built = subprocess.run(["make", "-s", "-C", str(ROOT / "bringup"), f"BUILD={BUILD}"],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stdout[-2000:] + built.stderr[-2000:]
    return PROGRAM


def run(program, *arguments, timeout=300):
    environment = dict(os.environ, OMP_NUM_THREADS="1", PYTHONPATH=str(ROOT))
    return subprocess.run([str(program), *arguments], capture_output=True, text=True, cwd=ROOT,
                          env=environment, timeout=timeout)


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert len(found) == 1, text
    return int(found[0])


def test_good_run_on_the_model(program):
    ran = run(program, "--backend", "model")
    assert ran.returncode == 0, ran.stderr
    assert figure(ran.stdout, "failures") == 0
    assert len(re.findall(r"^model +\d+ mission ", ran.stdout, re.MULTILINE)) == 16


def test_failure_is_named(program):
    ran = run(program, "--backend", "model", "--lanes", "4,9", "--timeout", "0")
    assert ran.returncode == 0, ran.stderr
    assert figure(ran.stdout, "failures") == 2
    assert ran.stdout.count("failed at step 3 time-out") == 2


@pytest.mark.parametrize("arguments, message", [
    (["--force", "nosuch=1"], "unknown register name \"nosuch\""),
    (["--force", "status=1"], "holds no trained code"),
    (["--lanes", "16"], "lane 16 is out of range"),
    (["--lanes", "3-17"], "lane 16 is out of range"),
    (["--backend", "fpga"], "unknown back end"),
    (["--polls"], "needs a value"),
])
def test_bad_input(program, arguments, message):
    ran = run(program, *arguments)
    assert ran.returncode == 2
    assert message in ran.stderr
    assert "failures =" not in ran.stdout


def test_model_that_never_answers(program):
    ran = run(program, "--backend", "model", "--reply-ms", "1000",
              "--view", f"{sys.executable} {CASES / 'bringup_silent.py'}", timeout=60)
    assert ran.returncode == 3
    assert "no answer within 1000 ms" in ran.stderr


@pytest.mark.parametrize("backend, option", [("model", "--view"), ("rtl", "--server")])
def test_garbled_reply(program, backend, option):
    ran = run(program, "--backend", backend, option,
              f"{sys.executable} {CASES / 'bringup_garbled.py'}", timeout=60)
    assert ran.returncode == 3
    assert "malformed" in ran.stderr


def test_lane_model_matches_lane_views(program):
    ran = run(program, "--check-lane", "100")
    assert ran.returncode == 0, ran.stderr
    assert figure(ran.stdout, "lane_mismatches") == 0
    assert figure(ran.stdout, "failures") == 0

    # With noise on in the server only, the check must see the difference
    ran = run(program, "--check-lane", "100", "--check-server",
              f"{sys.executable} -m fesduplex.laneserve")
    assert figure(ran.stdout, "lane_mismatches") > 0
    assert figure(ran.stdout, "failures") == 1


def test_cause_names_match_the_rtl():
    causes, _ = sequencer_constants()
    source = (ROOT / "bringup" / "bringup.cpp").read_text()
    named = {int(code): name for code, name in re.findall(r'\{(\d+), "([a-z-]+)"\}', source)}
    assert {code: name.replace("-", "") for code, name in named.items()} == causes
