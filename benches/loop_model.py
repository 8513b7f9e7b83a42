import sys

from benches import calibration
from model import loop


def main():
    _, failed = loop.analyse(calibration.calibrate(moves=True), calibration.picked_currents)
    if failed:
        raise calibration.CalibrationError(f"the logic set fail at {', '.join(map(str, failed))}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except calibration.ERRORS as error:
        sys.exit(f"model: {error}")
