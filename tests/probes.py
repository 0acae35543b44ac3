import numpy as np

from etlow import liberty


def small_library(path, drives=None):
    """One inverter, probe_inv, on a two by two index, with the kit's header."""
    table = liberty.Table("cell_rise", [1e-11, 2e-11], [1e-15, 2e-15], np.array([[1e-11, 2e-11], [3e-11, 4e-11]]))
    pin_a = liberty.Pin("A", "input", 1e-15, 1e-15, 1e-15, 2e-11)
    pin_y = liberty.Pin("Y", "output", function="(!A)", max_capacitance=2e-15,
                        timings=[liberty.Timing("A", "negative_unate", [table])])
    view = liberty.CellView("probe_inv", 1.0, [pin_a, pin_y])
    liberty.write(path, "probe", "tt_025C_0v80", 1.0, 0.8, 25, [1e-11, 2e-11], [view], "a test",
                  liberty.read_header(), drives)
