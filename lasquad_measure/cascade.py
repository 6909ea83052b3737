# ============================================================================
#  cascade.py              chain figures from the bits' own two-ports
# ============================================================================

import itertools

from . import STATES, MeasurementError
from .sparams import chain_figures

# bit files in signal order from rfin, with the word bit that switches each
CHAIN_ORDER = [("bit22", 0), ("bit180", 3), ("bit90", 2), ("bit45", 1)]


def word_network(blocks, word, order=CHAIN_ORDER):
    """Cascade of the four bits in one word; blocks maps (bit, 'hp' or 'lp') to a two-port."""
    network = None
    for bit, position in order:
        state = "lp" if (word >> position) & 1 else "hp"
        block = blocks[(bit, state)]
        network = block if network is None else network ** block
    return network


def cascade_figures(blocks, order=CHAIN_ORDER):
    """Chain figures of the T-matrix cascade of the block runs, all 16 words."""
    return chain_figures([word_network(blocks, word, order) for word in range(STATES)])


def rank_orders(blocks_by_corner):
    """Every order of the bits, best first by its lowest return loss over the corners.

    Returns [(order, lowest return loss in dB, its corner, largest worst-state
    error in degrees)].
    """
    if not blocks_by_corner:
        raise MeasurementError("no corner to rank the bit orders on")
    ranked = []
    for order in itertools.permutations(CHAIN_ORDER):
        figures = {corner: cascade_figures(blocks, order) for corner, blocks in blocks_by_corner.items()}
        corner = min(figures, key=lambda name: figures[name]["min_return_loss_db"])
        state = max(figure["worst_state_error_deg"] for figure in figures.values())
        ranked.append((list(order), figures[corner]["min_return_loss_db"], corner, state))
    return sorted(ranked, key=lambda entry: -entry[1])
