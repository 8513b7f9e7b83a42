import argparse
import sys

from benches import calibration
from model import loop


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Loop figures of every state the control logic reaches.")
    parser.add_argument("--no-moves", dest="moves", action="store_false",
                        help="leave out the writes after a supply move, for a run at a supply crossing")
    options = parser.parse_args(arguments)
    _, failed = loop.analyse(calibration.calibrate(moves=options.moves), calibration.picked_currents)
    if failed:
        raise calibration.CalibrationError(f"the logic set fail at {', '.join(map(str, failed))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except calibration.ERRORS as error:
        sys.exit(f"model: {error}")
