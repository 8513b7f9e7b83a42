"""Loop figures of every state in a logic sweep run on a parameter file, with the table's pump currents.
The model bench measures the currents of the codes picked instead; this reads a sweep run by hand:

    build/logic/Vtb_isslo +params=tests/cases/params_tt.txt +case=sweep +moves > build/sweep_tt.log
    .venv/bin/python -m model.states tests/cases/params_tt.txt build/sweep_tt.log
"""
import argparse
import sys
from pathlib import Path

from model import analysis, loop, params as parameter_file


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("params", type=Path)
    parser.add_argument("sweep", type=Path)
    options = parser.parse_args(arguments)
    try:
        params = parameter_file.read(options.params)
        if not options.sweep.is_file():
            raise analysis.SweepError(f"{options.sweep}: no such file")
        sweep = analysis.parse_sweep(options.sweep.read_text(errors="replace"))
        for name in analysis.failed_states(sweep):
            loop.log(f"{name}: the logic set fail")
        loop.judge_states(params, sweep)
        for direction in ("up", "down"):
            loop.show(f"relock_{direction}_us", analysis.relock_us(sweep["relock"][direction]))
    except (parameter_file.ParamsError, analysis.SweepError, analysis.AnalysisError) as error:
        sys.exit(f"states: {error}")
    return 1 if analysis.failed_states(sweep) else 0


if __name__ == "__main__":
    sys.exit(main())
