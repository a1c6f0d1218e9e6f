# ----------------------------------------------------------------------------
# test_cases.py : case file reading and expected search results
# ----------------------------------------------------------------------------

import pytest

from canmatch import cases


def words(*data):
    return "\n".join(f"write {address:X} {word:04X}" for address, word in enumerate(data))


FULL = words(*range(0x100, 0x110))


def test_project_case_file_reads():
    operations = cases.load("tests/cases/pattern.txt")
    assert sum(isinstance(op, cases.Write) for op in operations) == 16
    assert sum(isinstance(op, cases.Search) for op in operations) == 8


def test_exact_hit_gives_its_address():
    (result,) = cases.expected_results(cases.parse(FULL + "\nsearch 010B"))
    assert result == cases.Result(match=1 << 11, hit=True, address=11)


def test_lowest_address_wins_among_hits():
    text = FULL + "\nwrite 2 0109\nwrite E 0109\nsearch 0109"
    (result,) = cases.expected_results(cases.parse(text))
    assert result.match == (1 << 2) | (1 << 9) | (1 << 14)
    assert result.address == 2


def test_one_bit_miss_and_no_hit_give_address_zero():
    for key in ("8100", "0001"):
        (result,) = cases.expected_results(cases.parse(FULL + f"\nsearch {key}"))
        assert result == cases.Result(match=0, hit=False, address=0)


def test_later_write_replaces_word():
    text = FULL + "\nsearch 0105\nwrite 5 ABCD\nsearch 0105\nsearch ABCD"
    first, second, third = cases.expected_results(cases.parse(text))
    assert first.address == 5 and not second.hit and third.address == 5


@pytest.mark.parametrize(
    "text",
    [
        "write 1 12345\nsearch 0000",
        "write 10 0000\nsearch 0000",
        "write 1\nsearch 0000",
        "read 1 0000\nsearch 0000",
        "write 1 00G0\nsearch 0000",
        "write 1 0000",
    ],
)
def test_garbled_case_fails(text):
    with pytest.raises(cases.CaseError):
        cases.parse(text)


def test_search_of_unwritten_word_fails():
    with pytest.raises(cases.CaseError):
        cases.expected_results(cases.parse("write 0 0000\nsearch 0000"))


def test_missing_file_fails():
    with pytest.raises(OSError):
        cases.load("tests/cases/no_such_case.txt")
