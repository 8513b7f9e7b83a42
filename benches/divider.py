import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model import measure, spice

CIRCUIT = Path(__file__).resolve().with_name("divider.sp")
RATIOS = list(range(10, 21))
JOBS = 3                        # ngspice runs side by side
STEPS_PER_CYCLE = 50
START = 0.3e-9                  # the ring starts within this

# After power-up the first two divider periods of ratio 20 hold 15 and 12 ring edges at tt, and every later one
# holds 20, so two periods are read after four. divider.sp alone, the full sweep, reads three after five and
# adds ratios 8 and 31.
SETTLE_PERIODS, PERIODS = 4, 2

# The clock run starts the ring and reads its period from the third to the ninth rising edge.
CLOCK_STOP = 3e-9
CLOCK_STEP, CLOCK_MOST = 1e-12, 2e-12
CLOCK_EDGES = (3, 9)

# EDGES
EDGE_LOW, EDGE_HIGH = 0.2, 0.8  # of vdd
EDGE_RATIO = 20


def log(text):
    print(f"# {text}", flush=True)


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


# DECKS

def circuit():
    """The circuit of divider.sp, without its title line and its own sweep."""
    lines = CIRCUIT.read_text().splitlines()
    if ".control" not in lines:
        raise spice.SimulationError(f"{CIRCUIT} has no .control line after its circuit")
    body = "\n".join(lines[1:lines.index(".control")])
    if "Xdiv " not in body:
        raise spice.SimulationError(f"{CIRCUIT} has no divider before its .control line")
    return body


def ratio_bits(ratio):
    return {f"bit{bit}": (ratio >> bit) & 1 for bit in range(5)}


def clock_deck(name):
    return "\n".join([
        circuit(),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {CLOCK_STEP:.1e} {CLOCK_STOP:.1e} 0 {CLOCK_MOST:.1e}",
        f"wrdata {name} v(tap)",
        ".endc",
    ])


def ratio_deck(name, ratios, clock_period, periods):
    """Each ratio from its own power-up, for periods divider periods and the ring's start."""
    step = clock_period / STEPS_PER_CYCLE
    lines = [circuit(), ".control", "set wr_singlescale", "set wr_vecnames"]
    for ratio in ratios:
        lines += [f"alterparam {bit} = {value}" for bit, value in ratio_bits(ratio).items()]
        stop = START + periods * ratio * clock_period
        lines += ["reset", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
                  f"wrdata {name}_{ratio} v(tap) v(div) v(clk_div)"]
    lines.append(".endc")
    return "\n".join(lines)


def groups(ratios, count):
    """Ratios dealt into count groups of about equal run length, longest first."""
    found = [[] for _ in range(min(count, len(ratios)))]
    for ratio in sorted(ratios, reverse=True):
        min(found, key=sum).append(ratio)
    return found


# MEASUREMENT

def clock_period(path, level):
    wave = measure.read_wrdata(path)
    rises = measure.crossings(wave["time"], wave["v(tap)"], level, "rise")
    first, last = CLOCK_EDGES
    if len(rises) < last:
        raise measure.MeasureError(f"{path}: {len(rises)} rising clock edges, {last} needed")
    return (rises[last - 1] - rises[first - 1]) / (last - first)


def count_ratio(clock_edges, divider_edges, ratio, settle, periods):
    """(worst count, delay) over divider periods settle to settle + periods: the ring edges in each period
    (begin, end], the count farthest from the ratio (the earlier on a tie), and the delay from the last ring
    edge before the first counted divider edge to that edge. A missing divider edge counts 0, as a wrong ratio."""
    clock_edges = measure.edge_list(clock_edges, "clock edges")
    divider_edges = measure.edge_list(divider_edges, "divider edges")
    if len(divider_edges) < settle + periods:
        return 0, None
    window = divider_edges[settle - 1:settle + periods]
    counts = [int(np.count_nonzero((clock_edges > begin) & (clock_edges <= end)))
              for begin, end in zip(window[:-1], window[1:])]
    worst = counts[0]
    for count in counts[1:]:
        if abs(count - ratio) > abs(worst - ratio):
            worst = count
    launch = clock_edges[clock_edges < window[0]]
    delay = window[0] - launch[-1] if len(launch) else None
    return worst, delay


def measure_ratio(path, ratio, level, settle, periods):
    wave = measure.read_wrdata(path)
    clock_edges = measure.crossings(wave["time"], wave["v(tap)"], level, "rise")
    divider_edges = measure.crossings(wave["time"], wave["v(div)"], level, "rise")
    return count_ratio(clock_edges, divider_edges, ratio, settle, periods)


def transition_times(time, signal, vdd, start):
    """(slowest rise, slowest fall) of the edges that end after start, 20 to 80% of vdd. Each edge runs from
    the last crossing of its first level before it reaches the second."""
    time, signal = measure.waveform(time, signal)
    slowest = []
    for edge, first, second in (("rise", EDGE_LOW, EDGE_HIGH), ("fall", EDGE_HIGH, EDGE_LOW)):
        begins = measure.crossings(time, signal, first * vdd, edge)
        ends = measure.crossings(time, signal, second * vdd, edge)
        spans = [end - begins[begins < end][-1] for end in ends[ends > start] if np.any(begins < end)]
        if not spans:
            raise measure.MeasureError(f"no whole {edge} after {start * 1e12:.1f} ps")
        slowest.append(max(spans))
    return tuple(slowest)


def pin_delay(divider_edges, pin_edges, start):
    """Longest time from a divider edge after start to the next pin edge."""
    divider_edges = measure.edge_list(divider_edges, "divider edges")
    pin_edges = measure.edge_list(pin_edges, "pin edges")
    divider_edges = divider_edges[divider_edges >= start]
    if len(divider_edges) == 0:
        raise measure.MeasureError(f"no divider edge after {start * 1e12:.1f} ps")
    delays = []
    for edge in divider_edges:
        later = pin_edges[pin_edges > edge]
        if len(later) == 0:
            raise measure.MeasureError(f"no pin edge after the divider edge at {edge * 1e12:.1f} ps")
        delays.append(later[0] - edge)
    return max(delays)


def measure_edges(path, vdd, settle):
    """Edges of the detector's input (div) and of the logic's (clk_div) from the settle-th divider edge on:
    the slowest rise and fall of each and the longest delay from div to clk_div, in s."""
    wave = measure.read_wrdata(path)
    time = measure.column(wave, "time")
    divider, pin = measure.column(wave, "v(div)"), measure.column(wave, "v(clk_div)")
    divider_edges = measure.crossings(time, divider, vdd / 2, "rise")
    if len(divider_edges) < settle:
        raise measure.MeasureError(f"{path}: {len(divider_edges)} divider edges, {settle} needed")
    start = divider_edges[settle - 1]
    return {"div": transition_times(time, divider, vdd, start),
            "clk_div": transition_times(time, pin, vdd, start),
            "delay": pin_delay(divider_edges, measure.crossings(time, pin, vdd / 2, "rise"), start)}


# MAIN

def main():
    started = time.monotonic()
    vdd = spice.corner_value("vdd")
    folder = spice.work_folder()
    level = vdd / 2
    settle, periods, ratios = SETTLE_PERIODS, PERIODS, RATIOS
    log(f"corner {spice.corner()}, ratios {ratios[0]} to {ratios[-1]}, {periods} periods read after {settle}")

    # CLOCK
    spice.run("clock", "divider bench: the oscillator at band 8 and the fast end of the window", clock_deck("clock"))
    period = clock_period(folder / "clock", level)
    print(f"clk_ghz = {1e-9 / period:.5f}")

    # RATIOS
    runs = groups(ratios, JOBS)
    for index, group in enumerate(runs, 1):
        for ratio in group:
            (folder / f"ratio_{ratio}").unlink(missing_ok=True)
    with ThreadPoolExecutor(JOBS) as pool:
        futures = [pool.submit(spice.run, f"ratios{index}",
                               f"divider bench: ratios {', '.join(map(str, group))} from power-up",
                               ratio_deck("ratio", group, period, settle + periods))
                   for index, group in enumerate(runs, 1)]
        for future in futures:
            future.result()

    errors = 0
    for ratio in ratios:
        worst, delay = measure_ratio(folder / f"ratio_{ratio}", ratio, level, settle, periods)
        print(f"ratio_{ratio}_measured = {worst}")
        if ratio == EDGE_RATIO:
            print(f"clk_to_div_ps = {delay * 1e12:.3f}" if delay is not None else "# clk_to_div_ps: no divider edge")
        errors += worst != ratio
    print(f"ratio_errors = {errors}")

    # EDGES
    log(f"edges at ratio {EDGE_RATIO}, {EDGE_LOW:.0%} to {EDGE_HIGH:.0%} of vdd, from divider period {settle} on")
    edges = measure_edges(folder / f"ratio_{EDGE_RATIO}", vdd, settle)
    for node in ("div", "clk_div"):
        rise, fall = edges[node]
        print(f"{node}_rise_ps = {rise * 1e12:.3f}")
        print(f"{node}_fall_ps = {fall * 1e12:.3f}")
    print(f"div_to_clk_div_ps = {edges['delay'] * 1e12:.3f}")

    log(f"ngspice: {cpu_minutes():.1f} CPU minutes, {(time.monotonic() - started) / 60:.1f} minutes of wall time, "
        f"at most {JOBS} runs side by side")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"divider: {error}")
