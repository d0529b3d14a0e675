# ============================================================================
#  macro_model.py  Behavioural Grolen macro with fault injection
# ============================================================================
"""Word-level model of the 32 x 8 macro for the self-test bench.

A write stores D in the addressed word, a read puts the word on Q, and Q
holds through writes and EN-low cycles until the next read. Faults act on
cells (word, bit) or on the address decoder. Only one fault is injected at a
time, so no rule is given for two faults that meet.

Every write stores the whole word first and applies the faults afterwards,
so a fault's effect wins over the value written to the victim bit in the
same operation. This matters for coupling inside a word, where every write
to the word also writes the victim.
"""

import random
from dataclasses import dataclass

WORDS = 32
BITS = 8
MASK = (1 << BITS) - 1
SEED = 20


class ModelError(ValueError):
    """An access or a fault that the macro cannot have."""


def check_address(address, words=WORDS):
    if not isinstance(address, int) or isinstance(address, bool) or not 0 <= address < words:
        raise ModelError(f"address {address!r} is outside 0..{words - 1}")
    return address


def check_word(value, bits=BITS):
    if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < (1 << bits):
        raise ModelError(f"data {value!r} is not a {bits}-bit word")
    return value


def bit_of(word, bit):
    return (word >> bit) & 1


def with_bit(word, bit, value):
    return (word & ~(1 << bit)) | (value << bit)


@dataclass(frozen=True)
class Cell:
    word: int
    bit: int

    def __str__(self):
        return f"w{self.word:02d}.{self.bit}"


# ----------------------------------------------------------------------------
#  Faults
# ----------------------------------------------------------------------------

class Fault:
    """Base fault: decodes normally, stores what is written, couples nothing."""

    name = "fault"

    def addresses(self):
        """Addresses that the fault involves, any of which may be reported."""
        raise NotImplementedError

    def decode(self, address):
        return [address]

    def store(self, word, old, new):
        return new

    def after_write(self, cells, before):
        pass

    def settle(self, cells):
        pass


class StuckAt(Fault):
    """The cell always holds value, whatever is written to it."""

    def __init__(self, cell, value):
        self.cell, self.value = cell, value
        self.name = f"stuck_at_{value} {cell}"

    def addresses(self):
        return {self.cell.word}

    def store(self, word, old, new):
        if word != self.cell.word:
            return new
        return with_bit(new, self.cell.bit, self.value)

    def settle(self, cells):
        cells[self.cell.word] = with_bit(cells[self.cell.word], self.cell.bit, self.value)


class Transition(Fault):
    """The cell cannot make one transition: a write that would take it up
    (rising) or down (falling) leaves it as it was. The other transition and
    writes of the value already held behave normally."""

    def __init__(self, cell, rising):
        self.cell, self.rising = cell, rising
        self.name = f"transition_{'up' if rising else 'down'} {cell}"

    def addresses(self):
        return {self.cell.word}

    def store(self, word, old, new):
        if word != self.cell.word:
            return new
        was, wanted = bit_of(old, self.cell.bit), bit_of(new, self.cell.bit)
        if (self.rising and was == 0 and wanted == 1) or (not self.rising and was == 1 and wanted == 0):
            return with_bit(new, self.cell.bit, was)
        return new


class Coupling(Fault):
    """Aggressor and victim cells, in one word (different bits) or in two words."""

    kind = "coupling"

    def __init__(self, aggressor, victim):
        if aggressor == victim:
            raise ModelError(f"aggressor and victim are the same cell {aggressor}")
        self.aggressor, self.victim = aggressor, victim

    def addresses(self):
        return {self.aggressor.word, self.victim.word}

    def placement(self):
        if self.aggressor.word == self.victim.word:
            return "bit_" + ("below" if self.aggressor.bit < self.victim.bit else "above")
        return "word_" + ("below" if self.aggressor.word < self.victim.word else "above")

    def aggressor_moved(self, cells, before, rising):
        was = bit_of(before[self.aggressor.word], self.aggressor.bit)
        now = bit_of(cells[self.aggressor.word], self.aggressor.bit)
        return (was, now) == ((0, 1) if rising else (1, 0))


class Inversion(Coupling):
    """A rising (or falling) transition of the aggressor inverts the victim.
    When a write in one word moves the aggressor and writes the victim, the
    victim ends as the inverse of the value written."""

    kind = "inversion"

    def __init__(self, aggressor, victim, rising):
        super().__init__(aggressor, victim)
        self.rising = rising
        self.name = f"inversion_{'up' if rising else 'down'} {aggressor}>{victim}"

    def after_write(self, cells, before):
        if self.aggressor_moved(cells, before, self.rising):
            word = self.victim.word
            cells[word] ^= 1 << self.victim.bit


class Idempotent(Coupling):
    """A rising (or falling) transition of the aggressor sets the victim to
    value. When a write in one word moves the aggressor and writes the
    victim, the victim ends at value, whatever was written to it."""

    kind = "idempotent"

    def __init__(self, aggressor, victim, rising, value):
        super().__init__(aggressor, victim)
        self.rising, self.value = rising, value
        self.name = f"idempotent_{'up' if rising else 'down'}_to_{value} {aggressor}>{victim}"

    def after_write(self, cells, before):
        if self.aggressor_moved(cells, before, self.rising):
            word = self.victim.word
            cells[word] = with_bit(cells[word], self.victim.bit, self.value)


class State(Coupling):
    """While the aggressor holds state, the victim is held at value. A write
    that leaves the aggressor in state, in the victim's word or in another,
    leaves the victim at value. Once the aggressor leaves state the victim
    keeps its last value until it is written."""

    kind = "state"

    def __init__(self, aggressor, victim, state, value):
        super().__init__(aggressor, victim)
        self.state, self.value = state, value
        self.name = f"state_{state}_to_{value} {aggressor}>{victim}"

    def settle(self, cells):
        if bit_of(cells[self.aggressor.word], self.aggressor.bit) == self.state:
            word = self.victim.word
            cells[word] = with_bit(cells[word], self.victim.bit, self.value)


class NoCell(Fault):
    """The address opens no word. A write there is lost, and a read returns
    value, the word that the sense amplifiers resolve to with no wordline
    open. The address's own word is reached by no address."""

    def __init__(self, address, value):
        self.address, self.value = address, value
        self.name = f"no_cell_{value:02X} a{address:02d}"

    def addresses(self):
        return {self.address}

    def decode(self, address):
        return [] if address == self.address else [address]


class WrongCell(Fault):
    """The address opens the other word in place of its own, so its own word
    is reached by no address and the other word by two."""

    def __init__(self, address, other):
        if address == other:
            raise ModelError(f"address {address} cannot stand in for itself")
        self.address, self.other = address, other
        self.name = f"wrong_cell a{address:02d}>w{other:02d}"

    def addresses(self):
        return {self.address, self.other}

    def decode(self, address):
        return [self.other] if address == self.address else [address]


class SeveralCells(Fault):
    """The address opens its own word and the other word. A write there
    stores D in both, and a read returns the AND of the two (a cell holding 0
    discharges its bitline whatever the other holds)."""

    def __init__(self, address, other):
        if address == other:
            raise ModelError(f"address {address} cannot open itself twice")
        self.address, self.other = address, other
        self.name = f"several_cells a{address:02d}>w{other:02d}"

    def addresses(self):
        return {self.address, self.other}

    def decode(self, address):
        return [address, self.other] if address == self.address else [address]


class SharedCells(Fault):
    """Two addresses each open both words, as with two decoder outputs
    bridged, so each word is reached by both addresses. Writes and reads
    behave as for several cells, from either address."""

    def __init__(self, address, other):
        if address == other:
            raise ModelError(f"address {address} cannot share a word with itself")
        self.address, self.other = address, other
        self.name = f"shared_cells a{address:02d}+a{other:02d}"

    def addresses(self):
        return {self.address, self.other}

    def decode(self, address):
        if address in (self.address, self.other):
            return [self.address, self.other]
        return [address]


# ----------------------------------------------------------------------------
#  Macro
# ----------------------------------------------------------------------------

class MacroModel:
    """The macro's words and Q, with at most one fault.

    Q starts at 0 here. The macro's own Q after power-up is unknown, and no
    check may depend on it before the first read.
    """

    def __init__(self, fault=None, initial=None, words=WORDS, bits=BITS):
        self.words, self.bits = words, bits
        self.fault = fault or Fault()
        if initial is None:
            initial = [0] * words
        if len(initial) != words:
            raise ModelError(f"{len(initial)} initial words, the macro has {words}")
        self.cells = [check_word(value, bits) for value in initial]
        self.fault.settle(self.cells)
        self.q = 0

    def write(self, address, data):
        check_address(address, self.words)
        check_word(data, self.bits)
        before = list(self.cells)
        for word in self.fault.decode(address):
            self.cells[word] = self.fault.store(word, self.cells[word], data)
        self.fault.after_write(self.cells, before)
        self.fault.settle(self.cells)

    def read(self, address):
        check_address(address, self.words)
        opened = self.fault.decode(address)
        if not opened:
            return self.fault.value
        value = (1 << self.bits) - 1
        for word in opened:
            value &= self.cells[word]
        return value

    def clock(self, en, we, address, data):
        """One rising CLK edge with the registered pins; returns Q after it."""
        if en:
            if we:
                self.write(address, data)
            else:
                self.q = self.read(address)
        return self.q


# ----------------------------------------------------------------------------
#  Fault draw
# ----------------------------------------------------------------------------

PLACEMENTS = ("word_below", "word_above", "bit_below", "bit_above")


def coupled_cells(placement, chance, words=WORDS, bits=BITS):
    """An aggressor and a victim cell in the given placement, drawn by chance."""
    if placement in ("word_below", "word_above"):
        low, high = sorted(chance.sample(range(words), 2))
        aggressor_word, victim_word = (low, high) if placement == "word_below" else (high, low)
        return Cell(aggressor_word, chance.randrange(bits)), Cell(victim_word, chance.randrange(bits))
    if placement in ("bit_below", "bit_above"):
        word = chance.randrange(words)
        low, high = sorted(chance.sample(range(bits), 2))
        aggressor_bit, victim_bit = (low, high) if placement == "bit_below" else (high, low)
        return Cell(word, aggressor_bit), Cell(word, victim_bit)
    raise ModelError(f"unknown placement {placement!r}")


def address_pair(order, chance, words=WORDS):
    """A faulty address and the other one, below or above it."""
    low, high = sorted(chance.sample(range(words), 2))
    if order == "other_below":
        return high, low
    if order == "other_above":
        return low, high
    raise ModelError(f"unknown order {order!r}")


def draw_faults(seed=SEED, per_variant=2, words=WORDS, bits=BITS):
    """Faults of every class and variant, per_variant of each, from a fixed seed.

    Coupling faults cover both transitions or states, both victim values
    and the four placements (aggressor word below or above the victim's,
    aggressor bit below or above the victim's in one word). Decoder faults
    cover the other address below and above, and both no-cell read values.
    """
    chance = random.Random(seed)
    faults = []
    names = set()

    # A draw that repeats an earlier fault is drawn again.
    def add(draw):
        fault = draw()
        while fault.name in names:
            fault = draw()
        names.add(fault.name)
        faults.append(fault)

    def cell():
        return Cell(chance.randrange(words), chance.randrange(bits))

    def pair(placement):
        return coupled_cells(placement, chance, words, bits)

    for _ in range(per_variant):
        for value in (0, 1):
            add(lambda: StuckAt(cell(), value))
        for rising in (True, False):
            add(lambda: Transition(cell(), rising))
        for placement in PLACEMENTS:
            for rising in (True, False):
                add(lambda: Inversion(*pair(placement), rising))
            for rising in (True, False):
                for value in (0, 1):
                    add(lambda: Idempotent(*pair(placement), rising, value))
            for state in (0, 1):
                for value in (0, 1):
                    add(lambda: State(*pair(placement), state, value))
        for value in (0, MASK):
            add(lambda: NoCell(chance.randrange(words), value))
        for order in ("other_below", "other_above"):
            add(lambda: WrongCell(*address_pair(order, chance, words)))
            add(lambda: SeveralCells(*address_pair(order, chance, words)))
            add(lambda: SharedCells(*address_pair(order, chance, words)))
    return faults


def fault_class(fault):
    """Short class name used in counts."""
    return {
        StuckAt: "stuck_at", Transition: "transition", Inversion: "inversion",
        Idempotent: "idempotent", State: "state", NoCell: "no_cell",
        WrongCell: "wrong_cell", SeveralCells: "several_cells", SharedCells: "shared_cells",
    }[type(fault)]


# ----------------------------------------------------------------------------
#  Reference March C-
# ----------------------------------------------------------------------------

BACKGROUNDS = (0x00, 0x55, 0x33, 0x0F)
ELEMENTS = (
    ("up", ("w0",)),
    ("up", ("r0", "w1")),
    ("up", ("r1", "w0")),
    ("down", ("r0", "w1")),
    ("down", ("r1", "w0")),
    ("up", ("r0",)),
)


def march_accesses(backgrounds=BACKGROUNDS, words=WORDS, bits=BITS):
    """The (write, address, data) steps of March C- over every background."""
    mask = (1 << bits) - 1
    steps = []
    for background in backgrounds:
        for direction, operations in ELEMENTS:
            order = range(words) if direction == "up" else range(words - 1, -1, -1)
            for address in order:
                for operation in operations:
                    data = background if operation[1] == "0" else background ^ mask
                    steps.append((operation[0] == "w", address, data))
    return steps
