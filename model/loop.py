import sys

from model import measure, spice, transistor_loop


def main(mode):
    return transistor_loop.main(mode)


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop"):
        sys.exit("usage: loop.py model|loop")
    try:
        sys.exit(main(sys.argv[1]))
    except (spice.SimulationError, measure.MeasureError) as error:
        sys.exit(f"loop: {error}")
