from model import analysis, oscillator

COVERAGE_RATIOS = (10, 20)


def log(text):
    print(f"# {text}", flush=True)


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def judge_states(params, sweep, table=None):
    """Loop figures of every state the logic reached (analysis.states), printed one a line. The worst over the
    states at the table's supply are the bench's figures; those over the writes after a supply move from one
    end of the range to the other follow under names of their own, moved_*. Returns the rows."""
    rows = []
    for state in analysis.states(sweep):
        row = analysis.analyse_state(params, state)
        rows.append(row)
        band = row["band"]
        source = ""
        if table is not None:
            measured = all(entry["measured"] for entry in table if entry["band"] == band)
            source = f" ({'measured curve' if measured else 'band 8 shape'})"
        log(f"{row['name']}: band {band}, icp_code {row['icp_code']}, Kvco {row['kvco'] / 1e9:.2f} GHz/V{source}, "
            f"Icp {row['icp'] * 1e6:.2f} uA, lock point {row['lock_phase'] * 1e12:.1f} ps, detector slope "
            f"{-100 * row['detector_slope'] / row['icp']:.1f}% of Icp, crossover {row['crossover'] / 1e6:.2f} MHz, "
            f"bandwidth {row['bandwidth'] / 1e6:.2f} MHz, margin {row['phase_margin']:.1f} deg, "
            f"vctrl {row['vctrl']:.4f} V (logic bench {state['vctrl']:.4f} V)")
    here = [row for row in rows if row.get("vdd") is None]
    if not here:
        raise analysis.AnalysisError("the logic reached no state without fail")
    show_worst(params, here, "")
    moved = [row for row in rows if row.get("vdd") is not None]
    if moved:
        log(f"after a supply move over the whole range, {len(moved)} states:")
        show_worst(params, moved, "moved_")
    show_estimate(params, rows)
    return rows


def show_estimate(params, rows):
    """The trim's gain estimate against the table at the lock point, worst each way over every state whose
    code is not clamped."""
    errors = analysis.estimate_errors(rows, params["taps"][1] - params["taps"][0])
    if not errors:
        raise analysis.AnalysisError("every state's code is clamped, so no gain estimate can be judged")
    low, high = min(errors, key=errors.get), max(errors, key=errors.get)
    show("gain_estimate_error_min_pct", 100 * errors[low])
    show("gain_estimate_error_max_pct", 100 * errors[high])
    log(f"gain estimate against the table at the lock point over {len(errors)} states: lowest at {low}, "
        f"highest at {high}")


def show_worst(params, rows, prefix):
    narrowest = analysis.worst(rows, "bandwidth")
    widest = analysis.worst(rows, "bandwidth", lowest=False)
    flattest = analysis.worst(rows, "phase_margin")
    show(f"{prefix}bw_min_mhz", narrowest["bandwidth"] / 1e6)
    show(f"{prefix}bw_max_mhz", widest["bandwidth"] / 1e6)
    show(f"{prefix}pm_min_deg", flattest["phase_margin"])
    log(f"narrowest: {narrowest['name']}, widest: {widest['name']}, least margin: {flattest['name']}")
    for name, value in analysis.code_figures(rows).items():
        print(f"{prefix}{name} = {value}", flush=True)


def analyse(result, picked_currents):
    """Print the loop figures of every state that the logic reached, the relock times and the checks against
    the coverage analysis. picked_currents(codes) gives {code: Icp in A} measured at the codes that the logic
    picked. Returns the rows, one a state, and the states where the logic set fail."""
    params, sweep, table = result["params"], result["sweep"], result["table"]

    # DETECTOR AT THE MEASURED CODES
    for code in analysis.DETECTOR_CODES:
        lock_phase, slope = analysis.lock_point_at(params, code)
        show(f"pfd_lock_phase_code{code}_ps", lock_phase * 1e12)
        show(f"pfd_slope_code{code}_pct", -100 * slope / params["icp_code"][code])
        show(f"icp_code{code}_ua", params["icp_code"][code] * 1e6)
    show("osc_supply_sens", params["osc_supply_sens"])

    # PUMP CURRENT AT THE CODES PICKED
    picked = sorted({state["icp_code"] for state in analysis.states(sweep)})
    exact = picked_currents(picked)
    for code, current in exact.items():
        log(f"icp_code {code}: {current * 1e6:.3f} uA measured, {params['icp_code'][code] * 1e6:.3f} uA in the table")
    params = {**params, "icp_code": [exact.get(code, current) for code, current in enumerate(params["icp_code"])]}

    # STATES
    failed = analysis.failed_states(sweep)
    for name in failed:
        log(f"{name}: the logic set fail")
    rows = judge_states(params, sweep, table)

    # RELOCK
    for direction in ("up", "down"):
        fields = sweep["relock"][direction]
        show(f"relock_{direction}_us", analysis.relock_us(fields))
        show(f"search_{direction}_us", fields["search_us"])
        if fields["fail"]:
            failed.append(f"relock {direction}")

    # BANDS AGAINST COVERAGE
    ranges = {band: oscillator.band_range(table, band) for band in sorted({row["band"] for row in table})}
    agree = True
    for ratio in COVERAGE_RATIOS:
        band = sweep["picks"][ratio]["band"]
        best, margin = oscillator.best_band(ranges, ratio * analysis.REFERENCE_HZ)
        show(f"band_n{ratio}", band)
        show(f"coverage_band_n{ratio}", best)
        agree &= band == best
    show("bands_agree", int(agree))

    return rows, failed
