from dataclasses import dataclass

import numpy as np

LOW, HIGH = 0.2, 0.8       # the libraries' slew thresholds, as shares of the swing
TIME_DIGITS = 6            # significant digits of a waveform time in ns, as the library writes it


class DriveError(Exception):
    pass


@dataclass(frozen=True)
class Drive:
    """An input edge as Liberty's normalized_driver_waveform holds it: for each index slew, the time at
    which the edge reaches each share of the swing, from 0 at the first share.

    Shares run from 0 to 1 for a falling edge too, so a falling input is at vdd * (1 - share)."""
    name: str
    levels: tuple            # shares of the swing, 0 first and 1 last
    slews: tuple             # s, ascending
    rise: tuple              # per slew, the times (s) of each share for a rising input
    fall: tuple

    def __post_init__(self):
        check(self)

    def rows(self, in_edge: str) -> tuple:
        if in_edge not in ("rise", "fall"):
            raise DriveError(f"{self.name}: no input edge {in_edge!r}")
        return self.rise if in_edge == "rise" else self.fall

    def times(self, slew: float, in_edge: str) -> np.ndarray:
        """Times of each share at one slew. Between index slews each time is interpolated linearly on
        the slew, as Liberty reads the table; outside the index the nearest row is scaled to the slew."""
        if not slew > 0:
            raise DriveError(f"{self.name}: slew {slew!r} is not positive")
        rows = np.asarray(self.rows(in_edge), dtype=float)
        slews = np.asarray(self.slews, dtype=float)
        if slew < slews[0] or slew > slews[-1]:
            row = rows[0] if slew < slews[0] else rows[-1]
            return row * (slew / transition(self.levels, row))
        upper = int(np.searchsorted(slews, slew))
        if slews[upper] == slew:
            return rows[upper].copy()
        fraction = (slew - slews[upper - 1]) / (slews[upper] - slews[upper - 1])
        return rows[upper - 1] + fraction * (rows[upper] - rows[upper - 1])

    def span(self, slew: float) -> float:
        """Time from the first share to the last, the longer of the two edges."""
        return max(float(self.times(slew, edge)[-1]) for edge in ("rise", "fall"))

    def shape(self, in_edge: str) -> np.ndarray:
        """Every row in units of its own 20 to 80 % time, from the 50 % point."""
        rows = np.asarray(self.rows(in_edge), dtype=float)
        middle = [float(np.interp(0.5, self.levels, row)) for row in rows]
        return np.array([(row - centre) / transition(self.levels, row) for row, centre in zip(rows, middle)])


def transition(levels, row) -> float:
    """The 20 to 80 % time of one row."""
    low, high = np.interp([LOW, HIGH], levels, row)
    return float(high - low)


def check(drive: Drive):
    levels = np.asarray(drive.levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 2 or not np.all(np.isfinite(levels)):
        raise DriveError(f"{drive.name}: the shares of the swing are not a list of numbers")
    if levels[0] != 0 or levels[-1] != 1:
        raise DriveError(f"{drive.name}: the shares of the swing run from {levels[0]:g} to {levels[-1]:g}, "
                         "not from 0 to 1")
    if np.any(np.diff(levels) <= 0):
        raise DriveError(f"{drive.name}: the shares of the swing do not ascend")
    slews = np.asarray(drive.slews, dtype=float)
    if slews.ndim != 1 or len(slews) < 1 or not np.all(slews > 0) or np.any(np.diff(slews) <= 0):
        raise DriveError(f"{drive.name}: the slew index is not positive and ascending")
    for edge in ("rise", "fall"):
        rows = drive.rows(edge)
        if len(rows) != len(slews):
            raise DriveError(f"{drive.name}: {len(rows)} {edge} rows for {len(slews)} slews")
        for slew, row in zip(slews, rows):
            row = np.asarray(row, dtype=float)
            where = f"{drive.name}: the {edge} row at {slew * 1e12:.4g} ps"
            if row.shape != levels.shape or not np.all(np.isfinite(row)):
                raise DriveError(f"{where} does not give one time for each share")
            if row[0] != 0:
                raise DriveError(f"{where} starts at {row[0]!r} s, not at 0")
            if np.any(np.diff(row) <= 0):
                raise DriveError(f"{where} is not monotonic")


def check_slews(drive: Drive):
    """Every row's 20 to 80 % time must be its index slew, within the rounding of the two times."""
    rounding = 0.5 * 10.0 ** (1 - TIME_DIGITS)
    for edge in ("rise", "fall"):
        for slew, row in zip(drive.slews, drive.rows(edge)):
            low, high = np.interp([LOW, HIGH], drive.levels, row)
            if abs((high - low) - slew) > rounding * (abs(low) + abs(high)):
                raise DriveError(f"{drive.name}: the {edge} row at {slew * 1e12:.4g} ps has a 20 to 80 % time of "
                                 f"{(high - low) * 1e12:.4g} ps")


def ramp_drive() -> Drive:
    """A straight ramp whose 20 to 80 % time is the slew, so the full swing takes slew / 0.6."""
    return Drive("ramp", (0.0, 1.0), (1.0,), ((0.0, 1 / 0.6),), ((0.0, 1 / 0.6),))


RAMP = ramp_drive()
