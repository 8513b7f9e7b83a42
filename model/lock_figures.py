import numpy as np

from model import measure

REFERENCE_HZ = 250e6
DETREND_DEGREE = 2              # a slow drift of the loop over the window is not a spur
PERIOD_SPREAD = 0.2             # an edge train whose periods stray this far from their mean is not one clock


# REFERENCE SPUR
# Narrowband phase modulation of peak beta radians puts a sideband of beta/2 of the carrier on either side of
# it, so each figure below is 20 log10(beta/2) for the phase's component at the reference frequency.

def sideband_dbc(beta):
    if not np.isfinite(beta) or beta < 0:
        raise measure.MeasureError(f"phase modulation of {beta} rad")
    return float(20 * np.log10(beta / 2)) if beta > 0 else float("-inf")


def edge_deviation(edges):
    """Each edge's time less a smooth grid fitted through the train (a polynomial in the edge count, so a
    slow drift of the frequency goes with the grid), and the grid's mean period."""
    edges = measure.edge_list(edges, "output edges")
    if len(edges) < DETREND_DEGREE + 3:
        raise measure.MeasureError(f"{len(edges)} output edges are too few for a phase")
    periods = np.diff(edges)
    period = float(np.mean(periods))
    if not period > 0 or np.max(np.abs(periods - period)) > PERIOD_SPREAD * period:
        raise measure.MeasureError("the output edges are not one steady clock")
    count = np.arange(len(edges))
    fit = np.polynomial.polynomial.Polynomial.fit(count, edges, DETREND_DEGREE)
    return edges - fit(count), period


def spur_from_edges(edges, ratio):
    """Reference spur in dBc from the output's rising edges over whole reference cycles: ratio edges a cycle,
    the train cut to a whole number of cycles. The edges sample the phase once an output period, so the
    reference frequency lies at 1/ratio of the sample rate."""
    edges = measure.edge_list(edges, "output edges")
    if ratio < 2:
        raise measure.MeasureError(f"ratio {ratio}")
    cycles = len(edges) // ratio
    if cycles < 2:
        raise measure.MeasureError(f"{len(edges)} output edges hold under two reference cycles at ratio {ratio}")
    deviation, period = edge_deviation(edges[:cycles * ratio])
    phase = 2 * np.pi * deviation / period
    count = np.arange(len(phase))
    component = 2 / len(phase) * np.sum(phase * np.exp(-2j * np.pi * count / ratio))
    return sideband_dbc(abs(component))


def control_ripple(time, vctrl, start, cycles, reference_hz=REFERENCE_HZ):
    """Peak amplitude of vctrl's component at the reference frequency over `cycles` whole reference cycles
    from start, by the trapezoidal Fourier integral on the simulator's own time points."""
    time, vctrl = measure.waveform(time, vctrl)
    if cycles < 1:
        raise measure.MeasureError(f"cycles must be at least 1, not {cycles}")
    stop = start + cycles / reference_hz
    if start < time[0] or stop > time[-1]:
        raise measure.MeasureError(f"the window [{start}, {stop}] leaves the record [{time[0]}, {time[-1]}]")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, vctrl)
    # The loop's slow drift over the window would leak into the component, so it is taken out first.
    span = (points - start) / (stop - start)
    values = values - np.polynomial.polynomial.Polynomial.fit(span, values, DETREND_DEGREE)(span)
    turn = np.exp(-2j * np.pi * reference_hz * points)
    product = values * turn
    integral = np.sum(np.diff(points) * (product[1:] + product[:-1]) / 2)
    return float(2 * abs(integral) / (stop - start))


def spur_from_control(time, vctrl, start, cycles, kvco, reference_hz=REFERENCE_HZ):
    """Reference spur in dBc from vctrl's ripple: a ripple of V at the reference frequency moves the output
    frequency by |Kvco| V, a phase modulation of |Kvco| V / f_ref radians."""
    if not np.isfinite(kvco) or kvco == 0:
        raise measure.MeasureError(f"oscillator gain {kvco} Hz/V")
    ripple = control_ripple(time, vctrl, start, cycles, reference_hz)
    return sideband_dbc(abs(kvco) * ripple / reference_hz)


# POWER

def supply_power(time, current, supply, start, cycles, reference_hz=REFERENCE_HZ):
    """Mean power that a voltage source delivers over `cycles` whole reference cycles from start. ngspice
    gives a source's current into its positive terminal, so a supply that delivers power reads negative."""
    if cycles < 1:
        raise measure.MeasureError(f"cycles must be at least 1, not {cycles}")
    if not supply > 0:
        raise measure.MeasureError(f"supply of {supply} V")
    span = cycles / reference_hz
    power = -supply * measure.net_charge(time, current, start, start + span) / span
    if not power > 0:
        raise measure.MeasureError(f"the supply takes in {-power * 1e3:.3f} mW over the window")
    return power


def power_ratio_pct(low_rate, high_rate):
    """Power at the low rate as a share of power at the high rate."""
    if not low_rate > 0 or not high_rate > 0:
        raise measure.MeasureError(f"powers of {low_rate} and {high_rate} W")
    return 100 * low_rate / high_rate


# STEP RESPONSES

def cycle_errors_after(ref_edges, div_edges, step, cycles):
    """Phase errors (divider edge less reference edge) of the first `cycles` reference edges after step."""
    ref_edges = measure.edge_list(ref_edges, "reference edges")
    after = ref_edges[ref_edges > step][:cycles]
    if len(after) < max(cycles, 2):
        raise measure.MeasureError(f"{len(after)} reference edges after the step where {cycles} are needed")
    return measure.phase_errors(after, div_edges)


def baseline(ref_edges, div_edges, step, cycles):
    """Mean phase error over the `cycles` reference edges before step."""
    ref_edges = measure.edge_list(ref_edges, "reference edges")
    before = ref_edges[ref_edges < step][-cycles:]
    if len(before) < max(cycles, 2):
        raise measure.MeasureError(f"{len(before)} reference edges before the step where {cycles} are needed")
    return float(np.mean(measure.phase_errors(before, div_edges)))


def step_response(ref_edges, div_edges, step, cycles, locked_error):
    """Phase error of each of the `cycles` reference cycles after the step, less the locked error."""
    if not np.isfinite(locked_error):
        raise measure.MeasureError(f"locked phase error {locked_error}")
    return cycle_errors_after(ref_edges, div_edges, step, cycles) - locked_error


def paired_step_response(leading, lagging):
    """The response to a step of +d from two runs that start from one state with steps of +d and -d: half
    their difference, cycle by cycle. What both runs share, such as the start of the deck itself, cancels."""
    leading = measure.series(leading, "leading run's phase errors")
    lagging = measure.series(lagging, "lagging run's phase errors")
    if len(leading) != len(lagging) or len(leading) == 0:
        raise measure.MeasureError(f"{len(leading)} and {len(lagging)} phase errors in the two runs")
    return (leading - lagging) / 2


def shared_drift(leading, lagging):
    """Change of the two runs' mean phase error from their first cycle to their last. Equal and opposite steps
    cancel in the mean, so what is left is the drift that both runs share."""
    leading = measure.series(leading, "leading run's phase errors")
    lagging = measure.series(lagging, "lagging run's phase errors")
    if len(leading) != len(lagging) or len(leading) < 2:
        raise measure.MeasureError(f"{len(leading)} and {len(lagging)} phase errors in the two runs")
    shared = (leading + lagging) / 2
    return float(shared[-1] - shared[0])


def larger(first, second):
    """The larger of two error figures; a missing or NaN one fails."""
    values = measure.series([first, second], "error figures")
    return float(np.max(values))


def farther_gain(first, second):
    """Of two loop-gain ratios, the one farther from 1 on a log scale; a missing, NaN or non-positive one fails."""
    values = measure.series([first, second], "loop-gain ratios")
    if np.any(values <= 0):
        raise measure.MeasureError(f"loop-gain ratios {first} and {second}")
    return float(values[np.argmax(np.abs(np.log(values)))])
