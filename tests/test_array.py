import pytest

from model.array import (Array, IdempotentCoupling, InversionCoupling, StateCoupling, StuckAt, cell_of,
                         neighbour_pairs, single_faults, word_of)


# MAPPING
def test_bit_sits_in_column_two_b_plus_a0():
    assert cell_of(0, 0) == (0, 0)
    assert cell_of(1, 0) == (0, 1)
    assert cell_of(6, 3) == (3, 6)
    assert cell_of(7, 3) == (3, 7)
    assert cell_of(31, 7) == (15, 15)
    assert all(word_of(cell_of(address, bit)) == (address, bit) for address in range(32) for bit in range(8))


def test_word_lands_on_its_own_columns():
    array = Array()
    array.write(5, 0b10000001)
    assert array.stored((2, 1)) == 1
    assert array.stored((2, 15)) == 1
    assert array.stored((2, 3)) == 0
    assert array.stored((2, 0)) is None
    assert array.read(5) == "10000001"
    assert array.read(4) == "xxxxxxxx"


def test_every_neighbour_is_in_another_word():
    pairs = list(neighbour_pairs())
    assert len(pairs) == 2 * 16 * 15
    assert all(word_of(first)[0] != word_of(second)[0] for first, second in pairs)


def test_fault_list_counts():
    kinds = [fault.kind for fault in single_faults()]
    assert kinds.count("stuck_at") == 512
    assert kinds.count("inversion_coupling") == 1920
    assert kinds.count("idempotent_coupling") == 3840
    assert kinds.count("state_coupling") == 3840


# FAULTS
def test_stuck_cell_ignores_writes():
    array = Array([StuckAt(cell_of(9, 2), 1)])
    array.write(9, 0x00)
    assert array.read(9) == "00000100"
    array.write(9, 0xFF)
    assert array.read(9) == "11111111"


def test_inversion_coupling_on_rising_aggressor_only():
    aggressor, victim = cell_of(4, 0), cell_of(5, 0)  # side by side in row 2
    array = Array([InversionCoupling(aggressor, victim, rising=True)])
    array.write(4, 0x00)
    array.write(5, 0x00)
    array.write(4, 0x00)
    assert array.read(5) == "00000000"
    array.write(4, 0x01)
    assert array.read(5) == "00000001"
    array.write(4, 0x00)
    assert array.read(5) == "00000001"


def test_idempotent_coupling_forces_the_victim_below():
    aggressor, victim = cell_of(2, 7), cell_of(4, 7)  # above and below in column 15
    array = Array([IdempotentCoupling(aggressor, victim, rising=False, value=1)])
    array.write(2, 0xFF)
    array.write(4, 0x00)
    array.write(2, 0x7F)
    assert array.read(4) == "10000000"
    array.write(4, 0x00)
    array.write(2, 0x7F)
    assert array.read(4) == "00000000"


def test_state_coupling_holds_while_aggressor_is_set():
    aggressor, victim = cell_of(0, 0), cell_of(1, 0)
    array = Array([StateCoupling(aggressor, victim, state=1, value=0)])
    array.write(1, 0xFF)
    array.write(0, 0x01)
    assert array.read(1) == "11111110"
    array.write(1, 0xFF)
    assert array.read(1) == "11111110"
    array.write(0, 0x00)
    array.write(1, 0xFF)
    assert array.read(1) == "11111111"


def test_sense_hook_sees_stored_bit_and_cell():
    seen = []

    def sense(stored, cell):
        seen.append((stored, cell))
        return 0 if cell == (1, 3) else stored

    array = Array(sense=sense)
    array.write(3, 0xFF)
    assert array.read(3) == "11111101"
    assert seen[-1] == (1, (1, 1)) and (1, (1, 3)) in seen


def test_flip_inverts_one_stored_cell():
    array = Array()
    array.write(21, 0x00)
    array.flip(21, 6)
    assert array.read(21) == "01000000"
    with pytest.raises(ValueError):
        array.flip(20, 0)


# BAD INPUT
@pytest.mark.parametrize("address", [-1, 32, 2.0, None, True])
def test_bad_address_fails(address):
    with pytest.raises(ValueError):
        Array().write(address, 0)
    with pytest.raises(ValueError):
        Array().read(address)


@pytest.mark.parametrize("word", [-1, 256, 1.5])
def test_bad_word_fails(word):
    with pytest.raises(ValueError):
        Array().write(0, word)


def test_bad_fault_fails():
    with pytest.raises(ValueError):
        Array([StuckAt((16, 0), 0)])
    with pytest.raises(ValueError):
        Array([InversionCoupling((3, 3), (3, 3), rising=True)])
    with pytest.raises(TypeError):
        Array(["stuck"])
