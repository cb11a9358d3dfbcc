# ============================================================================
# test_mismatch.py  Mismatch rewrite and offset search
# ============================================================================

import re
import shutil
import subprocess

import numpy as np
import pytest

from fesduplex import corners, mismatch

NETLIST = """\
* two blocks and a helper
.subckt pair_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n  $ helper
Nn y a vss vss nmos_lvt l=21n nfin=2 asej=1.782e-15 adej=1.782e-15 psej=120n pdej=120n
.ends pair_inv

.subckt pair a b x y vdd vss
Na x a t vss nmos_lvt l=21n nfin=8 nf=2
+ asej=1.426e-14 adej=1.426e-14 psej=564n pdej=564n
Nb y b t vss nmos_lvt l=21n nfin=4 asej=3.564e-15 adej=3.564e-15 psej=174n pdej=174n
Rl x vdd {1k*kr}
Xi x z vdd vss pair_inv
Cw_x x vss {0.15f*wire}
.ends pair

.subckt other a vdd vss
Nc a a vss vss nmos_lvt l=21n nfin=1 asej=8.91e-16 adej=8.91e-16 psej=93n pdej=93n
.ends other
"""


def delvt(text, device):
    match = re.search(rf"^{device} .*delvtrand=(\S+)", text, flags=re.MULTILINE)
    assert match, f"{device} has no delvtrand"
    return float(match.group(1))


# ============================================================================
# Sigma and draws
# ============================================================================

def test_sigma_follows_the_fin_count():
    assert mismatch.sigma_vt(1) == pytest.approx(26e-3)
    assert mismatch.sigma_vt(4) == pytest.approx(13e-3)
    assert mismatch.sigma_vt(8, 6) == pytest.approx(26e-3 / np.sqrt(48))
    with pytest.raises(mismatch.MismatchError):
        mismatch.sigma_vt(0)


def test_draws_are_seeded_normals_in_device_order():
    text, draws = mismatch.rewrite(NETLIST, ["pair"], 7)
    expected = np.random.default_rng(7).normal(size=2) * [26e-3 / 4, 13e-3]
    assert draws[("pair", "na")] == pytest.approx(expected[0])
    assert draws[("pair", "nb")] == pytest.approx(expected[1])
    assert delvt(text, "Na") == pytest.approx(expected[0], rel=1e-5)
    assert delvt(text, "Nb") == pytest.approx(expected[1], rel=1e-5)


def test_only_named_subcircuits_change():
    text, draws = mismatch.rewrite(NETLIST, ["pair"], 3)
    assert set(draws) == {("pair", "na"), ("pair", "nb")}
    assert "delvtrand" not in text.split(".subckt other")[1]
    assert "delvtrand" not in text.split(".subckt pair ")[0]
    assert "Rl x vdd {1k*kr}" in text
    assert text.count(".subckt") == 3 and text.count(".ends") == 3


def test_same_seed_repeats_and_other_seeds_differ():
    first = mismatch.rewrite(NETLIST, ["pair"], 5)[1]
    again = mismatch.rewrite(NETLIST, ["pair"], 5)[1]
    other = mismatch.rewrite(NETLIST, ["pair"], 6)[1]
    assert first == again
    assert first[("pair", "na")] != other[("pair", "na")]


def test_order_of_names_sets_the_stream():
    forward = mismatch.rewrite(NETLIST, ["pair", "other"], 2)[1]
    backward = mismatch.rewrite(NETLIST, ["other", "pair"], 2)[1]
    stream = np.random.default_rng(2).normal(size=3)
    assert forward[("pair", "na")] == pytest.approx(stream[0] * 26e-3 / 4)
    assert forward[("other", "nc")] == pytest.approx(stream[2] * 26e-3)
    assert backward[("other", "nc")] == pytest.approx(stream[0] * 26e-3)
    assert backward[("pair", "na")] == pytest.approx(stream[1] * 26e-3 / 4)


def test_spread_matches_sigma():
    devices = "\n".join(f"N{index} d g s vss nmos_lvt l=21n nfin=4" for index in range(4000))
    text = f".subckt big d g s vss\n{devices}\n.ends big\n"
    values = np.array(list(mismatch.rewrite(text, ["big"], 11)[1].values()))
    assert np.std(values) == pytest.approx(13e-3, rel=0.05)
    assert abs(np.mean(values)) < 1e-3


def test_suffix_gives_renamed_copies_only():
    text, _ = mismatch.rewrite(NETLIST, ["pair", "pair_inv"], 4, suffix="_s4")
    assert ".subckt pair_s4 a b x y vdd vss" in text
    assert ".subckt pair_inv_s4 a y vdd vss" in text
    assert re.search(r"^Xi x z vdd vss pair_inv_s4$", text, flags=re.MULTILINE)
    assert "other" not in text
    assert "$" not in text


def test_helper_kept_nominal_when_not_named():
    text, _ = mismatch.rewrite(NETLIST, ["pair"], 4, suffix="_s4")
    assert re.search(r"^Xi x z vdd vss pair_inv$", text, flags=re.MULTILINE)


@pytest.mark.parametrize("names, text, message", [
    (["absent"], NETLIST, "no subcircuit absent"),
    ([], NETLIST, "no subcircuit named"),
    (["pair"], NETLIST.replace("nfin=4 asej", "delvtrand=0.01 nfin=4 asej"), "already carries delvtrand"),
    (["pair"], NETLIST.replace("nfin=4 asej=3.564e-15", "asej=3.564e-15"), "has no nfin"),
    (["pair"], NETLIST.replace(".ends other", ""), "has no .ends"),
    (["pair"], NETLIST.replace("nfin=8 nf=2", "nfin=eight nf=2"), "not an integer"),
])
def test_bad_netlists_fail(names, text, message):
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.rewrite(text, names, 1)


def test_bad_seed_fails():
    for seed in (-1, 1.5, True, "3"):
        with pytest.raises(mismatch.MismatchError):
            mismatch.rewrite(NETLIST, ["pair"], seed)


def test_the_project_slicer_and_amplifier_rewrite():
    netlist = (corners.ROOT / "spice" / "rx_slicer.sp").read_text() + (corners.ROOT / "spice" / "rx_amp.sp").read_text()
    text, draws = mismatch.rewrite(netlist, ["rx_slicer", "rx_amp"], 1, suffix="_s1")
    devices = len(re.findall(r"^N", netlist.split(".subckt rx_slicer")[1].split(".ends")[0], flags=re.MULTILINE))
    assert sum(1 for key in draws if key[0] == "rx_slicer") == devices
    assert text.count("delvtrand=") == len(draws)


# ============================================================================
# Summary and codes
# ============================================================================

def test_summary_known_answer():
    summary = mismatch._summary([1, 2, 3, 4], np.array([1e-3, 2e-3, 3e-3, 4e-3]), 5e-4, 1.0)
    assert summary["mean_v"] == pytest.approx(2.5e-3)
    assert summary["sigma_v"] == pytest.approx(1.2910e-3, rel=1e-4)
    assert summary["three_sigma_mv"] == pytest.approx(3.873, rel=1e-3)
    with pytest.raises(mismatch.MismatchError):
        mismatch._summary([1], np.array([1e-3]), 5e-4, 1.0)
    with pytest.raises(mismatch.MismatchError):
        mismatch._summary([1, 2], np.array([1e-3, np.nan]), 5e-4, 1.0)


def test_code_nets():
    assert mismatch.code_nets(0, 0) == "lo lo lo lo lo lo lo"
    assert mismatch.code_nets(1, 5) == "vdd lo vdd lo lo lo vdd"
    assert mismatch.code_nets(0, 32) == "lo lo lo lo lo vdd lo"
    for code in ((2, 0), (0, 64), (0, -1)):
        with pytest.raises(mismatch.MismatchError):
            mismatch.code_nets(*code)


# ============================================================================
# Bisection against a synthetic slicer
# ============================================================================

THRESHOLDS = {"s3": 0.0373, "s8": -0.0121, "s9": 0.2104}


@pytest.fixture
def synthetic(monkeypatch, tmp_path):
    """A slicer whose q goes high above a known threshold, in place of ngspice."""
    def run(deck, folder, name="deck", timeout=None, allow=()):
        lines = []
        for tag in re.findall(r"^X(s\d+) ", deck, flags=re.MULTILINE):
            high = float(re.search(rf"^Vp{tag}\s+\S+ 0 (\S+)", deck, flags=re.MULTILINE).group(1))
            low = float(re.search(rf"^Vn{tag}\s+\S+ 0 (\S+)", deck, flags=re.MULTILINE).group(1))
            one = high - low > THRESHOLDS[tag]
            lines += [f"q_{tag} = {0.7 if one else 0.0}", f"qb_{tag} = {0.0 if one else 0.7}"]
        return "\n".join(lines) + "\n"

    monkeypatch.setattr(mismatch.ngspice, "run", run)
    monkeypatch.setattr(mismatch, "start_state", lambda *args, **kwargs: {"xnom.xp": 0.7, "pnom": 0.5})
    header = tmp_path / "header.sp"
    netlist = tmp_path / "cells.sp"
    header.write_text("* header\n")
    netlist.write_text(NETLIST.replace("pair", "rx_slicer"))
    return header, netlist, tmp_path


def test_bisection_finds_known_thresholds(synthetic):
    header, netlist, folder = synthetic
    result = mismatch.slicer_offsets(header, netlist, folder / "run", seeds=[3, 8], workers=2)
    assert result["offsets_v"][0] == pytest.approx(0.0373, abs=result["resolution_v"] / 2)
    assert result["offsets_v"][1] == pytest.approx(-0.0121, abs=result["resolution_v"] / 2)
    assert result["resolution_v"] <= 0.5e-3
    assert result["sigma_v"] == pytest.approx(np.std([0.0373, -0.0121], ddof=1), abs=5e-4)


def test_bisection_keeps_seed_order(synthetic):
    header, netlist, folder = synthetic
    forward = mismatch.slicer_offsets(header, netlist, folder / "a", seeds=[3, 8], workers=1)
    backward = mismatch.slicer_offsets(header, netlist, folder / "b", seeds=[8, 3], workers=1)
    assert forward["offsets_v"] == backward["offsets_v"][::-1]


def test_offset_beyond_span_fails(synthetic):
    header, netlist, folder = synthetic
    with pytest.raises(mismatch.MismatchError, match="beyond"):
        mismatch.slicer_offsets(header, netlist, folder / "run", seeds=[3, 9], workers=1)


def test_missing_or_bad_inputs_fail(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* header\n")
    with pytest.raises(mismatch.MismatchError, match="no netlist"):
        mismatch.slicer_offsets(header, tmp_path / "absent.sp", tmp_path)
    with pytest.raises(mismatch.MismatchError, match="no header"):
        mismatch.amplifier_offsets(tmp_path / "absent.sp", header, tmp_path)
    for seeds, workers in (([1], 2), ([1, 1], 2), ([1, 2], 0), ([1, -2], 1)):
        with pytest.raises(mismatch.MismatchError):
            mismatch.slicer_offsets(header, header, tmp_path, seeds=seeds, workers=workers)
    with pytest.raises(mismatch.MismatchError, match="pk"):
        mismatch.amplifier_offsets(header, header, tmp_path, pk=16)


def test_undecided_slicer_fails_early(monkeypatch, synthetic):
    header, netlist, folder = synthetic
    monkeypatch.setattr(mismatch.ngspice, "run", lambda deck, *args, **kwargs:
                        "q_s3 = 0.35\nqb_s3 = 0.35\nq_s8 = 0.35\nqb_s8 = 0.35\n")
    with pytest.raises(mismatch.MismatchError, match="no decision"):
        mismatch.slicer_offsets(header, netlist, folder / "run", seeds=[3, 8], workers=1)


# ============================================================================
# delvtrand in this ngspice
# ============================================================================

def test_delvtrand_moves_the_threshold(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    model = corners.pdk_root() / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {corners.osdi_path()}\n")
    deck = f"""delvtrand check
.include {model}
.temp 25
Vd0 d0 0 0.05
Vd1 d1 0 0.05
Vg g 0 0
N0 d0 g 0 0 nmos_lvt l=21n nfin=4
N1 d1 g 0 0 nmos_lvt l=21n nfin=4 delvtrand=0.03
.control
dc Vg 0 0.7 0.001
set wr_singlescale
set wr_vecnames
wrdata iv.txt i(vd0) i(vd1)
.endc
.end
"""
    (tmp_path / "check.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, check=True)
    data = np.loadtxt(tmp_path / "iv.txt", skiprows=1)
    gate, plain, shifted = data[:, 0], np.abs(data[:, 1]), np.abs(data[:, 2])
    for current in (1e-8, 1e-7, 1e-6):
        vt_plain = np.interp(np.log(current), np.log(plain), gate)
        vt_shifted = np.interp(np.log(current), np.log(shifted), gate)
        # A positive delvtrand lowers the threshold in this model
        assert vt_plain - vt_shifted == pytest.approx(0.030, rel=0.03)


# ============================================================================
# Amplifier offset against a synthetic amplifier
# ============================================================================

OUTPUT = {1: 0.020, 2: -0.012}
GAIN = {1: 4.0, 2: 3.0}


@pytest.fixture
def amplifier(tmp_path):
    header = tmp_path / "header.sp"
    netlist = tmp_path / "cells.sp"
    header.write_text("* header\n")
    netlist.write_text(NETLIST.replace("pair", "rx_amp") + NETLIST.replace("pair", "rx_slicer"))
    return header, netlist, tmp_path


def test_amplifier_offset_from_the_operating_point(monkeypatch, amplifier):
    header, netlist, folder = amplifier

    def run(deck, folder, name="deck", timeout=None, allow=()):
        seeds = [int(seed) for seed in re.findall(r"^Xs(\d+) ", deck, flags=re.MULTILINE)]
        zero = "\n".join(f"v(ops{seed},ons{seed}) = {OUTPUT[seed]:.6e}" for seed in seeds)
        step = "\n".join(f"v(ops{seed},ons{seed}) = {OUTPUT[seed] + GAIN[seed] * mismatch.AMP_STEP:.6e}"
                         for seed in seeds)
        return zero + "\n" + step + "\n"

    monkeypatch.setattr(mismatch.ngspice, "run", run)
    result = mismatch.amplifier_offsets(header, netlist, folder / "run", seeds=[1, 2], workers=1)
    assert result["method"] == "op"
    assert result["offsets_v"] == pytest.approx([-0.005, 0.004])
    assert result["output_offsets_v"] == pytest.approx([0.020, -0.012])
    assert result["gains"] == pytest.approx([4.0, 3.0])


def test_amplifier_offset_falls_back_to_a_transient(monkeypatch, amplifier):
    header, netlist, folder = amplifier
    names = []

    def run(deck, folder, name="deck", timeout=None, allow=()):
        names.append(name)
        if name == "op":
            raise mismatch.ngspice.SimulationError("no operating point")
        assert ".tran" in deck and "PWL(0 0" in deck
        return "".join(f"zero_s{seed} = {OUTPUT[seed]:.6e}\nstep_s{seed} = "
                       f"{OUTPUT[seed] + GAIN[seed] * mismatch.AMP_STEP:.6e}\n" for seed in (1, 2))

    monkeypatch.setattr(mismatch.ngspice, "run", run)
    result = mismatch.amplifier_offsets(header, netlist, folder / "run", seeds=[2, 1], workers=1)
    assert names == ["op", "settle"]
    assert result["method"] == "transient"
    assert result["offsets_v"] == pytest.approx([0.004, -0.005])


def test_dead_amplifier_fails(monkeypatch, amplifier):
    header, netlist, folder = amplifier
    monkeypatch.setattr(mismatch.ngspice, "run", lambda deck, *args, **kwargs:
                        "v(ops1,ons1) = 1e-3\nv(ops2,ons2) = 1e-3\nv(ops1,ons1) = 1e-3\nv(ops2,ons2) = 1e-3\n")
    with pytest.raises(mismatch.MismatchError, match="not a working amplifier"):
        mismatch.amplifier_offsets(header, netlist, folder / "run", seeds=[1, 2], workers=1)
