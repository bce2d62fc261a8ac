from dataclasses import dataclass

ROWS = 16
COLUMNS = 16
WIDTH = 8
WORDS = 32


# MAPPING
def check_address(address):
    if not isinstance(address, int) or isinstance(address, bool) or not 0 <= address < WORDS:
        raise ValueError(f"address {address!r} is outside 0 to {WORDS - 1}")


def cell_of(address, bit):
    check_address(address)
    if not 0 <= bit < WIDTH:
        raise ValueError(f"bit {bit!r} is outside 0 to {WIDTH - 1}")
    return address >> 1, 2 * bit + (address & 1)


WORD_CELLS = [[(address >> 1, 2 * bit + (address & 1)) for bit in range(WIDTH)] for address in range(WORDS)]


def word_of(cell):
    row, column = cell
    if not (0 <= row < ROWS and 0 <= column < COLUMNS):
        raise ValueError(f"cell {cell!r} is outside the {ROWS} x {COLUMNS} array")
    return 2 * row + (column & 1), column >> 1


def neighbour_pairs():
    for row in range(ROWS):
        for column in range(COLUMNS):
            if column + 1 < COLUMNS:
                yield (row, column), (row, column + 1)
            if row + 1 < ROWS:
                yield (row, column), (row + 1, column)


# FAULTS
@dataclass(frozen=True)
class StuckAt:
    cell: tuple
    value: int
    kind = "stuck_at"


@dataclass(frozen=True)
class InversionCoupling:
    aggressor: tuple
    victim: tuple
    rising: bool
    kind = "inversion_coupling"


@dataclass(frozen=True)
class IdempotentCoupling:
    aggressor: tuple
    victim: tuple
    rising: bool
    value: int
    kind = "idempotent_coupling"


@dataclass(frozen=True)
class StateCoupling:
    aggressor: tuple
    victim: tuple
    state: int
    value: int
    kind = "state_coupling"


def single_faults():
    faults = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            faults += [StuckAt((row, column), value) for value in (0, 1)]

    for first, second in neighbour_pairs():
        for aggressor, victim in ((first, second), (second, first)):
            for rising in (True, False):
                faults.append(InversionCoupling(aggressor, victim, rising))
                faults += [IdempotentCoupling(aggressor, victim, rising, value) for value in (0, 1)]
            faults += [StateCoupling(aggressor, victim, state, value)
                       for state in (0, 1) for value in (0, 1)]
    return faults


# ARRAY
def ideal_sense(stored, cell):
    return stored


class Array:
    """Cells hold 0, 1 or None (never written). Reads give Q as a string, MSB first, x for unknown."""

    def __init__(self, faults=(), sense=ideal_sense):
        self.cells = [[None] * COLUMNS for _ in range(ROWS)]
        self.sense = sense
        self.stuck = {}
        self.transition_faults = {}
        self.state_faults = []
        for fault in faults:
            if isinstance(fault, StuckAt):
                word_of(fault.cell)
                self.stuck[fault.cell] = fault.value
            elif isinstance(fault, (InversionCoupling, IdempotentCoupling)):
                self._check_pair(fault)
                self.transition_faults.setdefault(fault.aggressor, []).append(fault)
            elif isinstance(fault, StateCoupling):
                self._check_pair(fault)
                self.state_faults.append(fault)
            else:
                raise TypeError(f"unknown fault {fault!r}")
        self._settle()

    @staticmethod
    def _check_pair(fault):
        word_of(fault.aggressor)
        word_of(fault.victim)
        if fault.aggressor == fault.victim:
            raise ValueError(f"{fault!r} couples a cell to itself")

    def _set(self, cell, value):
        row, column = cell
        self.cells[row][column] = self.stuck.get(cell, value)

    def _settle(self):
        for cell, value in self.stuck.items():
            self._set(cell, value)
        for fault in self.state_faults:
            row, column = fault.aggressor
            if self.cells[row][column] == fault.state:
                self._set(fault.victim, fault.value)

    def stored(self, cell):
        row, column = cell
        return self.cells[row][column]

    def write(self, address, word):
        if not isinstance(word, int) or not 0 <= word < 1 << WIDTH:
            raise ValueError(f"word {word!r} does not fit {WIDTH} bits")

        check_address(address)
        transitions = []
        for bit, cell in enumerate(WORD_CELLS[address]):
            old = self.stored(cell)
            self._set(cell, (word >> bit) & 1)
            new = self.stored(cell)
            if old is not None and new != old:
                transitions.append((cell, new == 1))

        # Victims lie in other words, so coupling acts after the word is written.
        for cell, rising in transitions:
            for fault in self.transition_faults.get(cell, ()):
                if fault.rising != rising:
                    continue
                victim = self.stored(fault.victim)
                if isinstance(fault, InversionCoupling):
                    if victim is not None:
                        self._set(fault.victim, 1 - victim)
                else:
                    self._set(fault.victim, fault.value)
        self._settle()

    def flip(self, address, bit):
        cell = cell_of(address, bit)
        value = self.stored(cell)
        if value is None:
            raise ValueError(f"cell {cell} was never written")
        self._set(cell, 1 - value)
        self._settle()

    def read(self, address):
        check_address(address)
        bits = []
        for cell in reversed(WORD_CELLS[address]):
            value = self.sense(self.stored(cell), cell)
            bits.append("x" if value is None else str(value))
        return "".join(bits)
