import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from benches import calibration, pfd as pfd_bench
from model import analysis, loop, spice

STATE_JOBS = 3  # lock states at once, as many as the calibration runs decks


def static_phase_error(rows):
    """The lock point on transistors at each state of analysis.lock_state_front, with vctrl held at the state's
    lock voltage on the tuning table, and the largest |lock point| over them."""
    front = analysis.lock_state_front(rows)
    folder = spice.work_folder() / "lock_states"

    def one(index, row):
        return pfd_bench.state_lock_point(folder / f"state{index}", row["icp_code"], row["vctrl"], row["tap"],
                                          row["lock_phase"])

    with ThreadPoolExecutor(STATE_JOBS) as pool, spice.stop_on_failure():
        found = list(pool.map(lambda item: one(*item), enumerate(front)))
    worst = None
    for index, (row, (lock, phases, _)) in enumerate(zip(front, found)):
        loop.log(f"lock point on transistors at {row['name']} (state{index}): band {row['band']}, icp_code "
                 f"{row['icp_code']}, vctrl {row['vctrl']:.4f} V, {lock * 1e12:.2f} ps; tables at mid-rail "
                 f"{row['lock_phase'] * 1e12:.2f} ps; grid {phases[0] * 1e12:.0f} to {phases[-1] * 1e12:.0f} ps")
        if worst is None or abs(lock) > abs(worst[1]):
            worst = (row, lock)
    loop.show("static_phase_error_states_ps", abs(worst[1]) * 1e12)
    loop.show("static_phase_error_states_judged", len(front))
    loop.log(f"largest static phase error at {worst[0]['name']}, of {len(front)} states with no other state at a "
             f"lower or equal code and a higher or equal vctrl; decks {spice.cpu_seconds(folder):.0f} CPU s")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Loop figures of every state the control logic reaches.")
    parser.add_argument("--no-moves", dest="moves", action="store_false",
                        help="leave out the writes after a supply move, for a run at a supply crossing")
    options = parser.parse_args(arguments)
    rows, failed = loop.analyse(calibration.calibrate(moves=options.moves), calibration.picked_currents)
    if failed:
        raise calibration.CalibrationError(f"the logic set fail at {', '.join(map(str, failed))}")
    static_phase_error(rows)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except calibration.ERRORS as error:
        sys.exit(f"model: {error}")
