"""Figures of the rf_start bench: release and VREG after a -6 dBm carrier
arrives on an empty store."""

from measure.data import run
from measure import rf_step


def main(argv):
    rf_step.main(argv, "rf_start", rf_step.start_up)


if __name__ == "__main__":
    run("measure.rf_start", main)
