#!/usr/bin/env python3
# ============================================================================
# rx_amp_ac.py  Receive amplifier AC and peaking-code bench
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from fesduplex import corners, netlist, ngspice  # noqa: E402
from fesduplex.extract import RIPPLE_EDGE, ExtractError, bandwidth, group_delay, ripple  # noqa: E402

CODES = range(16)
M_TARGET = 0.37
IREF = 20e-6
SOURCE_OHMS = 360
FIT_BAND = (1e9, 20e9)


# The first operating-point iteration can be singular (the reference diode or
# an internal BSIM-CMG node) until gmin stepping recovers. An operating point
# that never converges still aborts the run, and the run helper reports that.
BENIGN = (r"singular matrix",)


class BenchError(Exception):
    pass


# ============================================================================
# Deck
# ============================================================================

def input_cm(corner):
    return 0.43 if corners.corner(corner)["process"] == "ss" else 0.45


def code_levels(code):
    return [f"Vpk{bit}  pk{bit}  0  {{{'vdd' if code >> bit & 1 else 0}}}" for bit in range(4)]


def slicer_input():
    """Model and size of rx_slicer's input device, for the stand-in load."""
    found = netlist.read(ROOT / "spice" / "rx_slicer.sp")
    if "rx_slicer" not in found:
        raise BenchError("rx_slicer.sp holds no rx_slicer")
    for words in found["rx_slicer"].lines:
        if words[0].lower() == "ninp":
            values = netlist.parameters(words[6:])
            fingers = f" nf={values['nf']}" if "nf" in values else ""
            return f"{words[5]} l=21n nfin={values['nfin']}{fingers}"
    raise BenchError("rx_slicer has no Ninp")


def amp_copy(tag, inputs):
    """One amplifier with its own bias, reference and stand-in loads."""
    inp, inn = inputs
    load = slicer_input()
    return f"""
Vdd_{tag}   vdd_{tag} 0 {{vdd}}
Vdb_{tag}   vdb_{tag} 0 {{vdd}}
Iref_{tag}  vdb_{tag} iref_{tag} {IREF}
Xbias_{tag} iref_{tag} vbn_{tag} vdb_{tag} 0 rx_bias
Xamp_{tag}  {inp} {inn} pk0 pk1 pk2 pk3 vbn_{tag} outp_{tag} outn_{tag} vdd_{tag} 0 rx_amp
.nodeset v(iref_{tag})=0.34 v(vbn_{tag})=0.34 v(outp_{tag})=0.55 v(outn_{tag})=0.55

* rx_fwdclk input stage tail, stand-in
Nclk_{tag}  ckt_{tag} vbn_{tag} 0 0 nmos_lvt l=21n nfin=16
Vclk_{tag}  ckt_{tag} 0 0.2

* Two rx_slicer input devices per side, stand-in: their gates as sized in
* rx_slicer.sp with the sources held at 0.15 V, plus 2 fF of wire
Nslp1_{tag} sld_{tag} outp_{tag} slc_{tag} 0 {load}
Nslp2_{tag} sld_{tag} outp_{tag} slc_{tag} 0 {load}
Nsln1_{tag} sld_{tag} outn_{tag} slc_{tag} 0 {load}
Nsln2_{tag} sld_{tag} outn_{tag} slc_{tag} 0 {load}
Vslc_{tag}  slc_{tag} 0 0.15
Vsld_{tag}  sld_{tag} 0 {{vdd}}
Cwp_{tag}   outp_{tag} 0 {{2f*wire}}
Cwn_{tag}   outn_{tag} 0 {{2f*wire}}
"""


def ac_deck(corner, code):
    vcm = input_cm(corner)
    lines = [f"rx_amp AC at pk code {code}",
             corners.header(corner),
             f".include {ROOT / 'spice' / 'rx_amp.sp'}",
             f".include {ROOT / 'spice' / 'rx_bias.sp'}",
             "",
             "* Static code",
             *code_levels(code),
             "",
             "* Gain copy, driven through rx_sub's Thevenin resistance as a stand-in",
             f"Vsp  sp  0 dc {vcm} ac 0.5",
             f"Vsn  sn  0 dc {vcm} ac 0.5 180",
             f"Rsp  sp  inp_g {SOURCE_OHMS}",
             f"Rsn  sn  inn_g {SOURCE_OHMS}",
             amp_copy("g", ("inp_g", "inn_g")),
             "* Stage 1 copy, test current into its outputs",
             f"Vqp  qp  0 dc {vcm}",
             f"Rqp  qp  inp_a {SOURCE_OHMS}",
             f"Rqn  qp  inn_a {SOURCE_OHMS}",
             "Ita  0  xamp_a.midp  dc 0 ac 0.5",
             "Itb  0  xamp_a.midn  dc 0 ac 0.5 180",
             amp_copy("a", ("inp_a", "inn_a")),
             "* Stage 2 copy, test current into its outputs",
             f"Rrp  qp  inp_b {SOURCE_OHMS}",
             f"Rrn  qp  inn_b {SOURCE_OHMS}",
             "Itc  0  outp_b  dc 0 ac 0.5",
             "Itd  0  outn_b  dc 0 ac 0.5 180",
             amp_copy("b", ("inp_b", "inn_b")),
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             "op",
             "let amp_supply = -i(vdd_g)",
             "let bias_supply = -i(vdb_g)",
             "print v(outp_g) v(outn_g) v(vbn_g) amp_supply bias_supply",
             "ac lin 801 10meg 8g",
             *complex_ratio("g", "v(outp_g)-v(outn_g)", "v(inp_g)-v(inn_g)"),
             "wrdata gd.txt g_re g_im",
             "ac dec 100 10meg 200g",
             *complex_ratio("g", "v(outp_g)-v(outn_g)", "v(inp_g)-v(inn_g)"),
             *extraction_vectors("a", 1, "xamp_a.midp", "xamp_a.midn"),
             *extraction_vectors("b", 2, "outp_b", "outn_b"),
             "wrdata ac.txt g_re g_im " + " ".join(
                 f"{tag}_{name}_{part}" for tag in "ab" for name in ("out", "tap", "il")
                 for part in ("re", "im")),
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def complex_ratio(name, num, den):
    return [f"let {name}_re = real(({num})/({den}))",
            f"let {name}_im = imag(({num})/({den}))"]


def extraction_vectors(tag, stage, outp, outn):
    amp = f"xamp_{tag}"
    out = f"v({outp})-v({outn})"
    tap = f"v({amp}.tap{stage}p)-v({amp}.tap{stage}n)"
    il = f"i(l.{amp}.lpk{stage}p)-i(l.{amp}.lpk{stage}n)"
    lines = []
    for name, expr in (("out", out), ("tap", tap), ("il", il)):
        lines += [f"let {tag}_{name}_re = real({expr})", f"let {tag}_{name}_im = imag({expr})"]
    return lines


def tran_deck(corner, code):
    vcm = input_cm(corner)
    high, low = vcm + 0.05, vcm - 0.05
    pulse = "PULSE({} {} 200p 15p 15p 47.5p 125p)"
    return "\n".join([
        f"rx_amp output common mode at pk code {code}",
        corners.header(corner),
        f".include {ROOT / 'spice' / 'rx_amp.sp'}",
        f".include {ROOT / 'spice' / 'rx_bias.sp'}",
        *code_levels(code),
        f"Vsp  sp  0 {pulse.format(low, high)}",
        f"Vsn  sn  0 {pulse.format(high, low)}",
        f"Rsp  sp  inp_g {SOURCE_OHMS}",
        f"Rsn  sn  inn_g {SOURCE_OHMS}",
        amp_copy("g", ("inp_g", "inn_g")),
        ".tran 0.5p 1.5n",
        ".meas tran cm_avg AVG par('(v(outp_g)+v(outn_g))/2') from=0.5n to=1.5n",
        ".meas tran cm_min MIN par('(v(outp_g)+v(outn_g))/2') from=0.5n to=1.5n",
        ".meas tran swing_pp PP par('v(outp_g)-v(outn_g)') from=0.5n to=1.5n",
        ".end"]) + "\n"


# ============================================================================
# Measurements
# ============================================================================

def fit_slope(omega, value):
    """Least-squares slope through the origin."""
    return float(np.dot(omega, value) / np.dot(omega, omega))


def extract_stage(freq, out, tap, inductor):
    """R_L, C_p, L_p, C_L of one stage from a unit test current into its output.

    The branch R_L || C_p runs from vdd to the tap, L_p from the tap to the
    output, and whatever else loads the output is C_L."""
    omega = 2 * np.pi * freq
    band = (freq >= FIT_BAND[0]) & (freq <= FIT_BAND[1])
    low = freq <= 1e9
    if band.sum() < 5 or low.sum() < 5:
        raise BenchError("sweep does not cover the extraction bands")
    tap_admittance = -inductor / tap
    rest_admittance = (1 + inductor) / out
    inductor_impedance = (tap - out) / inductor
    values = {
        "r_l": 1 / float(np.mean(tap_admittance.real[low])),
        "c_p": fit_slope(omega[band], tap_admittance.imag[band]),
        "l_p": fit_slope(omega[band], inductor_impedance.imag[band]),
        "c_l": fit_slope(omega[band], rest_admittance.imag[band]),
    }
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise BenchError(f"extracted {name} = {value:g} is not a positive value")
    values["ratio"] = values["c_p"] / values["c_l"]
    values["m"] = values["l_p"] / (values["r_l"] ** 2 * values["c_l"])
    return values


def shunt_peaked(freq, stage, equation):
    """Equation (1) or (2) of the capacitive bandwidth enhancement paper, gm = 1."""
    s = 2j * np.pi * freq
    r, lp, cp, cl = stage["r_l"], stage["l_p"], stage["c_p"], stage["c_l"]
    numerator = s**2 * r * lp * cp + s * lp + r
    if equation == 1:
        denominator = s**3 * r * lp * cl * cp + s**2 * (lp * cl + lp * cp) + s * r * cl + 1
    elif equation == 2:
        denominator = s**3 * r * lp * cl * cp + s**2 * lp * cl + s * (r * cl + r * cp) + 1
    else:
        raise BenchError(f"no equation {equation}")
    return numerator / denominator


def predicted(stages, equation):
    freq = np.concatenate([np.linspace(1e7, RIPPLE_EDGE, 801), np.geomspace(8.01e9, 400e9, 2000)])
    response = shunt_peaked(freq, stages[0], equation) * shunt_peaked(freq, stages[1], equation)
    return bandwidth(freq, response), ripple(freq, response)


# ============================================================================
# Runs
# ============================================================================

def complex_columns(data, name):
    return data[f"{name}_re"] + 1j * data[f"{name}_im"]


def run_code(corner, code, folder):
    log = ngspice.run(ac_deck(corner, code), folder / f"code{code:02d}", allow=BENIGN)
    values = ngspice.measures(log, ["v(outp_g)", "v(outn_g)", "v(vbn_g)", "amp_supply",
                                    "bias_supply"])
    names = ["g_re", "g_im"]
    fine = ngspice.read_wrdata(folder / f"code{code:02d}" / "gd.txt", names)
    names += [f"{tag}_{name}_{part}" for tag in "ab" for name in ("out", "tap", "il")
              for part in ("re", "im")]
    wide = ngspice.read_wrdata(folder / f"code{code:02d}" / "ac.txt", names)

    gain = complex_columns(wide, "g")
    row = {"code": code,
           "gain_db": 20 * np.log10(abs(gain[0])),
           "sign": np.sign(gain[0].real),
           "bw_ghz": bandwidth(wide["time"], gain) / 1e9,
           "ripple_ps": ripple(fine["time"], complex_columns(fine, "g")) * 1e12,
           "delay_ps": group_delay(fine["time"], complex_columns(fine, "g"))[0] * 1e12,
           "cm": (values["v(outp_g)"] + values["v(outn_g)"]) / 2,
           "vbn": values["v(vbn_g)"],
           "power_mw": values["amp_supply"] * corners.corner(corner)["vdd"] * 1e3,
           "bias_mw": values["bias_supply"] * corners.corner(corner)["vdd"] * 1e3}
    stages = [extract_stage(wide["time"], *(complex_columns(wide, f"{tag}_{name}")
                                            for name in ("out", "tap", "il")))
              for tag in "ab"]
    row["stages"] = stages
    for equation in (1, 2):
        bw, rip = predicted(stages, equation)
        row[f"eq{equation}_bw_ghz"] = bw / 1e9
        row[f"eq{equation}_ripple_ps"] = rip * 1e12
    return row


def run_tran(corner, code, folder):
    log = ngspice.run(tran_deck(corner, code), folder / f"tran{code:02d}", allow=BENIGN)
    return ngspice.measures(log, ["cm_avg", "cm_min", "swing_pp"])


# ============================================================================
# Report
# ============================================================================

def print_table(rows):
    head = (f"{'pk':>2} {'gain':>5} {'bw':>5} {'rip':>5} {'cm':>5} {'mW':>5} |"
            f"{'R1':>6} {'L1':>5} {'Cp1':>5} {'CL1':>5} {'r1':>5} {'m1':>5} |"
            f"{'R2':>6} {'L2':>5} {'Cp2':>5} {'CL2':>5} {'r2':>5} {'m2':>5} |"
            f"{'bw1':>5} {'rip1':>5} {'bw2':>5} {'rip2':>5}")
    print("# gain dB, bw GHz, rip ps, cm V | per stage R_L ohm, L_p nH, C_p fF, C_L fF,"
          " C_p/C_L, m | equation (1) and (2) bw GHz and rip ps")
    print(head)
    for row in rows:
        text = (f"{row['code']:>2} {row['gain_db']:5.2f} {row['bw_ghz']:5.1f} "
                f"{row['ripple_ps']:5.2f} {row['cm']:5.3f} {row['power_mw']:5.3f} |")
        for stage in row["stages"]:
            text += (f"{stage['r_l']:6.0f} {stage['l_p'] * 1e9:5.2f} {stage['c_p'] * 1e15:5.2f} "
                     f"{stage['c_l'] * 1e15:5.2f} {stage['ratio']:5.2f} {stage['m']:5.2f} |")
        text += (f"{row['eq1_bw_ghz']:5.1f} {row['eq1_ripple_ps']:5.2f} "
                 f"{row['eq2_bw_ghz']:5.1f} {row['eq2_ripple_ps']:5.2f}")
        print(text)


def nominal(rows):
    return min(rows, key=lambda row: abs(np.mean([s["m"] for s in row["stages"]]) - M_TARGET))


def main():
    parser = argparse.ArgumentParser(description="rx_amp AC bench over every pk code")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=None, help="run folder (default build/rx_amp_ac/CORNER)")
    args = parser.parse_args()
    folder = Path(args.folder or ROOT / "build" / "rx_amp_ac" / args.corner)

    try:
        corners.corner(args.corner)
        rows = [run_code(args.corner, code, folder) for code in CODES]
        trans = {code: run_tran(args.corner, code, folder) for code in (0, 15)}
    except (ngspice.SimulationError, corners.CornerError, BenchError, ExtractError) as error:
        print(f"rx_amp_ac: {error}", file=sys.stderr)
        return 1

    print(f"# corner {args.corner}")
    print_table(rows)
    if any(row["sign"] <= 0 for row in rows):
        print("rx_amp_ac: outp - outn does not follow inp - inn", file=sys.stderr)
        return 1

    pick = nominal(rows)
    print(f"nominal_code = {pick['code']}")
    print(f"amp_gain_db = {pick['gain_db']:.3f}")
    print(f"amp_bw_ghz = {pick['bw_ghz']:.3f}")
    print(f"amp_gd_ripple_ps = {pick['ripple_ps']:.3f}")
    print(f"amp_group_delay_ps = {pick['delay_ps']:.3f}")
    for index, stage in enumerate(pick["stages"], start=1):
        print(f"stage{index}_r_l_ohm = {stage['r_l']:.1f}")
        print(f"stage{index}_l_p_nh = {stage['l_p'] * 1e9:.3f}")
        print(f"stage{index}_c_p_ff = {stage['c_p'] * 1e15:.3f}")
        print(f"stage{index}_c_l_ff = {stage['c_l'] * 1e15:.3f}")
        print(f"stage{index}_cp_over_cl = {stage['ratio']:.3f}")
        print(f"stage{index}_m = {stage['m']:.3f}")
        print(f"stage{index}_rc_ps = {stage['r_l'] * stage['c_l'] * 1e12:.3f}")
    for equation in (1, 2):
        print(f"eq{equation}_bw_ghz = {pick[f'eq{equation}_bw_ghz']:.3f}")
        print(f"eq{equation}_gd_ripple_ps = {pick[f'eq{equation}_ripple_ps']:.3f}")
    print(f"amp_power_mw = {pick['power_mw']:.3f}")
    print(f"bias_power_mw = {pick['bias_mw']:.4f}")
    print(f"vbn_v = {pick['vbn']:.4f}")
    print(f"gain_min_db = {min(row['gain_db'] for row in rows):.3f}")
    print(f"gain_max_db = {max(row['gain_db'] for row in rows):.3f}")
    print(f"bw_min_ghz = {min(row['bw_ghz'] for row in rows):.3f}")
    print(f"ripple_max_ps = {max(row['ripple_ps'] for row in rows):.3f}")
    print(f"delay_min_ps = {min(row['delay_ps'] for row in rows):.3f}")
    print(f"delay_max_ps = {max(row['delay_ps'] for row in rows):.3f}")
    print(f"m_min = {min(s['m'] for row in rows for s in row['stages']):.3f}")
    print(f"m_max = {max(s['m'] for row in rows for s in row['stages']):.3f}")
    print(f"power_max_mw = {max(row['power_mw'] for row in rows):.3f}")
    for code, values in trans.items():
        print(f"tran_cm_avg_code{code} = {values['cm_avg']:.4f}")
        print(f"tran_cm_min_code{code} = {values['cm_min']:.4f}")
        print(f"tran_swing_pp_code{code} = {values['swing_pp']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
