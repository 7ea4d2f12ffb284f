# ----------------------------------------------------------------------------
# test_rules.py: rule table against the kit's Magic deck
# ----------------------------------------------------------------------------

import os
import re
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.tech"
TABLE = tomllib.loads((ROOT / "tech/rules.toml").read_text())["rules"]

# Statements for devices that the cells never draw
SPECIAL = re.compile(r"SRAM|MV|SONOS|precision|resistor|diode|varactor|fill", re.I)

# Rules that the Magic deck names under another number or not at all
ALIASES = {"difftap.": "diff/tap.", "m1.": "met1.", "ct.": "mcon."}
COMBINED = {("licon.9", "psdm.5a")}
NOT_IN_DECK = {"licon.15", "npc.2", "ct.4"}


def deck():
    """{rule name: [value in nm or nm2]} of the drc section, for the devices the cells draw."""
    text = TECH.read_text()
    start = text.index("\ndrc\n")
    body = text[start:text.index("\nend\n", start)].replace("\\\n", " ")
    found = defaultdict(list)
    for line in body.split("\n"):
        message = re.search(r'"([^"]*)\(([^)]*)\)"\s*$', line.strip())
        if not message or SPECIAL.search(message[1]):
            continue
        head = line[:line.index('"')].split()
        numbers = [word for word in head if word.isdigit()]
        if not numbers:
            continue
        names = [name.strip() for name in message[2].split("+")]
        found[" + ".join(names)].append(int(numbers[0]))
    return found


def deck_name(rule):
    for ours, theirs in ALIASES.items():
        if rule.startswith(ours):
            return theirs + rule[len(ours):]
    return rule


def looser(table, found):
    """Rules of the table looser than the deck, and rules the deck does not name."""
    faults = []
    for rule, value in table.items():
        if rule in NOT_IN_DECK or any(rule in pair for pair in COMBINED):
            continue
        values = found.get(rule) or found.get(deck_name(rule))
        ours = value * 1e6 if rule in ("li.6", "m1.6") else value * 1000
        if not values:
            faults.append(f"{rule}: not in the deck")
        elif ours < min(values) - 1e-6:
            faults.append(f"{rule}: {value} against {min(values)}")
    return faults


def test_every_rule_is_no_looser_than_the_kit():
    assert looser(TABLE, deck()) == []


def test_combined_rules_add_up_to_the_kit():
    found = deck()
    for pair in COMBINED:
        assert round(sum(TABLE[name] for name in pair) * 1000) >= min(found[" + ".join(pair)])


def test_rules_outside_the_deck_are_the_listed_ones():
    found = deck()
    assert {rule for rule in NOT_IN_DECK if found.get(rule) or found.get(deck_name(rule))} == set()
    assert NOT_IN_DECK <= set(TABLE)


def test_a_looser_value_is_caught():
    found = deck()
    assert looser({**TABLE, "li.3": 0.165}, found) == ["li.3: 0.165 against 170"]
    assert looser({**TABLE, "li.3": 0.17}, found) == []
    assert looser({**TABLE, "m1.6": 0.082}, found) == ["m1.6: 0.082 against 83000"]
    assert looser({**TABLE, "nokit.1": 0.1}, found) == ["nokit.1: not in the deck"]
