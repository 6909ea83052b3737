# ============================================================================
#  cascade.py              chain figures from the bits' own two-ports
# ============================================================================

from . import STATES
from .sparams import chain_figures

# bit files in signal order from rfin, with the word bit that switches each
CHAIN_ORDER = [("bit90", 2), ("bit22", 0), ("bit180", 3), ("bit45", 1)]


def word_network(blocks, word):
    """Cascade of the four bits in one word; blocks maps (bit, 'hp' or 'lp') to a two-port."""
    network = None
    for bit, position in CHAIN_ORDER:
        state = "lp" if (word >> position) & 1 else "hp"
        block = blocks[(bit, state)]
        network = block if network is None else network ** block
    return network


def cascade_figures(blocks):
    """Chain figures of the T-matrix cascade of the block runs, all 16 words."""
    return chain_figures([word_network(blocks, word) for word in range(STATES)])
