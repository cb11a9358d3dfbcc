# ============================================================================
# channel.py  Coupled RLGC ladder of the interposer channel
# ============================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

GHZ = 1e9
REFERENCE_HZ = 8 * GHZ
PORT_OHM = 50.0


class ChannelError(Exception):
    pass


# ============================================================================
# Line values
# ============================================================================
# Units are per mm. The skin coefficient is the one value tuned here: it was
# set so that the victim alone, neighbours in 50 ohm, gives -2.00 dB at 8 GHz.
# The coupling is a geometry choice for a row of top-metal wires over a plane
# with oxide below and passivation above, so k_L sits above k_C. Every wire
# has the same self L and C, as if it sat inside a longer row, and second
# neighbours are not coupled.

@dataclass(frozen=True)
class Line:
    z0:        float = 50.0       # ohm, at 8 GHz
    delay:     float = 6.67e-12   # s/mm, at 8 GHz
    r_dc:      float = 4.0        # ohm/mm
    skin:      float = 1.456      # ohm/mm/sqrt(GHz)
    tan_delta: float = 0.005
    length:    float = 3.0        # mm
    k_c:       float = 0.05       # adjacent Cm over self C
    k_l:       float = 0.08       # adjacent M over self L at 8 GHz
    sections:  int   = 20
    pad:       float = 120e-15    # F, pad and ESD
    pad_ohm:   float = 2.0

    @property
    def l_total(self):
        return self.z0 * self.delay

    @property
    def c_self(self):
        return self.delay / self.z0

    @property
    def l_mutual(self):
        return self.k_l * self.l_total

    @property
    def c_mutual(self):
        return self.k_c * self.c_self

    @property
    def l_external(self):
        # The skin term carries internal inductance. It is taken out of the
        # external inductance so that Z0 and the delay hold at 8 GHz.
        return self.l_total - self.skin_impedance(REFERENCE_HZ).imag / (2 * np.pi * REFERENCE_HZ)

    def skin_impedance(self, freq):
        freq = np.asarray(freq, dtype=float)
        return self.skin * (1 + 1j) * np.sqrt(freq / GHZ)

    def resistance(self, freq):
        return self.r_dc + self.skin_impedance(freq).real

    def series(self, freq):
        freq = np.asarray(freq, dtype=float)
        return self.r_dc + self.skin_impedance(freq) + 2j * np.pi * freq * self.l_external

    def shunt_per_farad(self, freq):
        omega = 2 * np.pi * np.asarray(freq, dtype=float)
        return omega * self.tan_delta + 1j * omega


LINE = Line()


# ============================================================================
# Coupled line response
# ============================================================================

def matrices(line, freqs, wires):
    """Per-mm Z and Y matrices of a row of wires, shape (frequency, wire, wire)."""
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    omega = 2 * np.pi * freqs[:, None, None]
    inductive = np.zeros((wires, wires))
    capacitive = np.eye(wires) * line.c_self
    for i in range(wires - 1):
        inductive[i, i + 1] = inductive[i + 1, i] = line.l_mutual
        capacitive[i, i + 1] = capacitive[i + 1, i] = -line.c_mutual
    z = np.eye(wires) * line.series(freqs)[:, None, None] + 1j * omega * inductive
    y = capacitive * line.shunt_per_farad(freqs)[:, None, None]
    return z, y


def chain(line, freqs, wires):
    """Chain matrix blocks of the whole length, from the modes of ZY.

    Both cosh(g x) and sinh(g x)/g are even in g, so the root taken does not
    matter, and at DC the second one goes to x."""
    z, y = matrices(line, freqs, wires)
    values, vectors = np.linalg.eig(z @ y)
    inverse = np.linalg.inv(vectors)
    gamma = np.sqrt(values)
    x = line.length
    still = gamma == 0
    cosh = np.cosh(gamma * x)
    sinc = np.where(still, x, np.sinh(gamma * x) / np.where(still, 1, gamma))
    even = vectors @ (cosh[..., None] * inverse)
    odd = vectors @ (sinc[..., None] * inverse)
    return even, -z @ np.swapaxes(odd, 1, 2), -y @ odd, np.swapaxes(even, 1, 2)


def termination(line, freqs, wires, pads):
    s = 2j * np.pi * np.atleast_1d(np.asarray(freqs, dtype=float))
    admittance = np.full(s.shape, 1 / PORT_OHM, dtype=complex)
    if pads:
        admittance = admittance + s * line.pad / (1 + s * line.pad * line.pad_ohm)
    return admittance[:, None, None] * np.eye(wires)


def far_voltage(line, freqs, wires=3, driven=1, pads=False):
    """Far-end voltages per volt of a 50 ohm source on one wire, every wire in 50 ohm.

    Returns an array (frequency, wire). Pads are placed at both ends of every wire."""
    p11, p12, p21, p22 = chain(line, freqs, wires)
    ends = termination(line, freqs, wires, pads)
    current = np.zeros((wires, 1), dtype=complex)
    current[driven] = 1 / PORT_OHM
    near = np.linalg.solve((p21 - p22 @ ends) - ends @ (p11 - p12 @ ends),
                           -(p22 - ends @ p12) @ current)
    return ((p11 - p12 @ ends) @ near + p12 @ current)[..., 0]


def s21(line, freqs, pads=False):
    """Victim S21 between 50 ohm ports, neighbours terminated in 50 ohm."""
    return 2 * far_voltage(line, freqs, wires=3, driven=1, pads=pads)[:, 1]


def pulse_response(line, source, step, pads=False):
    """Far-end victim waveform for a sampled source voltage behind 50 ohm."""
    source = np.asarray(source, dtype=float)
    freqs = np.fft.rfftfreq(source.size, step)
    transfer = far_voltage(line, freqs, wires=3, driven=1, pads=pads)[:, 1]
    return np.fft.irfft(np.fft.rfft(source) * transfer, source.size)


# ============================================================================
# Branch fits
# ============================================================================
# Skin: series R || L branches whose sum follows K (1 + j) sqrt(f), fitted in
# complex form so the internal inductance comes out with the resistance.
# Dielectric: series R-C branches per farad of line capacitance, fitted to the
# real part w tan(delta).

# The fit spans 0.1 to 100 GHz, where the pulse has its energy. Below it the
# line is R_dc, and above it each branch is held at its resistance. Six skin
# and three dielectric branches are the fewest that keep the fit inside its
# tests, and each one removed cuts the lane's transient time.

SKIN_CORNERS       = np.geomspace(3e7, 3e11, 6)
DIELECTRIC_CORNERS = np.geomspace(3e8, 5e10, 3)
FIT_LOW, FIT_HIGH  = 1e8, 1e11


def fit_skin(line):
    freqs = np.geomspace(FIT_LOW, FIT_HIGH, 300)
    target = line.skin_impedance(freqs)
    weight = 1 / np.abs(line.r_dc + target)
    basis = np.array([(1j * freqs / corner) / (1 + 1j * freqs / corner)
                      for corner in SKIN_CORNERS]).T * weight[:, None]
    goal = target * weight
    resistance, _ = nnls(np.vstack([basis.real, basis.imag]),
                         np.concatenate([goal.real, goal.imag]))
    inductance = resistance / (2 * np.pi * SKIN_CORNERS)
    return resistance, inductance


def fit_dielectric(line):
    freqs = np.geomspace(FIT_LOW, FIT_HIGH, 300)
    omega = 2 * np.pi * freqs
    target = omega * line.tan_delta
    basis = np.array([1j * omega / (1 + 1j * freqs / corner) for corner in DIELECTRIC_CORNERS]).T
    capacitance, _ = nnls(basis.real / target[:, None], np.ones_like(target))
    resistance = 1 / (2 * np.pi * DIELECTRIC_CORNERS * capacitance)

    # Trim the direct part so the line C at 8 GHz stays at C self
    at_reference = 1 / (1 + (REFERENCE_HZ / DIELECTRIC_CORNERS) ** 2)
    direct = 1 - np.sum(capacitance * at_reference)
    return direct, capacitance, resistance


def ladder_series(line, freqs, skin):
    """Series impedance per mm that the written branches give."""
    s = 2j * np.pi * np.asarray(freqs, dtype=float)[:, None]
    resistance, inductance = skin
    branches = np.sum(resistance * s * inductance / (resistance + s * inductance), axis=1)
    return line.r_dc + s[:, 0] * line.l_external + branches


def ladder_shunt_per_farad(freqs, dielectric):
    """Shunt admittance per farad of line C that the written branches give."""
    s = 2j * np.pi * np.asarray(freqs, dtype=float)[:, None]
    direct, capacitance, resistance = dielectric
    branches = np.sum(s * capacitance / (1 + s * resistance * capacitance), axis=1)
    return s[:, 0] * direct + branches


# ============================================================================
# SPICE writer
# ============================================================================

def number(value):
    return f"{value:.6g}"


class Writer:
    def __init__(self, line):
        self.line = line
        self.skin = fit_skin(line)
        self.dielectric = fit_dielectric(line)
        self.step = line.length / line.sections
        self.lines = []

    def add(self, *fields):
        self.lines.append(" ".join(str(field) for field in fields))

    def capacitor(self, name, a, b, farads):
        direct, capacitance, resistance = self.dielectric
        self.add(f"C{name}", a, b, number(farads * direct))
        for k, (c, r) in enumerate(zip(capacitance, resistance)):
            self.add(f"C{name}d{k}", a, f"{name}d{k}", number(farads * c))
            self.add(f"R{name}d{k}", f"{name}d{k}", b, number(r / farads))

    def node(self, wire, i, ports):
        if i == 0:
            return ports[wire][0]
        if i == self.line.sections:
            return ports[wire][1]
        return f"{wire}{i}"

    def series(self, wire, i, ports):
        line, step = self.line, self.step
        start, end = self.node(wire, i, ports), self.node(wire, i + 1, ports)
        resistance, inductance = self.skin
        self.add(f"R{wire}{i}", start, f"{wire}{i}r", number(line.r_dc * step))
        self.add(f"L{wire}{i}", f"{wire}{i}r", f"{wire}{i}s0", number(line.l_external * step))
        for k, (r, l) in enumerate(zip(resistance, inductance)):
            after = end if k == len(resistance) - 1 else f"{wire}{i}s{k + 1}"
            self.add(f"R{wire}{i}s{k}", f"{wire}{i}s{k}", after, number(r * step))
            self.add(f"L{wire}{i}s{k}", f"{wire}{i}s{k}", after, number(l * step))

    def subcircuit(self, name, wires, ports):
        line = self.line
        port_list = [ports[w][0] for w in wires] + [ports[w][1] for w in wires] + ["ref"]
        self.add(f".subckt {name}", *port_list)

        for i in range(line.sections + 1):
            weight = 0.5 if i in (0, line.sections) else 1.0
            for n, wire in enumerate(wires):
                neighbours = (n > 0) + (n < len(wires) - 1)
                ground = (line.c_self - neighbours * line.c_mutual) * self.step * weight
                self.capacitor(f"{wire}{i}", self.node(wire, i, ports), "ref", ground)
            for wire, other in zip(wires, wires[1:]):
                self.capacitor(f"{wire}{other}{i}", self.node(wire, i, ports),
                               self.node(other, i, ports), line.c_mutual * self.step * weight)

        # ngspice reports the a-b pair as an incomplete set of K couplings.
        # That is expected, because second neighbours are left uncoupled.
        for i in range(line.sections):
            for wire in wires:
                self.series(wire, i, ports)
            coupling = line.l_mutual / line.l_external
            for wire, other in zip(wires, wires[1:]):
                self.add(f"K{wire}{other}{i}", f"L{wire}{i}", f"L{other}{i}", number(coupling))
        self.add(f".ends {name}")
        self.add("")

    def text(self):
        line = self.line
        resistance, inductance = self.skin
        direct, capacitance, dielectric_ohm = self.dielectric
        r8 = line.resistance(REFERENCE_HZ)
        loss = 20 * np.log10(abs(s21(line, [REFERENCE_HZ])[0]))
        loss_pads = 20 * np.log10(abs(s21(line, [REFERENCE_HZ], pads=True)[0]))
        rule = "* " + "=" * 76
        head = [
            rule,
            "* channel.sp  Coupled RLGC ladder of the interposer channel",
            rule,
            "* Generated by fesduplex/channel.py. Do not edit: regenerate with",
            "*   python3 -m fesduplex.channel --out benches/models/channel.sp",
            "* Bench models of the interposer. Values are fixed and do not follow kr, kc or kl.",
            "",
            rule,
            "* Line values",
            rule,
            f"* Z0 at 8 GHz          {line.z0:.1f} ohm",
            f"* delay at 8 GHz       {line.delay * 1e12:.2f} ps/mm",
            f"* length               {line.length:.1f} mm",
            f"* R_dc                 {line.r_dc:.2f} ohm/mm",
            f"* skin coefficient K   {line.skin:.3f} ohm/mm/sqrt(GHz), R = R_dc + K sqrt(f)",
            f"* R at 8 GHz           {r8:.2f} ohm/mm",
            f"* L external           {line.l_external * 1e12:.1f} pH/mm",
            f"* L at 8 GHz           {line.l_total * 1e12:.1f} pH/mm",
            f"* C self               {line.c_self * 1e15:.1f} fF/mm",
            f"* tan delta            {line.tan_delta:.4f}",
            f"* k_C adjacent         {line.k_c:.3f} ({line.c_mutual * 1e15:.2f} fF/mm)",
            f"* k_L adjacent         {line.k_l:.3f} ({line.l_mutual * 1e12:.1f} pH/mm)",
            f"* sections             {line.sections} of {line.delay * self.step * 1e12:.2f} ps",
            f"* |S21| at 8 GHz       {loss:.2f} dB trace, {loss_pads:.2f} dB with both pads",
            "*",
            "* Skin branches per mm (R || L in series)",
        ]
        for r, l, corner in zip(resistance, inductance, SKIN_CORNERS):
            head.append(f"*   {r:9.4f} ohm  {l * 1e12:10.3f} pH  corner {corner / GHZ:9.3f} GHz")
        head.append("* Dielectric branches per farad of line C (series R-C)")
        head.append(f"*   direct C       {direct:8.5f}")
        for c, r, corner in zip(capacitance, dielectric_ohm, DIELECTRIC_CORNERS):
            head.append(f"*   {c:9.5f} F/F  {r:12.5g} ohm F  corner {corner / GHZ:9.3f} GHz")
        head.append("")

        self.lines = []
        self.add(rule)
        self.add("* Data wires: neighbour a, victim v, neighbour b")
        self.add(rule)
        self.subcircuit("channel_data", ["a", "v", "b"],
                        {"a": ("a_near", "a_far"), "v": ("v_near", "v_far"), "b": ("b_near", "b_far")})
        self.add(rule)
        self.add("* Forwarded clock pair")
        self.add(rule)
        self.subcircuit("channel_clock", ["p", "n"], {"p": ("p_near", "p_far"), "n": ("n_near", "n_far")})
        self.add(rule)
        self.add("* Pad and ESD")
        self.add(rule)
        self.add(".subckt pad_esd pad vss")
        self.add("Cpad pad padx", number(line.pad))
        self.add("Rpads padx vss", number(line.pad_ohm))
        self.add(".ends pad_esd")
        return "\n".join(head + self.lines) + "\n"


# ============================================================================
# Reading a written ladder
# ============================================================================

SUBCIRCUITS = {
    "channel_data":  "a_near v_near b_near a_far v_far b_far ref",
    "channel_clock": "p_near n_near p_far n_far ref",
    "pad_esd":       "pad vss",
}
ELEMENT = re.compile(r"^[RLCK]\S+\s+\S+\s+\S+\s+[-+0-9.eE]+$")


def read_ladder(path):
    """Return the ladder text after checking that it is whole and well formed."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"no channel ladder at {path}: run python3 -m fesduplex.channel --out {path}")
    text = path.read_text()
    if "Generated by fesduplex/channel.py" not in "\n".join(text.splitlines()[:6]):
        raise ChannelError(f"{path} is not a ladder written by fesduplex/channel.py")
    inside = None
    found = {}
    for row, raw in enumerate(text.splitlines(), start=1):
        entry = raw.strip()
        if not entry or entry.startswith("*"):
            continue
        if entry.startswith(".subckt"):
            fields = entry.split()
            if inside or len(fields) < 3:
                raise ChannelError(f"{path}:{row}: misplaced or empty .subckt")
            inside = fields[1]
            found[inside] = " ".join(fields[2:])
        elif entry.startswith(".ends"):
            if not inside:
                raise ChannelError(f"{path}:{row}: .ends without .subckt")
            inside = None
        elif not inside or not ELEMENT.match(entry):
            raise ChannelError(f"{path}:{row}: garbled line '{entry[:60]}'")
    if inside:
        raise ChannelError(f"{path}: subcircuit {inside} has no .ends (file cut short?)")
    for name, ports in SUBCIRCUITS.items():
        if found.get(name) != ports:
            raise ChannelError(f"{path}: subcircuit {name} missing or with ports other than '{ports}'")
    return text


# ============================================================================
# Command line
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the interposer channel ladder.")
    parser.add_argument("--out", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)
    writer = Writer(LINE)
    out = Path(args.out)
    if not out.parent.is_dir():
        parser.error(f"no folder {out.parent}")
    out.write_text(writer.text())
    read_ladder(out)
    loss = 20 * np.log10(abs(s21(LINE, [REFERENCE_HZ])[0]))
    print(f"wrote {out}: |S21| at 8 GHz {loss:.2f} dB, R at 8 GHz {LINE.resistance(REFERENCE_HZ):.2f} ohm/mm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
