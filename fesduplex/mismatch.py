# ============================================================================
# mismatch.py  Seeded threshold mismatch and offset loops
# ============================================================================

import re
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ngspice

SIGMA_ONE_FIN = 26e-3
SEEDS         = range(1, 21)


class MismatchError(Exception):
    pass


# ============================================================================
# Netlist rewrite
# ============================================================================

def sigma_vt(nfin, nf=1):
    """Threshold sigma of one device, 26 mV over the root of its fin count."""
    fins = int(nfin) * int(nf)
    if fins < 1:
        raise MismatchError(f"a device needs at least one fin, got nfin={nfin} nf={nf}")
    return SIGMA_ONE_FIN / np.sqrt(fins)


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise MismatchError("continuation line with nothing before it")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def _fins(words, where):
    values = {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}
    if "delvtrand" in values:
        raise MismatchError(f"{where} already carries delvtrand")
    if "nfin" not in values:
        raise MismatchError(f"{where} has no nfin")
    try:
        return int(values["nfin"]), int(values.get("nf", 1))
    except ValueError as error:
        raise MismatchError(f"{where}: nfin or nf is not an integer") from error


def _subcircuits(text, wanted):
    """The netlist split into subcircuits, each a list of its lines, and the
    order of everything: a subcircuit's name, or a one-line tuple for a line
    outside any. Every wanted subcircuit must be there."""
    blocks, pieces, current = {}, [], None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if len(words) < 2:
                raise MismatchError(".subckt without a name")
            if current is not None:
                raise MismatchError(f".subckt {words[1]} inside {current}")
            current = words[1].lower()
            blocks[current] = [line]
            pieces.append(current)
        elif keyword == ".ends":
            if current is None:
                raise MismatchError(".ends without .subckt")
            blocks[current].append(line)
            current = None
        elif current is not None:
            blocks[current].append(line)
        else:
            pieces.append((line,))
    if current is not None:
        raise MismatchError(f"subcircuit {current} has no .ends")
    missing = [name for name in wanted if name not in blocks]
    if missing:
        raise MismatchError(f"no subcircuit {', '.join(missing)} in the netlist")
    return blocks, pieces


def rewrite(text, names, seed, suffix="", scale=1.0):
    """Give every N device of the named subcircuits its own delvtrand.

    Draws come from numpy's default_rng(seed), one per device, in the order
    of names and then in the order of the devices in each subcircuit. With a
    suffix, only the named subcircuits come back, renamed name + suffix (and
    their calls to each other with them), so that copies for several seeds
    can sit in one deck beside the nominal netlist. Every call of a helper
    subcircuit shares that helper's draws.

    Returns (text, draws) with draws a dict of (subcircuit, device) to volts."""
    wanted = [name.lower() for name in names]
    if not wanted:
        raise MismatchError("no subcircuit named for the mismatch rewrite")
    if isinstance(seed, (bool, np.bool_)) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise MismatchError(f"seed must be a non-negative integer, got {seed!r}")

    blocks, pieces = _subcircuits(text, wanted)

    # draws, in the order of names
    generator = np.random.default_rng(seed)
    draws, changed = {}, {}
    for name in wanted:
        lines = []
        for line in blocks[name]:
            body = line.split("$")[0].rstrip()
            words = body.split()
            if words and words[0][0] in "nN":
                nfin, nf = _fins(words[6:], f"{name}.{words[0]}")
                value = scale * generator.normal(0.0, sigma_vt(nfin, nf))
                draws[(name, words[0].lower())] = value
                line = f"{body} delvtrand={value:.6e}"
            lines.append(line)
        changed[name] = lines
    if not draws:
        raise MismatchError(f"no N device in {', '.join(wanted)}")

    if not suffix:
        out = []
        for piece in pieces:
            out += list(piece) if isinstance(piece, tuple) else changed.get(piece, blocks[piece])
        return "\n".join(out) + "\n", draws

    # renamed copies only
    out = []
    for name in wanted:
        for line in changed[name]:
            words = line.split("$")[0].split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword in (".subckt", ".ends") and len(words) > 1:
                words[1] += suffix
            elif keyword.startswith("x"):
                master = max(index for index, word in enumerate(words) if "=" not in word)
                if words[master].lower() in wanted:
                    words[master] += suffix
            elif keyword.startswith("*"):
                continue
            out.append(" ".join(words))
    return "\n".join(out) + "\n", draws


def unique_helpers(text, names):
    """Give every call of a helper subcircuit inside the named ones its own copy.

    rewrite() lets every call of a helper share that helper's draws, which
    is right for a slicer and wrong for a chain of inverters or a row of
    driver segments. Each call Xi of helper h in subcircuit s becomes a call
    of h_s_xi (with nested helpers copied the same way), and the copies are
    appended to the text. The original helpers stay as they are.

    Returns (text, copies) with copies the new subcircuit names in the order
    they were made."""
    tops = [name.lower() for name in names]
    if not tops:
        raise MismatchError("no subcircuit named for the helper copies")
    blocks, _ = _subcircuits(text, tops)

    copies, bodies = [], {}

    def copy_calls(body, owner):
        changed = []
        for line in body:
            words = line.split("$")[0].split()
            if words and words[0][0] in "xX":
                master = max(index for index, word in enumerate(words) if "=" not in word)
                helper = words[master].lower()
                if helper in blocks:
                    name = f"{helper}_{owner}_{words[0].lower()}"
                    if name in bodies:
                        raise MismatchError(f"instance {words[0]} appears twice in {owner}")
                    bodies[name] = None
                    copies.append(name)
                    inner = copy_calls(blocks[helper][1:-1], name)
                    head = blocks[helper][0].split()
                    bodies[name] = [" ".join([head[0], name] + head[2:])] + inner + [f".ends {name}"]
                    words[master] = name
                    line = " ".join(words)
            changed.append(line)
        return changed

    out, current = [], None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            current = words[1].lower()
        elif keyword == ".ends":
            current = None
        if current in tops and keyword not in (".subckt",):
            out += copy_calls([line], current)
        else:
            out.append(line)
    for name in copies:
        out += bodies[name]
    return "\n".join(out) + "\n", copies


def seeded_netlist(text, names, seed):
    """Every device of the named subcircuits and of their helper calls with its own draw."""
    flat, copies = unique_helpers(text, names)
    return rewrite(flat, list(names) + copies, seed)


# ============================================================================
# Slicer offset
# ============================================================================

# rx_amp's output network at pk 6 from the amplifier bench at tt: R_L and
# L_p follow kr and kl, C_p and the output capacitance (C_L less this
# slicer's own input) do not.
SLICER_CM      = 0.558     # V, rx_amp output common mode
SOURCE_R       = 454       # ohm
SOURCE_L       = 0.81e-9
SOURCE_CP      = 4.2e-15
SOURCE_CL      = 8.0e-15
CLOCK_PERIOD   = 125e-12
CLOCK_EDGE     = 15e-12
CLOCK_SOURCE   = 50
CLOCK_REST     = 1.0e-15   # F, rx_deser and rx_clkdiv on cks (0.66 fF) and its wire

# Search
SPAN           = 0.128     # V either side of zero, the trim range
ROUNDS         = 9         # 0.5 mV bracket
CLOCK_DELAY    = 10e-12
WARMUP         = 1         # decisions before the one read
READ_AFTER     = 85e-12    # after the clock edge, in the low phase
MAX_STEP       = 2e-12     # 1 ps moves 3 of 20 offsets by one 0.5 mV bracket
UNDECIDED      = 0.05      # V of q - qb
SETTLE         = 400e-12   # clock-low transient when the operating point fails

# rx_clkdly's cks driver with its sizes, rx_amp's output network on each
# input, and the master latch of the rx_deser flop on q
SEED_CELLS = """\
Ndp{tag}  ck{tag} pre vdd vdd pmos_lvt l=21n nfin=8 asej=7.128e-15 adej=7.128e-15 psej=282n pdej=282n
Ndn{tag}  ck{tag} pre 0   0   nmos_lvt l=21n nfin=6 asej=5.346e-15 adej=5.346e-15 psej=228n pdej=228n
Crest{tag} ck{tag} 0 {rest:.3g}
Vp{tag}   p{tag}_src 0 {high:.7f}
Vn{tag}   n{tag}_src 0 {low:.7f}
Rp{tag}   p{tag}_src tp{tag} {{{resistance}*kr}}
Rn{tag}   n{tag}_src tn{tag} {{{resistance}*kr}}
Ctp{tag}  tp{tag} 0 {tap:.3g}
Ctn{tag}  tn{tag} 0 {tap:.3g}
Lp{tag}   tp{tag} p{tag} {{{inductance:.4g}n*kl}}
Ln{tag}   tn{tag} n{tag} {{{inductance:.4g}n*kl}}
Cop{tag}  p{tag} 0 {output:.3g}
Con{tag}  n{tag} 0 {output:.3g}
X{tag}    p{tag} n{tag} ck{tag} {code} q{tag} qb{tag} vdd 0 {slicer}
Xload{tag} q{tag} pre ck{tag} f{tag} vdd 0 rx_deser_latch
Cwq{tag}  q{tag}  0 {{0.15f*wire}}
Cwqb{tag} qb{tag} 0 {{0.15f*wire}}
"""


def code_nets(sign, value):
    """vos0..vos5 and vsign tied to the rails for one trim code."""
    if sign not in (0, 1) or not 0 <= value <= 63:
        raise MismatchError(f"vos code must be sign 0 or 1 and 0..63, got {sign}, {value}")
    bits = [(value >> bit) & 1 for bit in range(6)] + [sign]
    return " ".join("vdd" if bit else "lo" for bit in bits)


def _seed_cells(tag, level, common_mode, slicer, code=(0, 0)):
    return SEED_CELLS.format(tag=tag, rest=CLOCK_REST, high=common_mode + level / 2,
                             low=common_mode - level / 2, resistance=SOURCE_R, tap=SOURCE_CP,
                             inductance=SOURCE_L * 1e9, output=SOURCE_CL, slicer=slicer,
                             code=code_nets(*code))


def _clock():
    high = CLOCK_PERIOD / 2 - CLOCK_EDGE
    return (f"Vck ck_src 0 PULSE({{vdd}} 0 {CLOCK_DELAY * 1e12:.1f}p {CLOCK_EDGE * 1e12:.1f}p "
            f"{CLOCK_EDGE * 1e12:.1f}p {high * 1e12:.1f}p {CLOCK_PERIOD * 1e12:.1f}p)\n"
            f"Rck ck_src pre {CLOCK_SOURCE}\n")


def _head(title, header_path, netlist_path, extra=()):
    lines = [title, f".include {Path(header_path).resolve()}", f".include {Path(netlist_path).resolve()}"]
    lines += [f".include {Path(path).resolve()}" for path in extra]
    return "\n".join(lines) + "\nVdd vdd 0 {vdd}\nVlo lo 0 0\n" + _clock()


def start_state(header_path, netlist_path, folder, common_mode=SLICER_CM, code=(0, 0)):
    """Node voltages of one nominal slicer in its bench in the clock-low phase.

    The operating point of several slicers in one deck fails in this ngspice
    (singular BSIM-CMG internal nodes), and its transient fallback costs ten
    times the decision itself, so every copy starts from uic with the state
    of one nominal slicer. Where even that operating point fails, the state is
    taken from a short transient with the clock held low."""
    cells = _seed_cells("nom", 0.0, common_mode, "rx_slicer", code)
    head = _head("rx_slicer start state", header_path, netlist_path)
    try:
        log = ngspice.run(head + cells + ".control\nop\nprint all\n.endc\n.end\n", folder, name="start",
                          allow=(r"singular matrix",))
    except ngspice.SimulationError:
        held = head.replace(f"PULSE({{vdd}} 0 {CLOCK_DELAY * 1e12:.1f}p", "PULSE({vdd} 0 1u")
        ngspice.run(held + cells + f".tran {MAX_STEP * 1e12:.2f}p {SETTLE * 1e12:.0f}p uic\n"
                    ".control\nrun\nset wr_singlescale\nset wr_vecnames\nwrdata start.txt all\n"
                    ".endc\n.end\n", folder, name="start_tran")
        columns = ngspice.read_wrdata(Path(folder) / "start.txt")
        log = "\n".join(f"{name} = {values[-1]:.6e}" for name, values in columns.items())
    state = {}
    for match in re.finditer(r"^(\S+) = ([-+0-9.eE]+)$", log, flags=re.MULTILINE):
        name = match.group(1).lower()
        if "#" in name or "(" in name or name in ("vdd", "lo", "ck_src", "time") or name.endswith("_src"):
            continue
        state[name] = float(match.group(2))
    for wanted in ("xnom.xp", "xnom.sn", "qnom", "qbnom", "cknom"):
        if wanted not in state:
            raise MismatchError(f"the start state has no {wanted}; see {Path(folder)}")
    return state


def threshold_deck(header_path, netlist_path, includes, cases, levels, common_mode=SLICER_CM):
    """One bisection round: every case's slicer at its own input level.

    A case is (tag, slicer subcircuit, vos code, start state)."""
    text = _head(f"rx_slicer thresholds, {len(cases)} copies", header_path, netlist_path, includes)
    read = CLOCK_DELAY + CLOCK_EDGE / 2 + WARMUP * CLOCK_PERIOD + READ_AFTER
    for (tag, slicer, code, state), level in zip(cases, levels):
        text += _seed_cells(tag, level, common_mode, slicer, code)
        for name, value in state.items():
            if name in ("pnom", "tpnom", "nnom", "tnnom"):
                value = common_mode + (level if name.endswith("pnom") else -level) / 2
            text += f".ic v({name.replace('nom', tag)})={value:.6g}\n"
    text += f".tran {MAX_STEP * 1e12:.2f}p {read * 1e12 + 2:.1f}p 0 {MAX_STEP * 1e12:.2f}p uic\n"
    for tag, *_ in cases:
        text += (f".meas tran q_{tag} FIND v(q{tag}) AT={read * 1e12:.1f}p\n"
                 f".meas tran qb_{tag} FIND v(qb{tag}) AT={read * 1e12:.1f}p\n")
    return text + ".end\n"


def _bisect(header_path, netlist_path, folder, cases, includes, common_mode, rounds, span):
    """Thresholds of every case by bisection, one ngspice run a round."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    low = np.full(len(cases), -span)
    high = np.full(len(cases), span)
    for index in range(rounds):
        middle = (low + high) / 2
        deck = threshold_deck(header_path, netlist_path, includes, cases, middle, common_mode)
        log = ngspice.run(deck, folder, name=f"round{index}")
        values = ngspice.measures(log, [f"{side}_{tag}" for tag, *_ in cases for side in ("q", "qb")])
        for position, (tag, *_) in enumerate(cases):
            difference = values[f"q_{tag}"] - values[f"qb_{tag}"]
            # Near the threshold a slow decision still heads the right way,
            # so only an early round with no decision is an error.
            if abs(difference) < UNDECIDED and index < rounds // 2:
                raise MismatchError(f"{tag}: no decision in round {index} "
                                    f"(q - qb = {difference * 1e3:.0f} mV); see {folder}")
            if difference > 0:
                high[position] = middle[position]
            else:
                low[position] = middle[position]
    found = {}
    for position, (tag, *_) in enumerate(cases):
        if low[position] <= -span or high[position] >= span:
            raise MismatchError(f"{tag}: threshold beyond the {span * 1e3:.0f} mV search span")
        found[tag] = (low[position] + high[position]) / 2
    return found


def _run_groups(header_path, netlist_path, folder, groups, common_mode, rounds, span):
    found = {}
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        jobs = [pool.submit(_bisect, header_path, netlist_path, Path(folder) / f"group{index}", cases,
                            includes, common_mode, rounds, span)
                for index, (cases, includes) in enumerate(groups)]
        for job in jobs:
            found.update(job.result())
    return found


def slicer_offsets(header_path, netlist_path, folder, seeds=SEEDS, workers=2, common_mode=SLICER_CM,
                   rounds=ROUNDS, span=SPAN):
    """Input-referred offset of rx_slicer for each seed, by bisection of its input.

    The offset is the differential input inp - inn at which q flips, at vos
    code 0, after one warm-up decision at the same input. The clock comes
    from a copy of rx_clkdly's driver, each input from rx_amp's output
    network and q drives the master latch of the rx_deser flop, so the
    netlist must hold rx_slicer and rx_deser. The defaults are the tt
    conditions. The seeds are split over workers, each with its own folder
    and one ngspice run at a time. An offset beyond the search span raises
    MismatchError.

    Returns dict(seeds, offsets_v, mean_v, sigma_v, three_sigma_mv,
    resolution_v, cpu_s), sigma_v being the sample standard deviation."""
    seeds = _check_inputs(header_path, netlist_path, seeds, workers)
    folder = Path(folder)
    cpu = _cpu()
    state = start_state(header_path, netlist_path, folder / "start", common_mode)
    netlist = Path(netlist_path).read_text()
    groups = []
    for index, part in enumerate(_groups(seeds, workers)):
        copies = Path(folder) / f"group{index}" / "copies.sp"
        copies.parent.mkdir(parents=True, exist_ok=True)
        copies.write_text("".join(rewrite(netlist, ["rx_slicer"], seed, suffix=f"_s{seed}")[0]
                                  for seed in part))
        groups.append(([(f"s{seed}", f"rx_slicer_s{seed}", (0, 0), state) for seed in part], [copies]))
    found = _run_groups(header_path, netlist_path, folder, groups, common_mode, rounds, span)
    offsets = np.array([found[f"s{seed}"] for seed in seeds])
    return _summary(seeds, offsets, 2 * span / 2 ** rounds, _cpu() - cpu)


def trim_thresholds(header_path, netlist_path, folder, codes, workers=2, common_mode=SLICER_CM,
                    rounds=ROUNDS + 1, span=2 * SPAN):
    """Threshold of the nominal rx_slicer at each vos code (sign, value), in volts."""
    _check_inputs(header_path, netlist_path, [0, 1], workers)
    codes = list(codes)
    if not codes:
        raise MismatchError("no vos codes given")
    folder = Path(folder)
    states = {}
    for code in sorted(set(codes)):
        states[code] = start_state(header_path, netlist_path, folder / f"start_{code[0]}_{code[1]}",
                                   common_mode, code)
    cases = [(f"c{code[0]}x{code[1]}", "rx_slicer", code, states[code]) for code in codes]
    groups = [(part, []) for part in _groups(cases, workers)]
    found = _run_groups(header_path, netlist_path, folder, groups, common_mode, rounds, span)
    return {code: found[f"c{code[0]}x{code[1]}"] for code in codes}


# ============================================================================
# Amplifier offset
# ============================================================================

# Bench conditions at tt
AMP_CM         = 0.45      # V, rx_sub output common mode
AMP_SOURCE     = 360       # ohm times kr, rx_sub Thevenin resistance
AMP_PK         = 6         # nominal pk code at tt
AMP_REFERENCE  = 20e-6
AMP_STEP       = 4e-3      # V, differential input step for the gain
AMP_STOP       = 4e-9      # settling transient when the operating point fails


def _amp_cells(seeds, pk):
    bits = " ".join("vdd" if pk >> bit & 1 else "lo" for bit in range(4))
    text = (f"Iref vdb iref {AMP_REFERENCE:g}\nVdb vdb 0 {{vdd}}\nXbias iref vbn vdb 0 rx_bias\n"
            "Vsp sp 0 {cm + step / 2}\nVsn sn 0 {cm - step / 2}\n")
    for seed in seeds:
        tag = f"s{seed}"
        text += (f"Rp{tag} sp p{tag} {{{AMP_SOURCE}*kr}}\nRn{tag} sn n{tag} {{{AMP_SOURCE}*kr}}\n"
                 f"X{tag} p{tag} n{tag} {bits} vbn op{tag} on{tag} vdd 0 rx_amp_{tag}\n"
                 f"Cwp{tag} op{tag} 0 {{0.15f*wire}}\nCwn{tag} on{tag} 0 {{0.15f*wire}}\n")
    return text


def _amp_group(header_path, netlist_path, folder, seeds, pk, common_mode):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist_path).read_text()
    copies = folder / "copies.sp"
    copies.write_text("".join(rewrite(netlist, ["rx_slicer", "rx_amp"], seed, suffix=f"_s{seed}")[0]
                              for seed in seeds))
    head = (f"rx_amp offset, {len(seeds)} seeds\n.include {Path(header_path).resolve()}\n"
            f".include {Path(netlist_path).resolve()}\n.include {copies.resolve()}\n"
            f".param cm={common_mode} step=0\nVdd vdd 0 {{vdd}}\nVlo lo 0 0\n")
    cells = _amp_cells(seeds, pk)
    nodesets = "".join(f".nodeset v(ops{seed})=0.55 v(ons{seed})=0.55\n" for seed in seeds)
    probes = " ".join(f"v(ops{seed},ons{seed})" for seed in seeds)
    deck = (head + cells + nodesets + ".nodeset v(vbn)=0.3 v(iref)=0.3\n"
            ".control\nop\nprint " + probes + "\n"
            f"alterparam step={AMP_STEP}\nreset\nop\nprint " + probes + "\n.endc\n.end\n")
    method = "op"
    try:
        log = ngspice.run(deck, folder, name="op", allow=(r"singular matrix",))
        values = re.findall(r"^v\(ops(\d+),ons\d+\) = ([-+0-9.eE]+)$", log, flags=re.MULTILINE)
        if len(values) != 2 * len(seeds):
            raise ngspice.SimulationError(f"the operating point printed {len(values)} of "
                                          f"{2 * len(seeds)} outputs; see {folder}")
        zero = {int(seed): float(value) for seed, value in values[:len(seeds)]}
        stepped = {int(seed): float(value) for seed, value in values[len(seeds):]}
    except ngspice.SimulationError:
        # The front end's operating point fails at some corners, so the
        # outputs settle from a ramped supply instead, and the input steps
        # near the end for the gain.
        method = "transient"
        ramp = head.replace("Vdd vdd 0 {vdd}", "Vdd vdd 0 PWL(0 0 100p {vdd})")
        cells = cells.replace("Vsp sp 0 {cm + step / 2}\nVsn sn 0 {cm - step / 2}",
                              f"Vsp sp 0 PWL(0 {{cm}} {AMP_STOP * 0.75:.3e} {{cm}} "
                              f"{AMP_STOP * 0.75 + 20e-12:.3e} {{cm + {AMP_STEP / 2}}})\n"
                              f"Vsn sn 0 PWL(0 {{cm}} {AMP_STOP * 0.75:.3e} {{cm}} "
                              f"{AMP_STOP * 0.75 + 20e-12:.3e} {{cm - {AMP_STEP / 2}}})")
        deck = ramp + cells + f".tran 2p {AMP_STOP:.3e} uic\n"
        for seed in seeds:
            deck += (f".meas tran zero_s{seed} FIND v(ops{seed},ons{seed}) AT={AMP_STOP * 0.75 - 10e-12:.4e}\n"
                     f".meas tran step_s{seed} FIND v(ops{seed},ons{seed}) AT={AMP_STOP - 10e-12:.4e}\n")
        log = ngspice.run(deck + ".end\n", folder, name="settle")
        found = ngspice.measures(log, [f"{kind}_s{seed}" for seed in seeds for kind in ("zero", "step")])
        zero = {seed: found[f"zero_s{seed}"] for seed in seeds}
        stepped = {seed: found[f"step_s{seed}"] for seed in seeds}
    result = {}
    for seed in seeds:
        gain = (stepped[seed] - zero[seed]) / AMP_STEP
        if not 1.0 < gain < 20.0:
            raise MismatchError(f"seed {seed}: amplifier gain {gain:.3g} is not a working amplifier; see {folder}")
        result[seed] = (zero[seed], gain)
    return result, method


def amplifier_offsets(header_path, netlist_path, folder, seeds=SEEDS, workers=2, pk=AMP_PK,
                      common_mode=AMP_CM):
    """Offset of rx_amp for each seed, at its output and referred to its input.

    Every N device of rx_slicer and rx_amp gets its draw in that order, so a
    seed's amplifier belongs to the same die as its slicer in slicer_offsets.
    The output offset is outp - outn with the inputs at common_mode through
    rx_sub's resistance. It is referred to the input by each seed's own DC
    gain, and carries the opposite sign, so that it is the input that
    cancels it."""
    seeds = _check_inputs(header_path, netlist_path, seeds, workers)
    if isinstance(pk, bool) or not isinstance(pk, int) or not 0 <= pk <= 15:
        raise MismatchError(f"pk must be a code 0..15, got {pk!r}")
    folder = Path(folder)
    cpu = _cpu()
    groups = _groups(seeds, workers)
    found, methods = {}, set()
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        jobs = [pool.submit(_amp_group, header_path, netlist_path, folder / f"group{index}", group, pk,
                            common_mode) for index, group in enumerate(groups)]
        for job in jobs:
            part, method = job.result()
            found.update(part)
            methods.add(method)
    output = np.array([found[seed][0] for seed in seeds])
    gains = np.array([found[seed][1] for seed in seeds])
    result = _summary(seeds, -output / gains, 0.0, _cpu() - cpu)
    result.update({"output_offsets_v": [float(value) for value in output],
                   "output_sigma_v": float(np.std(output, ddof=1)),
                   "gains": [float(value) for value in gains],
                   "method": "transient" if "transient" in methods else "op"})
    return result


# ============================================================================
# Common helpers
# ============================================================================

def _check_inputs(header_path, netlist_path, seeds, workers):
    for label, path in (("header", header_path), ("netlist", netlist_path)):
        if not Path(path).is_file():
            raise MismatchError(f"no {label} file at {path}")
    seeds = list(seeds)
    if len(seeds) < 2:
        raise MismatchError("a standard deviation needs at least two seeds")
    if any(isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0 for seed in seeds):
        raise MismatchError(f"seeds must be non-negative integers, got {seeds}")
    if len(set(seeds)) != len(seeds):
        raise MismatchError("a seed is given twice")
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise MismatchError(f"workers must be a positive integer, got {workers!r}")
    return seeds


def _groups(seeds, workers):
    count = min(workers, len(seeds))
    return [seeds[index::count] for index in range(count)]


def _cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def _summary(seeds, offsets, resolution, cpu):
    if len(offsets) < 2:
        raise MismatchError("a standard deviation needs at least two seeds")
    if not np.all(np.isfinite(offsets)):
        raise MismatchError("an offset is not a finite number")
    sigma = float(np.std(offsets, ddof=1))
    return {"seeds": list(seeds),
            "offsets_v": [float(value) for value in offsets],
            "mean_v": float(np.mean(offsets)),
            "sigma_v": sigma,
            "three_sigma_mv": 3e3 * sigma,
            "resolution_v": resolution,
            "cpu_s": cpu}


def seed_spread(found, seeds):
    """Mean, sample sigma and 3 sigma of one figure over a fixed seed list.

    found maps each seed to its figure. A seed that is missing or not a
    finite number fails the whole loop, because dropping it would shrink
    the spread."""
    seeds = list(seeds)
    if len(seeds) < 2:
        raise MismatchError("a standard deviation needs at least two seeds")
    missing = [seed for seed in seeds if seed not in found]
    if missing:
        raise MismatchError(f"no figure for seed {', '.join(str(seed) for seed in missing)}")
    extra = sorted(set(found) - set(seeds))
    if extra:
        raise MismatchError(f"figures for seeds outside the list: {extra}")
    values = np.array([found[seed] for seed in seeds], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MismatchError("a figure is not a finite number")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    return {"mean": mean, "sigma": sigma, "three_sigma": 3 * sigma,
            "worst": abs(mean) + 3 * sigma, "values": [float(value) for value in values]}
