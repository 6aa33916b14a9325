import math
import sys
from pathlib import Path

PERIOD = 250e-9
EDGE_MARGIN = 0.05   # periods either side of a whole period, inside which the synchroniser's flop decides

# SENSORS
# (high range, sensor capacitance in F), the 5 pF pin not included. The low range is accurate
# from the empty pin to 250 pF and the high range from 95 pF to 3995 pF, and the rest lie past
# those spans.
SENSORS = [
    (False, 0.0),
    (False, 10e-12),
    (False, 22e-12),
    (False, 47e-12),
    (False, 100e-12),
    (False, 150e-12),
    (False, 220e-12),
    (False, 250e-12),
    (False, 470e-12),
    (False, 820e-12),
    (False, 1e-9),
    (True, 95e-12),
    (True, 100e-12),
    (True, 220e-12),
    (True, 470e-12),
    (True, 1e-9),
    (True, 2.2e-9),
    (True, 3.3e-9),
    (True, 3.995e-9),
    (True, 6.8e-9),
    (True, 10e-9),

    # the high-range empty pin, 3 periods, the earliest trip that a sensor with the 5 pF pin gives
    (True, 0.0),

    # trips 0.06 period either side of 100 and 1000 periods, just outside the synchroniser's margin
    (False, 15.82e-12),
    (False, 15.846e-12),
    (True, 1661.57e-12),
    (True, 1661.77e-12),

    # trips 0.06 and 0.07 period either side of 4095 periods, the last count and the first overflow
    (False, 848.11e-12),
    (False, 848.14e-12),
    (True, 6819.9e-12),
    (True, 6820.1e-12),
]

HEADER = ("# written by antalon.trip_table from antalon.model at its nominal parameters\n"
          "# trip_ns is counted from the charge start, and neighbour is the other count accepted\n"
          "# where the trip lies within 0.05 period of a whole period (else it repeats count)\n"
          "# range capacitance_pf trip_ns count ovf neighbour\n")


def neighbour(time, count, overflow):
    """The other count that the synchroniser may return when the trip lies close to a falling edge.

    The first flop samples the latch on the falling edges, which lie at whole periods from the
    charge start, so a trip close to period n gives n - 1 or n.
    """
    position = time / PERIOD
    edge = round(position)
    if overflow or abs(position - edge) >= EDGE_MARGIN:
        return count
    if count == edge - 1:
        return edge
    if count == edge:
        return edge - 1
    return count


def rows(sensors, parameters, crossing_time, count_of):
    """(range, capacitance, trip time, count, overflow, neighbour) of every sensor on the model."""
    table = []
    for high_range, capacitance in sensors:
        time = crossing_time(parameters, capacitance, high_range)
        if not time > 0 or math.isinf(time):
            raise ValueError(f"the model gives a crossing time of {time} s at {capacitance:g} F")
        count, overflow = count_of(time)
        table.append((high_range, capacitance, time, int(count), bool(overflow), neighbour(time, int(count), bool(overflow))))
    return table


def line(row):
    high_range, capacitance, time, count, overflow, other = row
    return f"{'high' if high_range else 'low'} {capacitance * 1e12:g} {time * 1e9:.3f} {count} {int(overflow)} {other}"


def text(table):
    return HEADER + "".join(line(row) + "\n" for row in table)


def write(path, sensors=SENSORS):
    from antalon.model import count_of, crossing_time, nominal_parameters

    table = rows(sensors, nominal_parameters(), crossing_time, count_of)
    Path(path).write_text(text(table))
    return table


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m antalon.trip_table TABLE")
    write(sys.argv[1])
