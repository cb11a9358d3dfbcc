# ============================================================================
# test_channel.py  Channel ladder against its RLGC reference
# ============================================================================

import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import skrf
from skrf.media import DefinedGammaZ0

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fesduplex import channel, ngspice  # noqa: E402

LADDER = ROOT / "benches" / "models" / "channel.sp"
FAREND = ROOT / "benches" / "models" / "farend.sp"
STEP   = 0.25e-12
POINTS = 8192
UI     = 62.5e-12

# Cursors must agree within 1 mV per volt of source (0.25% of the main
# cursor) and the 50% crossing within 0.25 ps. Doubling R moves the main
# cursor by about 56 mV, and a 3% delay error moves the crossing by 0.6 ps.
CURSOR_TOLERANCE   = 1e-3
CROSSING_TOLERANCE = 0.25e-12


def terminated(tag="", pads=False):
    """Victim driven from src through 50 ohm, every other port in 50 ohm."""
    text = (f"Rs{tag} src{tag} vn{tag} 50\n"
            f"Xch{tag} an{tag} vn{tag} bn{tag} af{tag} vf{tag} bf{tag} 0 channel_data\n")
    for node in ("an", "bn", "af", "bf", "vf"):
        text += f"R{node}{tag} {node}{tag} 0 50\n"
    if pads:
        for node in ("an", "vn", "bn", "af", "vf", "bf"):
            text += f"Xpad{node}{tag} {node}{tag} 0 pad_esd\n"
    return text


def deck(title, body):
    channel.read_ladder(LADDER)
    return f"{title}\n.include {LADDER}\n{body}\n.end\n"


# ============================================================================
# Shared runs
# ============================================================================

@pytest.fixture(scope="module")
def source():
    time = np.arange(POINTS) * STEP
    edges = [0, 100e-12, 115e-12, 162.5e-12, 177.5e-12]
    return time, np.interp(time, edges, [0, 0, 1, 1, 0])


@pytest.fixture(scope="module")
def simulated_pulse(source, tmp_path_factory):
    time, _ = source
    body = ("Vs src 0 pwl(0 0 100p 0 115p 1 162.5p 1 177.5p 0)\n" + terminated() +
            ".tran 0.1p 700p 0 0.25p\n"
            ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            "run\nwrdata pulse.txt v(vf)\n.endc")
    folder = tmp_path_factory.mktemp("pulse")
    ngspice.run(deck("channel pulse", body), folder)
    wave = ngspice.read_wrdata(folder / "pulse.txt", ["v(vf)"])
    if wave["time"][-1] < 699e-12:
        pytest.fail(f"transient stopped at {wave['time'][-1]:.3g} s")
    inside = time <= 700e-12
    return np.interp(time[inside], wave["time"], wave["v(vf)"])


def crossing(time, wave):
    peak = np.argmax(wave)
    half = wave[peak] / 2
    i = np.nonzero(wave[:peak] >= half)[0][0]
    return time[i - 1] + (half - wave[i - 1]) / (wave[i] - wave[i - 1]) * STEP


def mismatch(time, simulated, reference):
    peak = np.argmax(reference)
    picks = [peak + int(round(k * UI / STEP)) for k in range(-1, 5)]
    cursors = np.max(np.abs(simulated[picks] - reference[picks]))
    skew = abs(crossing(time, simulated) - crossing(time, reference))
    return cursors, skew


# ============================================================================
# Generator and reference
# ============================================================================

def test_ladder_is_current():
    assert LADDER.read_text() == channel.Writer(channel.LINE).text(), \
        "benches/models/channel.sp is stale: rerun python3 -m fesduplex.channel --out benches/models/channel.sp"


def test_reference_agrees_with_scikit_rf():
    line = replace(channel.LINE, k_c=0.0, k_l=0.0)
    freqs = np.linspace(0.1e9, 40e9, 40)
    series = line.series(freqs)
    shunt = line.c_self * line.shunt_per_farad(freqs)
    media = DefinedGammaZ0(skrf.Frequency.from_f(freqs, unit="hz"), z0_port=50,
                           z0=np.sqrt(series / shunt), gamma=np.sqrt(series * shunt) * 1e3)
    expected = media.line(line.length * 1e-3, unit="m").s[:, 1, 0]
    assert np.allclose(channel.s21(line, freqs), expected, rtol=1e-6, atol=1e-9)


def test_branch_fits_hold_to_40ghz():
    writer = channel.Writer(channel.LINE)
    freqs = np.geomspace(0.3e9, 40e9, 60)
    series = channel.ladder_series(channel.LINE, freqs, writer.skin)
    wanted = channel.LINE.series(freqs)
    assert np.max(np.abs(series.real / wanted.real - 1)) < 0.02
    assert np.max(np.abs(series / wanted - 1)) < 0.01
    shunt = channel.ladder_shunt_per_farad(freqs, writer.dielectric)
    wanted = channel.LINE.shunt_per_farad(freqs)
    assert np.max(np.abs(shunt.real / wanted.real - 1)) < 0.15
    assert np.max(np.abs(shunt / wanted - 1)) < 0.015


# ============================================================================
# Ladder in ngspice
# ============================================================================

def test_s21_at_8ghz(tmp_path):
    body = ("Vs src 0 dc 0 ac 1\nVsp srcp 0 dc 0 ac 1\n" + terminated() + terminated("p", pads=True) +
            ".ac lin 3 7.5g 8.5g\n"
            ".control\nrun\nlet trace = db(2*v(vf))\nlet padded = db(2*v(vfp))\n"
            "meas ac trace_db find trace at=8e9\nmeas ac padded_db find padded at=8e9\n.endc")
    log = ngspice.run(deck("channel s21", body), tmp_path)
    found = ngspice.measures(log, ["trace_db", "padded_db"])
    expected = 20 * np.log10(np.abs(channel.s21(channel.LINE, [8e9], pads=True)[0]))
    assert found["trace_db"] == pytest.approx(-2.0, abs=0.1)
    assert found["padded_db"] == pytest.approx(expected, abs=0.05)


def test_pulse_matches_fft_of_s21(source, simulated_pulse):
    time, wave = source
    reference = channel.pulse_response(channel.LINE, wave, STEP)[:simulated_pulse.size]
    cursors, skew = mismatch(time[:simulated_pulse.size], simulated_pulse, reference)
    assert cursors < CURSOR_TOLERANCE, f"cursor error {cursors * 1e3:.2f} mV"
    assert skew < CROSSING_TOLERANCE, f"crossing error {skew * 1e12:.2f} ps"


@pytest.mark.parametrize("wrong", [
    {"r_dc": 8.0, "skin": 2 * channel.LINE.skin},
    {"delay": 1.03 * channel.LINE.delay},
])
def test_tolerance_rejects_wrong_line(source, simulated_pulse, wrong):
    time, wave = source
    reference = channel.pulse_response(replace(channel.LINE, **wrong), wave, STEP)[:simulated_pulse.size]
    cursors, skew = mismatch(time[:simulated_pulse.size], simulated_pulse, reference)
    assert cursors >= CURSOR_TOLERANCE or skew >= CROSSING_TOLERANCE


# ============================================================================
# Far-end models
# ============================================================================

def test_farend_dc_levels(tmp_path):
    """A 0.7 V step behind each far-end source divides over 50 + 12 + 50 ohm."""
    channel.read_ladder(LADDER)
    body = f""".include {FAREND}
Vmid vmid 0 0.35
Vsrc src  0 0
Vlow low  0 0
Xtx  src fpad vmid 0 farend_tx
Xrep src rep vmid 0 farend_replica
Xch  an opad bn af fpad bf 0 channel_data
Xck  src low fpp fpn 0 farend_clock
Xcc  opp opn fpp fpn 0 channel_clock
"""
    for node in ("opad", "an", "bn", "af", "bf", "opp", "opn"):
        body += f"R{node} {node} vmid 50\n"
    for node in ("opad", "fpad", "opp", "opn", "fpp", "fpn"):
        body += f"Xpad{node} {node} 0 pad_esd\n"
    names = ("opad", "fpad", "rep", "opp", "opn")
    body += ".dc Vsrc 0 0.7 0.7\n.control\nrun\n"
    body += "".join(f"let {name}_swing = v({name})[1] - v({name})[0]\nprint {name}_swing\n" for name in names)
    body += ".endc"
    log = ngspice.run(deck("farend levels", body), tmp_path)
    found = ngspice.measures(log, [f"{name}_swing" for name in names])
    expected = {"opad": 0.7 * 50 / 112, "fpad": 0.7 * 62 / 112, "rep": 0.7 * 62 / 112,
                "opp": 0.7 * 50 / 112, "opn": 0.0}
    for name, value in expected.items():
        assert found[f"{name}_swing"] == pytest.approx(value, abs=0.5e-3), name


# ============================================================================
# Bad ladder files
# ============================================================================

def test_missing_ladder(tmp_path):
    with pytest.raises(channel.ChannelError, match="no channel ladder"):
        channel.read_ladder(tmp_path / "channel.sp")


def test_cut_short_ladder(tmp_path):
    lines = LADDER.read_text().splitlines()
    path = tmp_path / "channel.sp"
    path.write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    with pytest.raises(channel.ChannelError, match="no .ends"):
        channel.read_ladder(path)


def test_garbled_ladder(tmp_path):
    text = LADDER.read_text().replace("Rv3 v3 v3r", "Rv3 v3 v3r ohm", 1)
    path = tmp_path / "channel.sp"
    path.write_text(text)
    with pytest.raises(channel.ChannelError, match="garbled line"):
        channel.read_ladder(path)


def test_command_rejects_missing_folder(tmp_path):
    done = subprocess.run([sys.executable, "-m", "fesduplex.channel", "--out",
                           str(tmp_path / "absent" / "channel.sp")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no folder" in done.stderr


def test_ngspice_rejects_missing_ladder(tmp_path):
    body = f".include {tmp_path / 'absent.sp'}\nXch an vn bn af vf bf 0 channel_data\nRvn vn 0 50\n.op\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run("missing ladder\n" + body, tmp_path)
