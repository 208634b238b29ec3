"""Cycle model of the central block: the shift chain, the PRBS-7 word source and the serialiser lane."""

PRBS_ORDER = 7
PRBS_TAP = 6            # x^7 + x^6 + 1: b[n] = b[n - 1] ^ b[n - 7]
WORD_BITS = 8
CHAIN_STAGES = 64
SYNC_STAGES = 2
LOAD_TREE_LEVELS = 3    # load root, branch, select

# FCLK edges are numbered from the first one after RST_N rises: the synchroniser releases the block after
# edge 2, the divider reaches its load state on edge 3 (and the word clock registers a word), the load tree
# takes three more edges, and the lane loads on the next
FIRST_LOAD_EDGE = SYNC_STAGES + 1 + LOAD_TREE_LEVELS + 1
FIRST_SHIFT_EDGE = SYNC_STAGES + 1


def prbs7_words(count):
    """The first `count` words after reset, each a list of bits in the order sent."""
    state = [0] * PRBS_ORDER
    words = []
    for _ in range(count):
        if not any(state):
            state[-1] = 1
        bits = list(state)
        for _ in range(WORD_BITS):
            bits.append(bits[-1] ^ bits[-PRBS_ORDER])
        word = bits[PRBS_ORDER:]
        state = word[-PRBS_ORDER:]
        words.append(word)
    return words


def data_stream(edges):
    """DATA after each FCLK edge 1 .. `edges`."""
    first = FIRST_LOAD_EDGE
    words = prbs7_words(max(0, edges - first) // WORD_BITS + 1)
    serial = [bit for word in words for bit in word]
    return [serial[edge - first] if edge >= first else 0 for edge in range(1, edges + 1)]


def chain_output(si):
    """SO after each CLK edge, where si[k] is SI at CLK edge k + 1."""
    out = []
    for edge in range(1, len(si) + 1):
        source = edge - (CHAIN_STAGES - 1)
        out.append(si[source - 1] if source >= FIRST_SHIFT_EDGE else 0)
    return out


def mismatches(observed, expected):
    """Indices where two equal-length bit lists differ."""
    if len(observed) != len(expected):
        raise ValueError(f"{len(observed)} bits observed against {len(expected)} expected")
    return [i for i, (a, b) in enumerate(zip(observed, expected)) if a != b]
