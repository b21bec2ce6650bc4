# ============================================================================
# test_logic_reference.py   known answers of the logic reference model
# ============================================================================
from logic import reference


def outputs(*inputs):
    return [vector[3:] for vector in reference.expected(list(inputs))]


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def test_major_carry_raises_dly_en():
    assert outputs((1, 1, 0x1FF), (1, 1, 0x200)) == [(0x1FF, 0), (0x200, 1)]


def test_carries_of_64_and_128():
    assert outputs((1, 1, 0x03F), (1, 1, 0x040))[1] == (0x040, 1)
    assert outputs((1, 1, 0x07F), (1, 1, 0x080))[1] == (0x080, 1)


def test_dly_on_low_holds_dly_en_low():
    assert outputs((1, 1, 0x1FF), (1, 0, 0x200))[1] == (0x200, 0)


def test_upward_step_is_not_a_carry():
    assert outputs((1, 1, 0x000), (1, 1, 0x03F))[1] == (0x03F, 0)


def test_near_misses_on_either_word():
    for bit in range(6):
        assert outputs((1, 1, 0x1FF ^ (1 << bit)), (1, 1, 0x200))[1][1] == 0
        assert outputs((1, 1, 0x1FF), (1, 1, 0x200 | (1 << bit)))[1][1] == 0


def test_reset_clears_the_held_word():
    result = outputs((1, 1, 0x1FF), (0, 1, 0x3FF), (1, 1, 0x200))
    assert result == [(0x1FF, 0), (0, 0), (0x200, 0)]


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def test_stimulus_is_fixed_and_long():
    first, second = reference.stimulus(), reference.stimulus()
    assert first == second
    assert len(first) > 5000


def test_stimulus_holds_the_directed_carries_and_resets():
    vectors = reference.expected(reference.stimulus())
    steps = {(a[2], b[2]) for a, b in zip(vectors, vectors[1:]) if b[4]}
    assert {(0x1FF, 0x200), (0x03F, 0x040), (0x07F, 0x080)} <= steps
    assert sum(1 for v in vectors if v[0] == 0) >= 6
    assert any(v[0] == 0 for v in vectors[100:])


def test_vector_lines_are_hexadecimal_fields():
    assert reference.vector_lines([(1, 1, 0x200, 0x200, 1)]) == "1 1 200 200 1\n"
