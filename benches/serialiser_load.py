"""Bit-level model of the 8:1 serialiser register: which word bits reach the pad for a given load phase of each stage."""

import itertools
import sys

STAGES = 8


def sent(phases, words=6):
    """Bits at the pad, one a bit period, tagged (word, index); stage 7 drives the pad."""
    if len(phases) != STAGES or any(p not in range(STAGES) for p in phases):
        raise ValueError(f"need one load slot from 0 to {STAGES - 1} for each of {STAGES} stages: {phases!r}")
    register = [None] * STAGES
    out = []
    for period in range(STAGES * words):
        slot, word = period % STAGES, period // STAGES
        register = [(word, i) if phases[i] == slot else (register[i - 1] if i else None) for i in range(STAGES)]
        out.append(register[-1])
    return out


def bits_of_one_word(phases):
    """Distinct bits of one whole word that leave in the last two word periods."""
    tail = [bit for bit in sent(phases)[-2 * STAGES:] if bit]
    word = max(w for w, _ in tail) - 1
    return {i for w, i in tail if w == word}


def main():
    orders = list(itertools.permutations(range(STAGES)))
    most = max(len(bits_of_one_word(order)) for order in orders)
    print(f"one-hot load orders: {len(orders)}, most bits of one word sent: {most} of {STAGES}")
    print(f"one-hot load in stage order: bits {sorted(bits_of_one_word(tuple(range(STAGES))))}")
    print(f"common load: bits {sorted(bits_of_one_word((0,) * STAGES))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
