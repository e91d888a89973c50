import numpy as np

RESET_CYCLES = 2          # rig.spice releases reset 1.75 periods after the first edge
CLOCK_DELAY = 0.25        # first rising clock edge, in periods


def edges(fclk, count):
    """Rising clock edges after reset; edge n opens cycle n."""
    period = 1.0 / float(fclk)
    return period * (CLOCK_DELAY + RESET_CYCLES + np.arange(count))


def code_instants(fclk, count):
    """Where the code of each cycle is read: late in its period, after the falling-edge update."""
    period = 1.0 / float(fclk)
    return edges(fclk, count) + 0.9 * period
