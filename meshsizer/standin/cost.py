"""Clocks reached, the stop and the cost per clock of one ngspice transient, read from its log."""

import re

STOP = re.compile(r"Timestep too small; time = ([0-9.e+-]+).*?trouble with node \"([^\"]+)\"", re.S)


class LogError(RuntimeError):
    pass


def value(log, name):
    match = re.search(rf"{name}(?: \(seconds\))?\s*=\s*([0-9.e+-]+)", log)
    return float(match.group(1)) if match else None


def figures(log, period, clocks_run):
    """Cost per clock over the clocks that ran, and the node and clock where the run stopped, if it did.

    A log that neither stops nor reports its run totals did not finish, and raises LogError.
    """
    stop = STOP.search(log.replace("\r", "\n"))
    reached = float(stop.group(1)) / period if stop else clocks_run
    # ngspice counts an aborted transient twice in its transient totals, so the run totals are used
    seconds = value(log, "Total analysis time")
    iterations = value(log, "Total iterations")
    if not stop and (seconds is None or iterations is None):
        raise LogError("the log neither stops nor reports the run's totals: the run did not finish")
    found = {
        "clocks_reached": reached,
        "stopped_at_node": stop.group(2) if stop else None,
        "operating_point_gmin_stepping": "gmin stepping" in log,
        "operating_point_source_stepping": "source stepping" in log.lower(),
    }
    if seconds and iterations and reached > 0:
        found.update({
            "seconds_per_clock": seconds / reached,
            "iterations_per_clock": iterations / reached,
            "points_per_clock": value(log, "Accepted timepoints") / reached,
            "rejected_per_clock": value(log, "Rejected timepoints") / reached,
            "ms_per_iteration": 1e3 * seconds / iterations,
        })
    return found
