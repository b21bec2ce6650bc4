# ============================================================================
# reference.py   reference model and stimulus of the logic bench
# ============================================================================
"""Reference model of the delay-control logic and the bench's vectors.

The model holds the last word that the register took and asks whether the
six small bits roll over from 63 to 0, the step that the delay buffers
exist for. It is written from the specification's words, not from the RTL.

Each vector is one clock cycle. Its inputs are applied at the falling edge
and its outputs are checked at the next falling edge, after the rising
edge between them. A vector line holds five hexadecimal fields::

    rst_n dly_on din code dly_en
"""
import random

WORD_BITS  = 10
WORDS      = 1 << WORD_BITS
SMALL      = 64
CARRY_FROM = SMALL - 1


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

class Reference:
    """The word held by the register and the carry decision."""

    def __init__(self):
        self.held = 0

    def cycle(self, rst_n, dly_on, word):
        """Outputs after one cycle with these inputs."""
        if not rst_n:
            self.held = 0
            return 0, 0
        rolls_over = self.held % SMALL == CARRY_FROM and word % SMALL == 0
        self.held = word
        return word, int(bool(dly_on) and rolls_over)


def expected(inputs):
    """Vectors (rst_n, dly_on, din, code, dly_en) of a list of inputs."""
    model = Reference()
    return [(rst_n, dly_on, word, *model.cycle(rst_n, dly_on, word))
            for rst_n, dly_on, word in inputs]


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def running(words, dly_on=1):
    """Vectors out of reset with one dly_on."""
    return [(1, dly_on, word) for word in words]


def directed():
    """Carries, near misses, dly_on toggling and resets, in a fixed order."""
    steps = []
    # reset with the inputs moving
    steps += [(0, 1, 0x3FF), (0, 1, 0x1FF), (0, 0, 0x000)]
    # carries of 64, 128 and 512, and the wrap to 0
    for old, new in ((0x1FF, 0x200), (0x03F, 0x040), (0x07F, 0x080), (0x0FF, 0x100),
                     (0x3FF, 0x000), (0x27F, 0x280), (0x2BF, 0x0C0)):
        steps += running([old, new, new])
        steps += running([old, new], dly_on=0)
        steps += [(1, 1, old), (1, 0, new), (1, 1, old), (1, 1, new)]
    # near misses on each side of the carry
    for bit in range(6):
        steps += running([0x1FF ^ (1 << bit), 0x200])
        steps += running([0x1FF, 0x200 | (1 << bit)])
    # downward and repeated words
    steps += running([0x200, 0x1FF, 0x1FF, 0x200, 0x200, 0x000, 0x03F, 0x03F, 0x000])
    # a reset between the two words of the carry
    steps += [(1, 1, 0x1FF), (0, 1, 0x1FF), (1, 1, 0x200), (1, 1, 0x3FF), (1, 1, 0x000)]
    return steps


def ramps():
    """Full ramp up and down, dly_on on, then toggling every cycle."""
    up = list(range(WORDS))
    steps = running(up) + running(reversed(up))
    steps += [(1, index % 2, word) for index, word in enumerate(up)]
    return steps


def near_carry(count, seed):
    """Old words with bits 5:0 set and new words with them clear, one bit
    flipped at random or none, and dly_on mostly on."""
    draw = random.Random(seed)
    steps = []
    for _ in range(count // 2):
        old = draw.randrange(WORDS) | CARRY_FROM
        new = draw.randrange(WORDS) & ~CARRY_FROM
        flip = draw.randrange(8)
        if flip < 6:
            if draw.random() < 0.5:
                old ^= 1 << flip
            else:
                new ^= 1 << flip
        steps += [(1, int(draw.random() < 0.8), old), (1, int(draw.random() < 0.8), new)]
    return steps


def uniform(count, seed):
    """Random words and dly_on, with a reset of one to three cycles about
    every 500 cycles."""
    draw = random.Random(seed)
    steps, reset_left = [], 0
    for _ in range(count):
        if reset_left == 0 and draw.random() < 1 / 500:
            reset_left = draw.randint(1, 3)
        rst_n = 0 if reset_left else 1
        reset_left = max(reset_left - 1, 0)
        steps.append((rst_n, int(draw.random() < 0.7), draw.randrange(WORDS)))
    return steps


def stimulus():
    """The bench's inputs, the same on every run."""
    return directed() + ramps() + near_carry(2000, seed=1) + uniform(3000, seed=2)


# ----------------------------------------------------------------------------
# Vector file
# ----------------------------------------------------------------------------

def vector_lines(vectors):
    return "".join(f"{rst_n:x} {dly_on:x} {din:03x} {code:03x} {dly_en:x}\n"
                   for rst_n, dly_on, din, code, dly_en in vectors)


def write_vectors(path, vectors):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(vector_lines(vectors))
    return len(vectors)
