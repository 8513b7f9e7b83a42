import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from model import measure, spice

POINTS = 9
GROUPS = {  # group: (pump side, first unit, drain net, source net)
    "sink": ("up", "nsink001", "sink_node", "sink_tail"),
    "feed": ("up", "nfeed001", "pdiode", "feed_tail"),
    "pdiode": ("dn", "npdio001", "pdiode", "pdio_tail"),
    "source": ("dn", "nsrc001", "source_node", "src_tail"),
}
CODE_BITS = 6
NOMINAL_CODE = 32
WINDOW_CODES = (0, NOMINAL_CODE, 63)  # the DAC's ends and middle
TABLE_CODES = (0, 8, 16, 24, 31, 32, 33, 40, 48, 56, 63)
BASE_UNITS = 17  # DAC units always on, so Icp follows BASE_UNITS + code


# DRIVE
# Every control reaches the blocks through a kit inverter, so each source carries the inverse level.

def driver(net, level):
    """A kit inverter driving net; level is True, False or a PWL list of (seconds, logic level)."""
    if level is True or level is False:
        source = "0" if level else "{vdd}"
    else:
        points = " ".join(f"{time:g} {{{'0' if high else 'vdd'}}}" for time, high in level)
        source = f"pwl({points})"
    return [f"V{net} {net}_in 0 {source}", f"X{net} 0 vdd {net}_in {net} INVx2_ASAP7_75t_R"]


def stage(name, out, up=False, dn=False, enable=True, power_down=False, code=NOMINAL_CODE,
          pump="pump", bias="bias"):
    """One bias and pump pair, with its own drivers, whose output reaches out through a 0 V meter."""
    lines = [f"* {name.upper()}"]
    lines += driver(f"{name}_up", up) + driver(f"{name}_dn", dn)
    lines += driver(f"{name}_en", enable) + driver(f"{name}_pd", power_down)
    bits = []
    for bit in range(CODE_BITS):
        bits.append(f"{name}_code{bit}")
        lines += driver(bits[-1], bool(code >> bit & 1))
    lines += [f"X{name}_bias vdd 0 {name}_pd {' '.join(bits)} {name}_iref {bias}",
              f"X{name}_pump vdd 0 {name}_up {name}_dn {name}_iref {name}_en {name}_out {pump}",
              f"Vm_{name} {name}_out {out} 0", ""]
    return lines


# POWER-UP
# Every deck starts with the supply ramping from 0 V and reads its figures from the transient, never from an
# operating point. The kit's FinFET cards need gmin stepping for any operating point of these cells, and at
# ff_cold its steps report singular matrices at the devices' internal nodes, which fail the run.

RAMP = 2e-9
SETTLED = 15e-9  # the bias has started and every current is steady by then
CHECK_BEFORE = 1e-9
EDGE = 20e-12
SUPPLY = ["Vdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})".format(RAMP=RAMP), ""]


def transient(name, title, body, stop, probes, max_step=50e-12, folder=None):
    """Run body from power-up to stop and return the probed columns."""
    folder = folder or spice.work_folder()
    control = [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(probes)}",
               f"tran 5p {stop:g} 0 {max_step:g} uic", f"wrdata {name}.txt {' '.join(probes)}", ".endc"]
    spice.run(name, title, "\n".join(body + control), folder=folder)
    return measure.read_wrdata(Path(folder) / f"{name}.txt")


def sample(columns, probe, time, floor=None):
    """The probe at time, which must have settled to 0.1% (or 10 pA, 0.1 mV, or the floor given) over the
    preceding CHECK_BEFORE."""
    trace = columns[probe]
    now = np.interp(time, columns["time"], trace)
    before = np.interp(time - CHECK_BEFORE, columns["time"], trace)
    floor = floor or (10e-12 if probe.startswith("i(") else 1e-4)
    if abs(now - before) > max(1e-3 * abs(now), floor):
        raise spice.SimulationError(f"{probe} had not settled at {time * 1e9:g} ns ({before:.6g} then {now:.6g})")
    return now


def current(columns, name):
    """Current out of the pump into the held node, from the meter's branch."""
    return columns[f"i(vm_{name})"]


# WINDOW

STEP = 16e-9  # the level correction settles with time constants near 3 ns
# Code 0 settles slowest: at ss devices and -40 C, and at ff with passives at 1.2, its DN current still
# moved by 0.2% a nanosecond at 15 ns, so the runs at several codes read their first point later.
LOW_CODE_SETTLED = 30e-9


def window():
    """UP and DN current over the window at the DAC's ends and middle, at mid-rail, and Vds - Vdsat of each
    group at both edges at the nominal and the top code."""
    shape = ["0 {mid_fraction}", f"{LOW_CODE_SETTLED:g} {{mid_fraction}}"]
    for index in range(POINTS):
        shape += [f"{LOW_CODE_SETTLED + index * STEP + EDGE:g} {index / (POINTS - 1):g}",
                  f"{LOW_CODE_SETTLED + (index + 1) * STEP:g} {index / (POINTS - 1):g}"]
    body = SUPPLY + [
        "* OUTPUT HELD AT MID-RAIL, THEN STEPPED ACROSS THE WINDOW",
        ".param mid_fraction = {(vdd/2 - window_lo)/(window_hi - window_lo)}",
        f"Vfraction fraction 0 pwl({' '.join(shape)})",
        "Bhold hold 0 v = {window_lo} + v(fraction)*({window_hi} - {window_lo})",
        "",
    ]
    copies = []
    for code in WINDOW_CODES:
        for side in ("up", "dn", "idle"):
            body += stage(f"{side}{code}", "hold", up=side == "up", dn=side == "dn", code=code)
            copies.append(f"{side}{code}")
    top = WINDOW_CODES[-1]
    probes = ["v(hold)"] + [f"i(vm_{copy})" for copy in copies]
    for code in (NOMINAL_CODE, top):
        for side, unit, drain, source in GROUPS.values():
            copy = f"x{side}{code}_pump"
            probes += [f"v({copy}.{drain})", f"v({copy}.{source})", f"@n.{copy}.{unit}[vdssat]"]
    columns = transient("window", "pump window: UP and DN current over the control window", body,
                        LOW_CODE_SETTLED + POINTS * STEP, probes)

    ends = [LOW_CODE_SETTLED + (index + 1) * STEP for index in range(POINTS)]
    held = np.array([sample(columns, "v(hold)", time) for time in ends])
    figures = {f"out_v_{index}": held[index] for index in range(POINTS)}
    shares = {}
    for code in WINDOW_CODES:
        # The idle current only corrects the switched currents, so it needs to settle to 0.1% of them.
        floor = 1e-3 * abs(sample(columns, f"i(vm_up{code})", LOW_CODE_SETTLED))

        def at(probe, time):
            return sample(columns, probe, time, floor if probe.startswith("i(vm_idle") else None)

        sweep = {side: np.array([at(f"i(vm_{side}{code})", time) for time in ends]) for side in ("up", "dn", "idle")}
        middle = {side: at(f"i(vm_{side}{code})", LOW_CODE_SETTLED) for side in ("up", "dn", "idle")}

        # UP sinks current from out. The idle copy carries the offset, which is no part of either switched current.
        up, dn = -(sweep["up"] - sweep["idle"]), sweep["dn"] - sweep["idle"]
        up_mid, dn_mid = -(middle["up"] - middle["idle"]), middle["dn"] - middle["idle"]
        if min(up_mid, dn_mid) <= 0 or min(up.min(), dn.min()) <= 0:
            raise spice.SimulationError(f"code {code}: UP or DN current has the wrong sign: check the pump's polarity")
        shares[code] = 100 * min(up.min() / up_mid, dn.min() / dn_mid)
        if code == NOMINAL_CODE:
            for index in range(POINTS):
                figures[f"up_ua_{index}"] = up[index] * 1e6
                figures[f"dn_ua_{index}"] = dn[index] * 1e6
            figures["up_mid_ua"] = up_mid * 1e6
            figures["dn_mid_ua"] = dn_mid * 1e6
            figures["idle_mid_na"] = middle["idle"] * 1e9
            figures["offset_min_pct"] = 100 * min(np.abs(sweep["idle"]) / ((up + dn) / 2))
            figures["mismatch_nominal_pct"] = 100 * abs(up_mid - dn_mid) / ((up_mid + dn_mid) / 2)
        else:
            figures[f"mismatch_code{code}_pct"] = 100 * abs(up_mid - dn_mid) / ((up_mid + dn_mid) / 2)
    for code in WINDOW_CODES:
        figures[f"window_current_min_code{code}_pct"] = shares[code]
    figures["window_current_min_pct"] = window_worst(shares)

    for code in (NOMINAL_CODE, top):
        for group, (side, unit, drain, source) in GROUPS.items():
            copy = f"x{side}{code}_pump"
            for edge, time in (("lo", ends[0]), ("hi", ends[-1])):
                vds = abs(sample(columns, f"v({copy}.{drain})", time) - sample(columns, f"v({copy}.{source})", time))
                margin = 1000 * (vds - abs(sample(columns, f"@n.{copy}.{unit}[vdssat]", time)))
                suffix = "" if code == NOMINAL_CODE else f"_code{code}"
                figures[f"vdsat_margin_{group}_{edge}{suffix}_mv"] = margin
    return figures


def window_worst(shares):
    """The least window current over the codes, {code: % of its mid-rail current}."""
    if not shares:
        raise spice.SimulationError("no code's window current was measured")
    return min(shares.values())


# TRIM CODES

def icp_table(folder, codes, supply=None, name="codes"):
    """{code: Icp in A} at mid-rail, the mean of the UP and DN currents, from a deck run in folder, at the
    corner's vdd or at supply volts. The offset adds to one and takes from the other, so it drops out of the
    mean."""
    codes = sorted(set(int(code) for code in codes))
    if not codes or codes[0] < 0 or codes[-1] >= 2 ** CODE_BITS:
        raise spice.SimulationError(f"trim codes must lie in 0..{2 ** CODE_BITS - 1}, not {codes}")
    body = SUPPLY + ["Vhold hold 0 {vdd/2}", ""]
    for code in codes:
        body += stage(f"up{code}", "hold", up=True, code=code)
        body += stage(f"dn{code}", "hold", dn=True, code=code)
    title = "pump codes: UP and DN current against the trim code"
    if supply is not None:
        body = at_supply(body, supply)
        title += f" at {supply:g} V"
    probes = [f"i(vm_{side}{code})" for code in codes for side in ("up", "dn")]
    columns = transient(name, title, body, LOW_CODE_SETTLED, probes, max_step=100e-12, folder=folder)
    table = {}
    for code in codes:
        up = -sample(columns, f"i(vm_up{code})", LOW_CODE_SETTLED)
        dn = sample(columns, f"i(vm_dn{code})", LOW_CODE_SETTLED)
        if min(up, dn) <= 0:
            raise spice.SimulationError(f"code {code}: UP {up:.3g} A and DN {dn:.3g} A")
        table[code] = (up + dn) / 2
    return table


def codes():
    """Icp at the codes that the calibration measures, the step around the nominal code, and the largest
    departure from a current that follows BASE_UNITS + code."""
    icp = icp_table(spice.work_folder(), TABLE_CODES)
    figures = {f"icp_code{code}_ua": icp[code] * 1e6 for code in TABLE_CODES}
    figures["icp_step_code32_pct"] = 100 * (icp[NOMINAL_CODE + 1] - icp[NOMINAL_CODE - 1]) / 2 / icp[NOMINAL_CODE]
    figures["icp_linearity_pct"] = linearity(icp)
    top = top_step(icp)
    if top is None:
        print("# Icp does not rise with the code around the nominal code, so the top step has no reference")
    else:
        figures["icp_top_step_pct"] = top
    return figures


# SUPPLY TRACKING
# The calibration holds (code + base) x |Kvco| x vdd / N, so the loop gain holds only if Icp follows vdd.
# These decks set their own supplies, the ends of the supply range, whatever vdd the corner gives the bench.

TRACKING_SUPPLIES = (0.665, 0.735)


def at_supply(body, volts):
    """The deck's lines with the supply, the drivers' levels and the held output taken from volts instead of
    the corner's vdd."""
    lines = [f".param supply = {volts:g}"]
    for line in body:
        line = line.replace("{vdd}", "{supply}").replace("{vdd/2}", "{supply/2}")
        if "{vdd" in line:
            raise spice.SimulationError(f"a deck line still reads the corner's vdd: {line}")
        lines.append(line)
    return lines


def tracking():
    """Icp at the DAC's ends and middle at both ends of the supply range, and how far Icp / vdd moves between
    them."""
    currents = {supply: icp_table(spice.work_folder(), WINDOW_CODES, supply, f"tracking_{supply * 1000:.0f}mv")
                for supply in TRACKING_SUPPLIES}
    figures = {f"icp_code{code}_vdd{supply * 1000:.0f}_ua": table[code] * 1e6
               for supply, table in currents.items() for code in WINDOW_CODES}
    figures["icp_vdd_tracking_pct"] = vdd_tracking(currents)
    return figures


def vdd_tracking(currents):
    """Largest |(Icp / vdd at the higher supply) / (Icp / vdd at the lower) - 1| over the codes, in %, from
    {supply in V: {code: Icp in A}} at exactly two supplies with the same codes."""
    supplies = list(currents)
    if len(supplies) != 2 or not all(isinstance(supply, (int, float)) and supply > 0 for supply in supplies):
        raise spice.SimulationError(f"tracking needs two positive supplies, not {supplies}")
    (low, low_table), (high, high_table) = sorted(currents.items())
    if not low_table or set(low_table) != set(high_table):
        raise spice.SimulationError(f"the codes differ between supplies: {sorted(low_table)} and {sorted(high_table)}")
    worst = 0.0
    for code in low_table:
        pair = (low_table[code], high_table[code])
        if not all(isinstance(value, (int, float)) and np.isfinite(value) and value > 0 for value in pair):
            raise spice.SimulationError(f"code {code}: Icp {pair} is not a positive current at both supplies")
        worst = max(worst, 100 * abs((pair[1] / high) / (pair[0] / low) - 1))
    return worst


def top_step(icp, low=56, high=63, around=(24, 40)):
    """Step per code between low and high as a share of the step per code across the codes around, in %, or
    None where Icp does not rise across them. A DAC out of headroom at its top reads well under 100."""
    missing = {low, high, *around} - set(icp)
    if missing:
        raise spice.SimulationError(f"the table lacks codes {sorted(missing)}")
    step = (icp[high] - icp[low]) / (high - low)
    middle = (icp[around[1]] - icp[around[0]]) / (around[1] - around[0])
    if middle <= 0:
        return None
    return 100 * step / middle


def linearity(icp):
    """Largest departure of {code: Icp} from Icp at the nominal code scaled by (BASE_UNITS + code), in % of
    the ideal current."""
    if NOMINAL_CODE not in icp:
        raise spice.SimulationError(f"the table lacks the nominal code {NOMINAL_CODE}")
    unit = icp[NOMINAL_CODE] / (BASE_UNITS + NOMINAL_CODE)
    return max(100 * abs(current / (unit * (BASE_UNITS + code)) - 1) for code, current in icp.items())


# ENABLE AND POWER-UP

GATE_STEPS = (  # (start after SETTLED, up, dn, pump_en)
    (0, False, True, False),
    (10e-9, True, False, False),
    (20e-9, True, False, True),
    (30e-9, False, True, True),
)
GATE_STEP = 10e-9
# The power-up copy holds pd high for PD_HOLD and then releases it.
PD_HOLD = 15e-9
RUN = 40e-9


def levels(column):
    """PWL points of one control over the gate sequence."""
    points, previous = [(0, GATE_STEPS[0][column + 1])], GATE_STEPS[0][column + 1]
    for start, *state in GATE_STEPS[1:]:
        high = state[column]
        if high != previous:
            points += [(SETTLED + start - EDGE, previous), (SETTLED + start, high)]
        previous = high
    return points


def average(time, signal, start, stop):
    return measure.net_charge(time, signal, start, stop) / (stop - start)


def enable(up_mid, dn_mid):
    """Output current with pump_en low and UP or DN high, its return when pump_en rises, and the time that the
    output current takes to settle after pd falls."""
    release = SETTLED + PD_HOLD
    body = SUPPLY + ["Vhold hold 0 {vdd/2}", ""]
    body += stage("gate", "hold", up=levels(0), dn=levels(1), enable=levels(2))
    body += stage("wake", "hold", up=True, power_down=[(0, False), (SETTLED, False), (SETTLED + EDGE, True),
                                                    (release - EDGE, True), (release, False)])
    # At 0.665 V a 20 ps step stopped this deck with "timestep too small" inside the UP driver as UP fell 30 ns
    # into the gate sequence, at tt and at ff devices and -40 C. Neither a start from a solved operating point
    # nor reltol 1e-4 passed at both, so the deck takes 10 ps steps at twice the run time.
    columns = transient("enable", "pump enable: gating by pump_en and power-up after pd", body, SETTLED + RUN,
                        ["i(vm_gate)", "i(vm_wake)"], max_step=10e-12)
    time = columns["time"]
    gate = columns["i(vm_gate)"]

    def settled(step):
        # the second half of each step
        start = SETTLED + GATE_STEPS[step][0]
        return average(time, gate, start + GATE_STEP / 2, start + GATE_STEP)

    disabled_dn = settled(0)
    disabled_up = settled(1)
    released_up = -settled(2)
    released_dn = settled(3)
    release_ok = abs(released_up / up_mid - 1) < 0.05 and abs(released_dn / dn_mid - 1) < 0.05

    wake = -columns["i(vm_wake)"]
    asleep = average(time, wake, release - PD_HOLD / 2, release)
    final = wake[-1]
    if final < 0.9 * up_mid:
        raise spice.SimulationError(f"the pump gives {final * 1e6:.2f} uA at the end of the power-up run")
    outside = np.nonzero((time > release) & (np.abs(wake - final) > 0.01 * final))[0]
    if not len(outside):
        raise spice.SimulationError("the pump current never left its final value after pd fell")
    if time[outside[-1]] > release + 0.75 * (SETTLED + RUN - release):
        raise spice.SimulationError("the pump current had not settled within the power-up run")
    settle = time[outside[-1] + 1] - release

    return {
        "disabled_dn_current_na": abs(disabled_dn) * 1e9,
        "disabled_up_current_na": abs(disabled_up) * 1e9,
        "disabled_current_na": max(abs(disabled_dn), abs(disabled_up)) * 1e9,
        "released_up_ua": released_up * 1e6,
        "released_dn_ua": released_dn * 1e6,
        "release_ok": int(release_ok),
        "pd_current_na": abs(asleep) * 1e9,
        "pd_settle_ns": settle * 1e9,
    }


# SHORT PULSES
# A 20 ps pulse on UP, then on DN, each from a kit inverter with 15 ps edges. The charge that each delivers,
# divided by the mid-rail current, is the pulse width that the pump acts on.

PULSE = 20e-12
PULSE_STARTS = (SETTLED + 1e-9, SETTLED + 2e-9)  # UP, DN
PULSE_WINDOW = 0.9e-9


def pulses(up_mid, dn_mid):
    body = SUPPLY + ["Vhold hold 0 {vdd/2}", ""]
    shapes = []
    for start in PULSE_STARTS:
        shapes.append([(0, False), (start, False), (start + 15e-12, True), (start + PULSE, True),
                       (start + PULSE + 15e-12, False)])
    body += stage("pulse", "hold", up=shapes[0], dn=shapes[1])
    columns = transient("pulses", "pump pulses: charge of a 20 ps UP and DN pulse", body,
                        PULSE_STARTS[1] + PULSE_WINDOW, ["i(vm_pulse)"], max_step=5e-12)
    time, flow = columns["time"], columns["i(vm_pulse)"]
    quiet = average(time, flow, PULSE_STARTS[0] - 0.6e-9, PULSE_STARTS[0] - 0.1e-9)  # the offset

    def charge(start):
        return measure.net_charge(time, flow, start - 0.1e-9, start + PULSE_WINDOW) - quiet * (PULSE_WINDOW + 0.1e-9)

    up, dn = -charge(PULSE_STARTS[0]), charge(PULSE_STARTS[1])
    return {"pulse20_up_fc": up * 1e15, "pulse20_dn_fc": dn * 1e15,
            "pulse20_up_ps": up / up_mid * 1e12, "pulse20_dn_ps": dn / dn_mid * 1e12}


# MISMATCH
# The copy carries a drawn delvtrand on every transistor of pump and bias. Its cells are renamed, because
# ngspice keeps the first definition of a subcircuit and the signed-off netlist comes first.

SUBCIRCUIT = re.compile(r"^\.subckt\s+(pump|bias)\b.*?^\.ends\s+\1\b[^\n]*$", re.IGNORECASE | re.MULTILINE | re.DOTALL)


def cells(text):
    found = {match.group(1).lower(): match.group(0) for match in SUBCIRCUIT.finditer(text)}
    if set(found) != {"pump", "bias"}:
        raise spice.SimulationError(f"the netlist holds {sorted(found)} of the cells pump and bias")
    return found["pump"], found["bias"]


def with_offsets(cell, rename, offsets):
    """The cell under a new name with delvtrand on each device line, drawn in order from offsets."""
    lines = cell.splitlines()
    head = lines[0].split()
    head[1] = rename
    lines[0] = " ".join(head)
    lines[-1] = f".ends {rename}"
    for index, line in enumerate(lines):
        if line[:1].lower() == "n":
            if "delvtrand" in line.lower():
                raise spice.SimulationError(f"{line.split()[0]} already carries delvtrand")
            lines[index] = f"{line} delvtrand={next(offsets):.6g}"
    return "\n".join(lines) + "\n"


def device_count(cell):
    return sum(1 for line in cell.splitlines() if line[:1].lower() == "n")


def mismatch_netlist(seed, sigma):
    pump, bias = cells(spice.environment_file("SIGNOFF_NETLIST").read_text())
    draws = np.random.default_rng(seed).normal(0.0, sigma, device_count(pump) + device_count(bias))
    offsets = iter(draws)
    path = spice.work_folder() / f"cells_seed{seed}.sp"
    path.write_text(with_offsets(pump, "pump_mismatch", offsets) + with_offsets(bias, "bias_mismatch", offsets))
    return path


def shifted_netlist(sigma):
    """Nominal cells but every sink unit shifted by one sigma, to show that delvtrand reaches the model."""
    pump, bias = cells(spice.environment_file("SIGNOFF_NETLIST").read_text())
    devices = [line.lower() for line in pump.splitlines() if line[:1].lower() == "n"]
    offsets = iter([sigma if line.startswith("nsink") else 0.0 for line in devices] + [0.0] * device_count(bias))
    path = spice.work_folder() / "cells_shifted.sp"
    path.write_text(with_offsets(pump, "pump_shifted", offsets) + with_offsets(bias, "bias_shifted", offsets))
    return path


def mismatch(seed, sigma, check=True):
    netlist = mismatch_netlist(seed, sigma)
    body = SUPPLY + [f'.include "{netlist}"', "Vhold hold 0 {vdd/2}", ""]
    body += stage("up", "hold", up=True, pump="pump_mismatch", bias="bias_mismatch")
    body += stage("dn", "hold", dn=True, pump="pump_mismatch", bias="bias_mismatch")
    body += stage("idle", "hold", pump="pump_mismatch", bias="bias_mismatch")
    names = ["up", "dn", "idle"]
    if check:
        body += [f'.include "{shifted_netlist(sigma)}"']
        body += stage("nominal", "hold", up=True)
        body += stage("shifted", "hold", up=True, pump="pump_shifted", bias="bias_shifted")
        names += ["nominal", "shifted"]
    columns = transient(f"mismatch_seed{seed}", f"pump mismatch: seed {seed}, {sigma * 1e3:g} mV sigma", body,
                        SETTLED, [f"i(vm_{name})" for name in names], max_step=100e-12)
    floor = 1e-3 * abs(sample(columns, "i(vm_up)", SETTLED))  # as in window()
    found = {name: sample(columns, f"i(vm_{name})", SETTLED, floor if name == "idle" else None) for name in names}
    up, dn = -(found["up"] - found["idle"]), found["dn"] - found["idle"]
    signed = 100 * (up - dn) / ((up + dn) / 2)
    figures = {"mismatch_pct": abs(signed), "mismatch_signed_pct": signed, "mismatch_up_ua": up * 1e6,
               "mismatch_dn_ua": dn * 1e6}
    if check:
        shift = 100 * abs(found["shifted"] / found["nominal"] - 1)
        if shift < 2:
            raise spice.SimulationError(f"one sigma of delvtrand on the sink moved its current by only {shift:.2f}%")
        figures["delvtrand_sink_shift_pct"] = shift
    return figures


# SEEDS

MISMATCH_LIMIT_PCT = 5  # the pump_mismatch row


def seed_summary(signed, seeds, limit=MISMATCH_LIMIT_PCT):
    """Spread of the signed mismatch {seed: %} over seeds 1..seeds, the seed of the largest |mismatch| (the
    lowest of a tie) and how many seeds lie over limit. Every seed needs a finite value."""
    expected = range(1, seeds + 1)
    missing = [seed for seed in expected if seed not in signed or not np.isfinite(signed[seed])]
    if missing:
        raise spice.SimulationError(f"no mismatch for seeds {missing}")
    if set(signed) - set(expected):
        raise spice.SimulationError(f"seeds {sorted(set(signed) - set(expected))} lie outside 1..{seeds}")
    if seeds < 2:
        raise spice.SimulationError("a spread needs two seeds or more")
    values = np.array([signed[seed] for seed in expected])
    worst = max(expected, key=lambda seed: (abs(signed[seed]), -seed))
    return {
        "mismatch_seeds": seeds,
        "mismatch_mean_pct": np.mean(values),
        "mismatch_sigma_pct": np.std(values, ddof=1),
        "mismatch_abs_sigma_pct": np.std(np.abs(values), ddof=1),
        "mismatch_max_pct": abs(signed[worst]),
        "mismatch_worst_seed": worst,
        "mismatch_over_limit_seeds": int(np.sum(np.abs(values) > limit)),
    }


def seed_table(signed, failures, seeds, header, limit=MISMATCH_LIMIT_PCT):
    """Lines of the seeds table: a row for every seed, marked pass, miss (over limit) or not measured, and a
    summary line, or the seeds that kept it from being given."""
    lines = [header, "seed,mismatch_signed_pct,mismatch_pct,result"]
    for seed in range(1, seeds + 1):
        value = signed.get(seed)
        if value is None or not np.isfinite(value):
            reason = failures.get(seed, "no value").replace(",", ";").replace("\n", " ")
            lines.append(f"{seed},,,not measured: {reason}")
        else:
            lines.append(f"{seed},{value:.4f},{abs(value):.4f},{'miss' if abs(value) > limit else 'pass'}")
    try:
        summary = seed_summary(signed, seeds, limit)
    except spice.SimulationError as error:
        lines.append(f"# no summary: {error}")
    else:
        lines.append(f"# {seeds} seeds: sigma {summary['mismatch_sigma_pct']:.3f}% (signed), "
                     f"{summary['mismatch_abs_sigma_pct']:.3f}% (of |mismatch|), mean "
                     f"{summary['mismatch_mean_pct']:.3f}%, worst seed {summary['mismatch_worst_seed']} at "
                     f"{summary['mismatch_max_pct']:.3f}%, {summary['mismatch_over_limit_seeds']} over {limit:g}%")
    return lines


# MAIN

def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, help="print the spread of mismatch_pct over seeds 1..SEEDS")
    arguments = parser.parse_args()

    if arguments.seeds:
        sigma = float(os.environ.get("SIGNOFF_SIGMA_MV", 20)) / 1000
        signed, failures = {}, {}
        for seed in range(1, arguments.seeds + 1):
            try:
                signed[seed] = mismatch(seed, sigma, check=seed == 1)["mismatch_signed_pct"]
            except (spice.SimulationError, measure.MeasureError) as error:
                failures[seed] = str(error)
                print(f"# seed {seed} not measured: {error}", flush=True)
                continue
            show({f"mismatch_seed{seed}_pct": signed[seed]})
        header = (f"# signoff sim signoff/isslo.toml pump_seeds --corner {spice.corner()}, run folder "
                  f"{os.path.relpath(spice.work_folder(), spice.ROOT)}")
        lines = seed_table(signed, failures, arguments.seeds, header)
        (spice.work_folder() / "pump_seeds.csv").write_text("\n".join(lines) + "\n")
        show({"device_sigma_mv": sigma * 1e3, **seed_summary(signed, arguments.seeds)})
        return

    if os.environ.get("SIGNOFF_MISMATCH_SEED"):
        seed = int(spice.corner_value("mismatch_seed"))
        sigma = spice.corner_value("sigma_mv") / 1000
        show(mismatch(seed, sigma))
        return

    figures = window()
    show(figures)
    show(codes())
    show(tracking())
    show(pulses(figures["up_mid_ua"] * 1e-6, figures["dn_mid_ua"] * 1e-6))
    show(enable(figures["up_mid_ua"] * 1e-6, figures["dn_mid_ua"] * 1e-6))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
