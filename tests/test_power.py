from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = {"xcore": "vdd_core", "xswitches": "vdd_switches", "xcomparator_up": "vdd_comparator_up",
            "xcomparator_down": "vdd_comparator_down", "xclkgen": "vdd_clkgen"}


def subcircuit(text, name):
    """Header words and element lines of one subcircuit, continuations joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise ValueError(f"{name}: {len(starts)} definitions")
    end = next(k for k in range(starts[0], len(lines)) if lines[k].split()[0] == ".ends")
    return lines[starts[0]].split()[2:], [line.split() for line in lines[starts[0] + 1:end]]


def split_supplies(ports, elements):
    """swecyc_adc with each block's vdd renamed to its own supply port."""
    index = ports.index("vdd")
    ports = ports[:index] + list(SUPPLIES.values()) + ports[index + 1:]
    elements = [[SUPPLIES[words[0]] if word == "vdd" and words[0] in SUPPLIES else word for word in words]
                for words in elements]
    return ports, elements


def compare(adc_text, deck_text):
    expected = split_supplies(*subcircuit(adc_text, "swecyc_adc"))
    if subcircuit(deck_text, "swecyc_adc_supplies") != expected:
        raise ValueError("swecyc_adc_supplies differs from swecyc_adc")


def test_deck_builds_the_converter():
    compare((ROOT / "spice/swecyc_adc.spice").read_text(), (ROOT / "benches/power.sp").read_text())


@pytest.mark.parametrize("change", [
    ("cwire_outp outp vss 20f", "cwire_outp outp vss 10f"),
    ("vdd_comparator_down vss swecyc_comparator", "vdd_comparator_up vss swecyc_comparator"),
    ("strobe dp vdd_comparator_up", "strobe dp vdd_switches"),
    ("cwire_cmfb cmfb vss 15f\n", ""),
])
def test_changed_copy_fails(change):
    deck = (ROOT / "benches/power.sp").read_text()
    assert change[0] in deck
    with pytest.raises(ValueError):
        compare((ROOT / "spice/swecyc_adc.spice").read_text(), deck.replace(change[0], change[1], 1))


def test_missing_copy_fails():
    with pytest.raises(ValueError):
        compare((ROOT / "spice/swecyc_adc.spice").read_text(), "power\n.end\n")
