import math
import sys
from pathlib import Path

PERIOD = 250e-9
HALF_PERIOD_MARGIN = 0.05   # periods, inside which the synchroniser's flop decides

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

    # trips 0.44 and 0.56 period past a whole period, either side of the half period
    (False, 15.925e-12),
    (False, 15.95e-12),
    (True, 1662.4e-12),
    (True, 1662.6e-12),

    # trips at 4094.4 and 4094.6 periods, the last count and the first overflow
    (False, 848.0e-12),
    (False, 848.0417e-12),
    (True, 6819.0e-12),
    (True, 6819.333e-12),
]

HEADER = ("# written by antalon.trip_table from antalon.model at its nominal parameters\n"
          "# trip_ns is counted from the charge start, and neighbour is the other count accepted\n"
          "# where the trip lies within 0.05 period of a half period (else it repeats count)\n"
          "# range capacitance_pf trip_ns count ovf neighbour\n")


def neighbour(time, count, overflow):
    """The other count that the synchroniser may return when the trip lies close to a half period."""
    position = time / PERIOD
    below = math.floor(position)
    if overflow or abs(position - below - 0.5) >= HALF_PERIOD_MARGIN:
        return count
    if count == below:
        return below + 1
    if count == below + 1:
        return below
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
