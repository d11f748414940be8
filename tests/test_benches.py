"""The bench decks feed IBIAS exactly the generator's current while the selector runs: the generator's
100 MOhm output resistance may only be a switch that closes while EN is low."""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = sorted((ROOT / "benches").glob("*.sp"))


def lines(path):
    """the element lines of a deck, without its .control section"""
    found, control = [], False
    for line in path.read_text().lower().splitlines():
        words = line.split("$")[0].split()
        if words and words[0] in (".control", ".endc"):
            control = words[0] == ".control"
        elif words and not control and not words[0].startswith(("*", ".")):
            found.append(words)
    return found


def generator_faults(path):
    """every element other than the generator's current source and its power-down switch on a bias pin"""
    words = lines(path)
    pins = {line[2] for line in words if line[0].startswith("ib")}
    found = []
    for line in words:
        name, nodes = line[0], line[1:3]
        if not pins & set(nodes) or name.startswith(("ib", "x")):
            continue
        if name.startswith("s") and len(line) >= 6 and line[5] == "generator_off":
            rail, enable = line[3], line[4]
            if rail in nodes and enable.startswith("en"):
                continue
        found.append(name)
    return found


@pytest.mark.parametrize("path", DECKS, ids=lambda path: path.stem)
def test_no_bench_feeds_more_than_the_generator(path):
    assert generator_faults(path) == []


def test_every_generator_switch_closes_only_while_en_is_low():
    for path in DECKS:
        text = path.read_text().lower()
        if "generator_off" in text:
            assert ".model generator_off sw vt=1 ron=100meg roff=1e16" in text, path.name


def test_a_resistor_on_the_pin_is_found(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("title\nIB vgen ib 0.5u\nRB vgen ib 100meg\nSRB vgen ib vgen en0 generator_off\n"
                    "SX vgen ib en0 vgen generator_off\nXDUT vdd 0 a b c out ib en baomedi\n"
                    ".control\nlet ib = 1\n.endc\n")
    assert generator_faults(deck) == ["rb", "sx"]
