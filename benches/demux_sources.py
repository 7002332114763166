#!/usr/bin/env python3
"""Demux bench stimulus.

Prints the PWL sources of benches/demux.sp: the slicer stand-ins, the real slicers' inputs and the lone cell's data,
each carrying PRBS7 (x^7 + x^6 + 1) from the all-ones state. The deck's control section checks the same patterns.
"""

BITS_PER_PATH = 96
TRANSITIONS_FIRST_LINE = 3
TRANSITIONS_A_LINE = 4


def prbs7():
    """127 bits of PRBS7 from the all-ones register, as the deck's control section computes them."""
    register = [1] * 7
    bits = []
    for _ in range(127):
        feedback = register[6] ^ register[5]
        register = [feedback] + register[:6]
        bits.append(feedback)
    return bits


def patterns():
    """Bits of path E, path O and the lone cell, by clock cycle."""
    bits = prbs7()
    even = [bits[(2 * k) % 127] for k in range(BITS_PER_PATH)]
    odd = [bits[(2 * k + 1) % 127] for k in range(BITS_PER_PATH)]
    every = [bits[k % 127] for k in range(BITS_PER_PATH)]
    return even, odd, every


def source(name, nodes, edge, pattern, low, high):
    """One PWL source that steps between low and high at each change of the pattern."""
    level = {0: low, 1: high}
    points = [f"0 {level[pattern[0]]}"]
    for k in range(1, len(pattern)):
        if pattern[k] != pattern[k - 1]:
            points.append(f"{{{edge}({k})}} {level[pattern[k - 1]]} {{{edge}({k})+tedge}} {level[pattern[k]]}")
    lines = [f"{name} {nodes} 0 pwl("]
    first = points[:1 + TRANSITIONS_FIRST_LINE]
    lines.append("+ " + " ".join(first))
    rest = points[1 + TRANSITIONS_FIRST_LINE:]
    for start in range(0, len(rest), TRANSITIONS_A_LINE):
        lines.append("+ " + " ".join(rest[start:start + TRANSITIONS_A_LINE]))
    lines.append("+ )")
    return "\n".join(lines)


def sources():
    """Every PWL source of the demux bench, by name."""
    even, odd, every = patterns()
    return {
        "Ve": source("Ve", "slicer_e_source", "edge_e", even, "0", "{vdd}"),
        "Vo": source("Vo", "slicer_o_source", "edge_o", odd, "0", "{vdd}"),
        "Vslow_p": source("Vslow_p", "slow_p_source", "edge_slow", even, "{vcm-small/2}", "{vcm+small/2}"),
        "Vslow_n": source("Vslow_n", "slow_n_source", "edge_slow", even, "{vcm+small/2}", "{vcm-small/2}"),
        "Vfast_p": source("Vfast_p", "fast_p_source", "edge_fast", odd, "{vcm-large/2}", "{vcm+large/2}"),
        "Vfast_n": source("Vfast_n", "fast_n_source", "edge_fast", odd, "{vcm+large/2}", "{vcm-large/2}"),
        "Vfixture_d": source("Vfixture_d", "fixture_d_source", "edge_f", every, "0", "{vdd}"),
    }


if __name__ == "__main__":
    for text in sources().values():
        print(text)
