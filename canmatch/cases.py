# ----------------------------------------------------------------------------
# cases.py : case files of writes and searches, and their answers
# ----------------------------------------------------------------------------

from dataclasses import dataclass

WORDS = 16
BITS = 16


class CaseError(ValueError):
    pass


@dataclass(frozen=True)
class Write:
    address: int
    data: int


@dataclass(frozen=True)
class Search:
    key: int


@dataclass(frozen=True)
class Result:
    match: int
    hit: bool
    address: int


def parse(text):
    operations = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        try:
            if words[0] == "write" and len(words) == 3:
                operation = Write(int(words[1], 16), int(words[2], 16))
                if not (0 <= operation.address < WORDS and 0 <= operation.data < 1 << BITS):
                    raise ValueError
            elif words[0] == "search" and len(words) == 2:
                operation = Search(int(words[1], 16))
                if not 0 <= operation.key < 1 << BITS:
                    raise ValueError
            else:
                raise ValueError
        except ValueError:
            raise CaseError(f"line {number}: cannot read '{raw.strip()}'") from None
        operations.append(operation)
    if not any(isinstance(op, Search) for op in operations):
        raise CaseError("no search in the case file")
    return operations


def load(path):
    with open(path) as handle:
        return parse(handle.read())


def expected_results(operations):
    """Answer of each search, from the words written before it."""
    stored = [None] * WORDS
    results = []
    for operation in operations:
        if isinstance(operation, Write):
            stored[operation.address] = operation.data
            continue
        if None in stored:
            raise CaseError("a search reads a word that was never written")
        match = sum(1 << row for row, word in enumerate(stored) if word == operation.key)
        hit = match != 0
        address = (match & -match).bit_length() - 1 if hit else 0
        results.append(Result(match, hit, address))
    return results
