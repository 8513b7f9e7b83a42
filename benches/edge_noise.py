from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from benches import pfd
from model import measure, spice
from model.edge_noise import EdgeNoiseError, circuit_nodes, edge_variance, onoise_to_psd, read_raw

CLOCK_PERIOD = 200e-12          # the ring at 5.0 GHz
RATIO = 20
NOISE_HZ = 1e9                  # above the flicker corner, below every internal pole
KICK_CHARGE = 0.02e-15
KICK_WIDTH = 1e-12
STEP = 0.5e-12
SPACING = 7.5e-12               # kick spacing through a switching window, LEAD + TAIL in six steps
LEAD = 24e-12                   # window start ahead of the anchor crossing
TAIL = 21e-12                   # window end after it, unless the measured edge comes first
BRIDGE = 15e-12                 # kick spacing between two windows of a dynamic node
STOP_AFTER = 10e-12             # kick runs end this long after the last measured edge
MAX_SHIFT = 2e-12               # a larger edge shift means the kick is not small
JOBS = 2
SEARCH_AFTER = 90               # clock periods from power-up before the divider edge that is kicked
SEARCH_PERIODS = 115            # length of the power-up run that finds that edge
CLOCK_RISE = 100e-12            # first rise of the clock input from power-up


# BLOCK DECKS
# Each block is run from power-up to a quiet moment before the measured edge, then restarted from that state
# with every node set by .ic, so each kick needs only a short transient.

class Block:
    def __init__(self, name, circuit, sources, settle_body, snapshot_time, window, nodes, edges):
        self.name = name
        self.circuit = circuit                  # lines without independent voltage sources
        self.sources = sources                  # restart sources, time zero at the snapshot
        self.settle_body = settle_body          # the whole circuit from power-up
        self.settle_step = 4e-12
        self.snapshot_time = snapshot_time
        self.window = window                    # restart run length
        self.nodes = nodes                      # {node: [(anchor node, "rise" or "fall")]}
        self.edges = edges                      # [(node, direction)], the measure is their time difference
        self.noise_circuit = circuit            # what the noise deck holds
        self.seeds = None                       # (code, phase error) of a pfd deck whose start point is solved first
        self.search = None                      # node whose first rise after SEARCH_AFTER sets the snapshot


def divider_block():
    vdd = "{vdd}"
    circuit = [
        "Xclk_drive 0 vdd clk_in tap INVx2_ASAP7_75t_R",
        "Cw_tap tap 0 {wire_ff*wire_scale*1f}",
        "Xdiv vdd 0 tap ratio0 ratio1 ratio2 ratio3 ratio4 div divider",
        "Xpfd_div 0 vdd div pfd_div INVx2_ASAP7_75t_R",
        "Xdiv_buffer vdd 0 div div_out div_buffer",
        "* The pin's wire and the logic's clock input, lumped: the buffer keeps them off div",
        "Cdiv_out div_out 0 {9.45f*wire_scale + 0.5f}",
        "Cw_div div 0 {wire_ff*wire_scale*1f}",
    ]
    ratio = [f"Vratio{bit} ratio{bit} 0 {vdd if RATIO >> bit & 1 else 0}" for bit in range(5)]
    edge, high = 20e-12, CLOCK_PERIOD / 2 - 20e-12

    # The clock input rises at 100 ps in every period and the divider clocks on its fall. The snapshot is
    # taken 10 ps before the clock rise that starts the first divider edge after SEARCH_AFTER periods. The
    # count after power-up differs by corner, so that edge is found by a power-up run first (the fifth edge,
    # 95 periods in, at tt).
    settle = ["Vsup vdd 0 pwl(0 0 50p {vdd})",
              f"Vclk clk_in 0 pulse(0 {vdd} {CLOCK_RISE:g} {edge:g} {edge:g} {high:g} {CLOCK_PERIOD:g})", *ratio]
    restart = ["Vsup vdd 0 {vdd}",
               f"Vclk clk_in 0 pulse(0 {vdd} 10p {edge:g} {edge:g} {high:g} {CLOCK_PERIOD:g})", *ratio]

    # EDGE PATH
    # The clock buffers, the first stage's end-of-cycle output stage and the output inverters. mod0_b floats
    # high from the precharge of mod_y until the clock edge, so its noise is sampled there too, and mod_y
    # floats from the clock edge on. mod_bn, the output stage's stack node, matters only while that clock
    # edge discharges mod0_b; its own last fall comes at the precharge, long before.
    nodes = {
        "xdiv.clk_b": [("xdiv.clk_b", "fall")],
        "xdiv.clk0": [("xdiv.clk0", "rise")],
        "xdiv.x0.mod_y": [("xdiv.clk0", "rise")],
        "xdiv.mod0_b": [("xdiv.x0.mod_y", "rise"), ("xdiv.mod0_b", "fall")],
        "xdiv.x0.mod_bn": [("xdiv.mod0_b", "fall")],
        "xdiv.mod0": [("xdiv.mod0", "rise")],
        "xdiv.div_b": [("xdiv.div_b", "fall")],
        "div": [("div", "rise")],
    }
    block = Block("divider", circuit, restart, circuit + settle, None, 240e-12, nodes, [("div", "rise")])
    block.search = "div"

    # At 4 ps the power-up run stops at ff_cold with "timestep too small" at the clock driver, always at the
    # same phase of the divided clock, so the divider's power-up runs take 2 ps.
    block.settle_step = 2e-12
    return block


def snapshot_before(rises, window):
    """Snapshot 10 ps ahead of the clock rise that starts the first of rises after SEARCH_AFTER periods."""
    rises = np.asarray(rises, dtype=float)
    rises = rises[rises > SEARCH_AFTER * CLOCK_PERIOD]
    if not len(rises):
        raise spice.SimulationError(f"no divider edge between {SEARCH_AFTER} and {SEARCH_PERIODS} clock periods")
    cycle = np.floor((rises[0] - CLOCK_RISE) / CLOCK_PERIOD)
    snapshot = CLOCK_RISE + cycle * CLOCK_PERIOD - 10e-12
    delay = rises[0] - snapshot

    # An edge more than a period after its clock would be paired with the next clock rise.
    if not CLOCK_PERIOD / 2 < delay < window - 20e-12:
        raise spice.SimulationError(f"the divider edge comes {delay * 1e12:.0f} ps after the snapshot")
    return float(snapshot)


def find_snapshot(block, folder):
    stop = SEARCH_PERIODS * CLOCK_PERIOD
    lines = block.settle_body + [".control", "set filetype=ascii",
                                 f"tran {block.settle_step:g} {stop:g} 0 {block.settle_step:g}",
                                 f"write {block.name}_search.raw v({block.search})", ".endc"]
    spice.run(f"{block.name}_search", f"edge noise: {block.name} edges from power-up", "\n".join(lines),
              folder=folder)
    wave = read_raw(Path(folder) / f"{block.name}_search.raw")
    level = spice.corner_value("vdd") / 2
    return snapshot_before(measure.crossings(wave["time"], wave[f"v({block.search})"], level, "rise"), block.window)


def pfd_block(error=-60e-12, code=pfd.NOMINAL_CODE):
    """The detector at the lock point with the pump as its load, DN's pulse measured."""
    if not error < 0:
        raise EdgeNoiseError(f"at a phase error of {error * 1e12:.1f} ps DN does not pulse")
    _, body = pfd.deck([error], code)
    body = body[:body.index(".control")]
    circuit = [line for line in body if not line.lower().startswith("v")]
    statics = [line for line in body if line.lower().startswith(("vsup ", "vset_high ", "vset_low ", "vhold "))]

    # The snapshot is taken 60 ps ahead of the second divider edge, one whole cycle after the first.
    div_edge = pfd.FIRST_EDGE + pfd.CYCLE + error
    snapshot = div_edge - 60e-12
    ref_at, div_at = pfd.FIRST_EDGE + pfd.CYCLE - snapshot, div_edge - snapshot
    restart = statics + [
        f"Vref ref_in 0 pwl(0 {{vdd}} {ref_at:g} {{vdd}} {ref_at + pfd.EDGE:g} 0)",
        f"Vdiv div_in 0 pwl(0 {{vdd}} {div_at:g} {{vdd}} {div_at + pfd.EDGE:g} 0)",
    ]

    # EDGE PATH
    # DN rises from the divider edge through the set gate, q and the DN gate, and falls from the reference
    # edge through the set gate, its inverter, qb and the DN gate. The inputs themselves stand for the
    # divider's output inverter and the reference buffer, which are counted elsewhere.
    nodes = {
        "xpfd.div_setb": [("xpfd.div_setb", "fall")],
        "xpfd.div_setb_s": [("xpfd.div_setb", "fall")],
        "xpfd.div_setb_u": [("xpfd.div_setb", "fall")],
        "xpfd.div_q": [("xpfd.div_setb", "fall"), ("xpfd.div_q", "rise")],
        "xpfd.dn_s": [("xpfd.dn_b", "fall")],
        "xpfd.ref_setb": [("xpfd.ref_setb", "fall")],
        "xpfd.ref_setb_s": [("xpfd.ref_setb", "fall")],
        "xpfd.ref_setb_u": [("xpfd.ref_setb", "fall")],
        "xpfd.ref_set": [("xpfd.ref_set", "rise")],
        "xpfd.ref_qb": [("xpfd.ref_set", "rise"), ("xpfd.ref_qb", "fall")],
        "xpfd.dn_b": [("xpfd.dn_b", "fall"), ("xpfd.dn_b", "rise")],
        "dn": [("dn", "rise"), ("dn", "fall")],
    }
    block = Block("pfd", circuit, restart, body, snapshot, 210e-12, nodes, [("dn", "rise"), ("dn", "fall")])

    # The noise deck holds the detector alone. With the pump and bias in it too, and every node held, ngspice
    # found no operating point, and up and dn are held anyway.
    block.noise_circuit = [line for line in circuit if line.split()[:1] == ["Xpfd"]
                           or line.split()[:1] and line.split()[0] in ("Cw_ref", "Cw_div", "Cw_up", "Cw_dn")]
    block.settle_step = 1e-12
    block.seeds = (code, error)
    return block


# RUNS

def kick_source(index, node):
    rise, end = f"{{tk{index}+{KICK_WIDTH / 2:g}}}", f"{{tk{index}+{KICK_WIDTH:g}}}"
    peak = f"{{on{index}*{2 * KICK_CHARGE / KICK_WIDTH:g}}}"
    return f"Ikick{index} 0 {node} pwl(0 0 {{tk{index}}} 0 {rise} {peak} {end} 0)"


def settle(block, folder):
    """Node voltages at the snapshot time, from power-up."""
    lines = list(block.settle_body)
    if block.seeds:
        code, error = block.seeds
        lines = pfd.nodesets(pfd.start_point(folder, f"{block.name}_start", [error], code)) + lines
    stop = block.snapshot_time
    lines += [".control", "set filetype=ascii",
              f"tran {block.settle_step:g} {stop:g} {stop - 2 * block.settle_step:g} {block.settle_step:g}",
              f"write {block.name}_settle.raw", ".endc"]
    spice.run(f"{block.name}_settle", f"edge noise: {block.name} from power-up to the snapshot", "\n".join(lines),
              folder=folder)
    nodes = circuit_nodes(read_raw(Path(folder) / f"{block.name}_settle.raw"))
    return {node: float(values[-1]) for node, values in nodes.items()}


def restart_lines(block, state):
    kicks = [kick_source(index, node) for index, node in enumerate(block.nodes)]
    parameters = " ".join(f"on{index}=0 tk{index}=0" for index in range(len(block.nodes)))
    fixed = {line.split()[1].lower() for line in block.sources}
    ics = [f".ic v({node})={value:.9g}" for node, value in sorted(state.items()) if node.lower() not in fixed]
    return block.circuit + block.sources + [f".param {parameters}"] + kicks + ics


def edge_measures(block, level, label):
    lines = []
    for number, (node, direction) in enumerate(block.edges):
        lines.append(f"meas tran edge{number} when v({node})={level:g} {direction}=1")
    value = "edge0" if len(block.edges) == 1 else "edge1 - edge0"
    return lines + [f"let {label} = {value}", f"print {label}"]


def baseline(block, state, folder, level):
    lines = restart_lines(block, state) + [
        ".control", "set filetype=ascii", f"tran {STEP / 2:g} {block.window:g} 0 {STEP:g}",
        f"write {block.name}_base.raw", *edge_measures(block, level, "base"), ".endc"]
    log = spice.run(f"{block.name}_base", f"edge noise: {block.name} restarted without kicks", "\n".join(lines),
                    folder=folder)
    return read_raw(Path(folder) / f"{block.name}_base.raw"), spice.values(log)["base"]


def kick_plan(block, wave, level):
    """[(node, time)] of every kick. Each anchor crossing opens a window from LEAD ahead of it to TAIL after
    it or to the next measured edge, whichever comes first, kicked every SPACING. Between two windows of one
    node the kicks are BRIDGE apart, counted from the first window's last kick."""
    time = wave["time"]
    measured = np.sort(np.concatenate([measure.crossings(time, wave[f"v({node})"], level, direction)
                                       for node, direction in block.edges]))
    if not len(measured):
        raise spice.SimulationError(f"{block.name}: no measured edge in the restarted run")
    last = measured[-1]
    plan = []
    for node, anchors in block.nodes.items():
        windows = []
        for anchor, direction in anchors:
            found = measure.crossings(time, wave[f"v({anchor})"], level, direction)
            found = found[found <= last]
            if not len(found):
                raise spice.SimulationError(f"{block.name}: {anchor} does not {direction} before the edge")
            centre = found[-1]
            windows.append((max(centre - LEAD, SPACING), min(centre + TAIL, measured[measured >= centre][0])))
        windows.sort()
        kicked = [np.arange(start, stop + SPACING / 2, SPACING) for start, stop in windows]
        times = {round(value, 15) for window in kicked for value in window}
        for first, (second, _) in zip(kicked[:-1], windows[1:]):
            times |= {round(value, 15) for value in np.arange(first[-1] + BRIDGE, second, BRIDGE)}
        plan += [(node, value) for value in sorted(times)]
    return plan


def kick_runs(block, state, plan, folder, level, stop):
    """Edge measure with each kick of the plan, in JOBS decks side by side, each run stopped at stop."""
    index_of = {node: index for index, node in enumerate(block.nodes)}
    parts = [list(enumerate(plan))[part::JOBS] for part in range(JOBS)]

    def one(number, part):
        lines = restart_lines(block, state) + [".control"]
        for kick, (node, at) in part:
            index = index_of[node]
            lines += [f"alterparam on{index}=1", f"alterparam tk{index}={at:.6g}", "reset",
                      f"tran {STEP / 2:g} {stop:.6g} 0 {STEP:g}", *edge_measures(block, level, f"kick{kick}"),
                      f"alterparam on{index}=0", "destroy all"]
        lines.append(".endc")
        log = spice.run(f"{block.name}_kicks{number}", f"edge noise: {block.name} kicks, part {number}",
                        "\n".join(lines), folder=folder)
        return spice.values(log)

    found = {}
    with ThreadPoolExecutor(JOBS) as pool, spice.stop_on_failure():
        for values in pool.map(lambda item: one(*item), enumerate(parts)):
            found.update(values)
    missing = [kick for kick in range(len(plan)) if f"kick{kick}" not in found]
    if missing:
        raise spice.SimulationError(f"{block.name}: {len(missing)} kicks printed no edge")
    return [found[f"kick{kick}"] for kick in range(len(plan))]


def deck_nodes(lines, names):
    """Those of names that the lines reach: their nets and the nodes inside their subcircuit instances."""
    nets = {word.lower() for line in lines if line.strip() and not line.startswith("*") for word in line.split()[1:]}
    instances = tuple(line.split()[0].lower() + "." for line in lines if line[:1] in "xX")
    return [name for name in names if name.lower() in nets or name.lower().startswith(instances)]


def noise_runs(block, wave, plan, folder):
    """Single-sided white noise current PSD into each kicked node at each kick time, every circuit node held
    at its restarted voltage."""
    time = wave["time"]

    # The kit cells' parasitic networks are solved, not held: a held pair of nodes across a few ohms of wire
    # would put that resistor's large thermal current into the node.
    cells = {line.split()[0].lower() + "." for line in block.circuit
             if line.strip() and line.split()[-1].upper().endswith("_ASAP7_75T_R")}
    nodes = {node: values for node, values in circuit_nodes(wave).items()
             if node in deck_nodes(block.noise_circuit, [node]) and not node.lower().startswith(tuple(cells))}
    holds = {node: f"vhold{index}" for index, node in enumerate(sorted(nodes))}
    missing = [node for node in block.nodes if node not in holds]
    if missing:
        raise spice.SimulationError(f"{block.name}: no voltage for {missing}")
    lines = list(block.noise_circuit)
    lines += [f"{holds[node]} {node} 0 dc 0" for node in sorted(nodes)]
    lines += [f"Hsense{index} sense{index} 0 {holds[node]} 1" for index, node in enumerate(block.nodes)]
    lines += ["Vnoise_in noise_in 0 dc 0 ac 1", "Rnoise_in noise_in 0 1g", ".control"]
    index_of = {node: index for index, node in enumerate(block.nodes)}
    for at in sorted({at for _, at in plan}):
        lines += [f"alter @{holds[node]}[dc] = {np.interp(at, time, values):.9g}" for node, values in sorted(nodes.items())]
        for kick, (node, when) in enumerate(plan):
            if when != at:
                continue
            lines += [f"noise v(sense{index_of[node]}) vnoise_in lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
                      f"let density{kick} = onoise_spectrum", f"print density{kick}", "destroy all"]
    lines.append(".endc")
    log = spice.run(f"{block.name}_noise", f"edge noise: {block.name} noise at the kick times", "\n".join(lines),
                    folder=folder)
    values = spice.values(log)
    missing = [kick for kick in range(len(plan)) if f"density{kick}" not in values]
    if missing:
        raise spice.SimulationError(f"{block.name}: {len(missing)} noise points printed nothing")
    return [onoise_to_psd(values[f"density{kick}"]) for kick in range(len(plan))]


def block_variance(block, folder):
    """Variance in s^2 of the block's measured edge or pulse, with each node's sigma in s and the share of
    its peak sensitivity left at the start of its first window."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    level = spice.corner_value("vdd") / 2
    if block.search:
        block.snapshot_time = find_snapshot(block, folder)
    state = settle(block, folder)
    wave, base = baseline(block, state, folder, level)
    plan = kick_plan(block, wave, level)
    last = max(measure.crossings(wave["time"], wave[f"v({node})"], level, direction)[-1]
               for node, direction in block.edges)
    measured = kick_runs(block, state, plan, folder, level, last + STOP_AFTER)
    shifts = np.array(measured) - base
    if np.any(np.abs(shifts) > MAX_SHIFT):
        raise spice.SimulationError(f"{block.name}: a kick moved the edge by {np.max(np.abs(shifts)) * 1e12:.3g} ps")
    densities = noise_runs(block, wave, plan, folder)

    # PER NODE
    sigmas, starts, table = {}, {}, ["node time_s sensitivity_s_per_c density_a2_per_hz"]
    variance = 0.0
    for node in block.nodes:
        rows = sorted((at, shift / KICK_CHARGE, density)
                      for (name, at), shift, density in zip(plan, shifts, densities) if name == node)
        times, sensitivity, density = (np.array(values) for values in zip(*rows))
        share = edge_variance(times, sensitivity, density)
        variance += share
        sigmas[node] = float(np.sqrt(share))
        starts[node] = float(abs(sensitivity[0]) / np.max(np.abs(sensitivity))) if np.any(sensitivity) else 0.0
        table += [f"{node} {at:.6e} {value:.6e} {power:.6e}" for at, value, power in rows]
    (folder / f"{block.name}_sensitivity.txt").write_text("\n".join(table) + "\n")
    return {"variance": variance, "sigma_s": float(np.sqrt(variance)), "nodes": sigmas, "window_start": starts,
            "kicks": len(plan)}


def edge_noise(folder, code, lock_phase):
    """Random time error of the divider's output edge and of the detector's DN pulse at the lock point, at the
    corner signoff sets. Both repeat once a reference cycle."""
    folder = Path(folder)
    divider = block_variance(divider_block(), folder / "divider")
    detector = block_variance(pfd_block(lock_phase, code), folder / "pfd")
    return {"divider": divider, "detector": detector}
