# ============================================================================
# test_area.py    area roll-up and the instance counts of every sizer
# ============================================================================

import json
import math
import re
from collections import Counter

import pytest

from conftest import CASES, ROOT, SIZED
from daysizer.sizer import SizerError
from daysizer.sizer import amplifier, czgen, dividers, passcell, readout
from daysizer.sizer.common import LAYOUT_FACTOR, area_rollup

TEMPLATES = ROOT / "templates"


# ----------------------------------------------------------------------------
# Instances as the templates draw them
# ----------------------------------------------------------------------------

MOS       = re.compile(r'^\{\{\s*mos\("(\w+)",\s*d\.(\w+),')
PASSIVE   = re.compile(r'^\{\{\s*(?:resistor|capacitor)\("(\w+)",')
CHAIN     = re.compile(r'^\{\{-?\s*chain\("(\w+)",\s*"\w+",\s*"\w+",\s*o\.(\w+),')
RAW       = re.compile(r'^X(\w+)\s.*sky130_fd_pr__(?:res_xhigh_po|cap_mim_m3_1)\s', re.M)
CONDITION = re.compile(r'^\{%-?\s*if cell (==|!=) "(\w+)"\s*-?%\}$')
ELSE      = re.compile(r'^\{%-?\s*else\s*-?%\}$')
ENDIF     = re.compile(r'^\{%-?\s*endif\s*-?%\}$')


def drawn(path, cell=None, operating=None):
    """Instances of each subcircuit: a device group or a passive by its name, with its count."""
    found = {}
    current = None
    conditions = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        where = f"{path.name}:{number}"
        match = CONDITION.match(line)
        if match:
            conditions.append((match.group(1) == "==") == (cell == match.group(2)))
            continue
        if ELSE.match(line):
            conditions[-1] = not conditions[-1]
            continue
        if ENDIF.match(line):
            conditions.pop()
            continue
        if not all(conditions):
            continue
        if line.startswith(".subckt"):
            current = line.replace("{{ cell }}", str(cell)).split()[1]
            found[current] = Counter()
            continue
        if line.startswith(".ends"):
            current = None
            continue
        if current is None or not (line.startswith("X") or line.startswith("{{")):
            continue
        for pattern in (MOS, PASSIVE, RAW):
            match = pattern.match(line)
            if match:
                found[current][match.group(2) if pattern is MOS else match.group(1)] += 1
                break
        else:
            match = CHAIN.match(line)
            if not match:
                raise ValueError(f"{where}: unparsed instance line {line!r}")
            found[current][match.group(1)] += int(operating[match.group(2)])
    if conditions:
        raise ValueError(f"{path.name}: unclosed if")
    return found


def counts(rollup):
    return {row["name"]: row["count"] for row in rollup["rows"]}


def sized(name):
    return json.loads((SIZED / f"{name}.json").read_text())


def test_parser_reads_a_known_template():
    found = drawn(TEMPLATES / "passcell.spice.j2")
    assert found == {"passcell": Counter({"pass": 3, "servo_in": 2, "servo_load": 2,
                                          "servo_gain": 1, "servo_tail": 1, "servo_source": 1,
                                          "C": 1})}


def test_parser_refuses_a_garbled_line():
    with pytest.raises(ValueError, match="unparsed instance line"):
        drawn(CASES / "area_garbled.spice.j2")


@pytest.mark.parametrize("cell", amplifier.CONFIGURATIONS)
def test_amplifier_counts_follow_the_template(cell):
    found = drawn(TEMPLATES / "amplifier.spice.j2", cell)
    size = sized(cell)
    assert {group: len(names) for group, names in amplifier.INSTANCES[cell].items()} == \
        {name: count for name, count in found[cell].items() if name not in ("RZ", "CC")}
    assert counts(amplifier.area(size, LAYOUT_FACTOR)) == dict(found[cell])
    if cell == "amp_invert":
        assert f"{cell}_feedback" not in found
    else:
        assert counts(amplifier.network_area(size, LAYOUT_FACTOR)) == \
            dict(found[f"{cell}_feedback"])


def test_passcell_counts_nine_copies_of_the_template():
    found = drawn(TEMPLATES / "passcell.spice.j2")["passcell"]
    size = sized("passcell")
    assert {group: len(names) for group, names in passcell.INSTANCES.items()} == \
        {name: count for name, count in found.items() if name not in passcell.CAPACITORS}
    rollup = passcell.rule_area(size["devices"], size["operating"])
    assert counts(rollup) == {name: 9 * count for name, count in found.items()}


def test_czgen_counts_follow_the_template():
    found = drawn(TEMPLATES / "czgen.spice.j2")["czgen"]
    size = sized("czgen")
    devices = dict(size["devices"], standin={"type": "nfet", "w": 2.0, "l": 2.0, "nf": 2})
    assert counts(czgen.area(devices, size["operating"])) == dict(found)


@pytest.mark.parametrize("divider, string, prefix", [("divider", "vbstring", ""),
                                                     ("passdivider", "passstring", "pass_")])
def test_divider_counts_are_ten_copies_of_the_template(divider, string, prefix):
    operating = sized("dividers")["operating"]
    found = drawn(TEMPLATES / "dividers.spice.j2", operating=operating)
    rollup = dividers.divider_area(
        operating["width"], operating["unit_length"], operating[f"{prefix}units_signal"],
        operating[f"{prefix}units_common"],
        {"top": operating[f"{prefix}string_top"], "bottom": operating[f"{prefix}string_bottom"]})
    expected = {name: 10 * count for name, count in found[divider].items()}
    expected.update(found[string])
    assert counts(rollup) == expected


# ----------------------------------------------------------------------------
# Roll-up against a hand count
# ----------------------------------------------------------------------------

DEVICES = {"input": {"type": "nfet", "w": 2.0, "l": 1.0, "nf": 1},
           "load":  {"type": "pfet", "w": 4.0, "l": 0.5, "nf": 2}}
INSTANCES = {"input": 2, "load": 1}
RESISTORS = [("R1", 1.0, 10.0, 2)]
CAPACITORS = [("C1", 5.0, 1)]


def test_two_groups_with_a_resistor_and_a_mim():
    # input 2 x 2 x 1.7 x 2, load 4 x 1.2 x 2, R1 2 x 1.5 x 12 x 2, C1 6 x 6
    found = area_rollup(DEVICES, INSTANCES, RESISTORS, CAPACITORS)
    assert [(row["name"], row["kind"], row["count"]) for row in found["rows"]] == \
        [("input", "nfet", 2), ("load", "pfet", 1), ("R1", "resistor", 2), ("C1", "mim", 1)]
    assert [row["each_um2"] for row in found["rows"]] == pytest.approx([6.8, 9.6, 36.0, 36.0])
    assert [row["um2"] for row in found["rows"]] == pytest.approx([13.6, 9.6, 72.0, 36.0])
    assert found["total_um2"] == pytest.approx(131.2)


def test_the_factor_leaves_the_mim_alone():
    found = area_rollup(DEVICES, INSTANCES, RESISTORS, CAPACITORS, factor=1.0)
    assert found["total_um2"] == pytest.approx(6.8 + 4.8 + 36.0 + 36.0)


def test_nine_rules_by_hand():
    # per rule: pass 3 x 0.92 x 4.7 x 2, servo_in 2 x 8 x 4.7 x 2, servo_load
    # 2 x 2 x 8.7 x 2, servo_gain 1 x 1.7 x 2, servo_tail 8 x 2.7 x 2,
    # servo_source 16 x 2.7 x 2 and the 3 um plate 4 x 4, 394.944 in all
    devices = {"pass": {"w": 0.92, "l": 4.0}, "servo_in": {"w": 8.0, "l": 4.0},
               "servo_load": {"w": 2.0, "l": 8.0}, "servo_gain": {"w": 1.0, "l": 1.0},
               "servo_tail": {"w": 8.0, "l": 2.0}, "servo_source": {"w": 16.0, "l": 2.0}}
    found = passcell.rule_area(devices, {"capacitor": 3.0})
    assert found["total_um2"] == pytest.approx(9 * 394.944)


@pytest.mark.parametrize("count", [0, -1, 1.5, True, "2", None])
def test_a_count_that_is_not_a_whole_number_of_at_least_one_fails(count):
    with pytest.raises(SizerError, match="count of input"):
        area_rollup(DEVICES, dict(INSTANCES, input=count))


@pytest.mark.parametrize("resistors, capacitors", [([("R1", 1.0, 10.0, 0)], []),
                                                   ([], [("C1", 5.0, 0)])])
def test_a_passive_count_of_zero_fails(resistors, capacitors):
    with pytest.raises(SizerError, match="whole count"):
        area_rollup(DEVICES, INSTANCES, resistors, capacitors)


def test_a_count_of_one_is_the_least():
    found = area_rollup(DEVICES, dict(INSTANCES, input=1))
    assert found["rows"][0]["um2"] == pytest.approx(6.8)


def test_a_counted_group_without_sizes_fails():
    with pytest.raises(SizerError, match=r"\['tail'\] have no sizes"):
        area_rollup(DEVICES, dict(INSTANCES, tail=1))


def test_a_group_without_a_count_fails():
    with pytest.raises(SizerError, match=r"\['load'\] have no instance count"):
        area_rollup(DEVICES, {"input": 2})


@pytest.mark.parametrize("width", [-2.0, 0.0, "2.0", None, math.nan, math.inf, True])
def test_a_width_that_is_not_a_positive_number_fails(width):
    with pytest.raises(SizerError, match="w of input"):
        area_rollup(dict(DEVICES, input=dict(DEVICES["input"], w=width)), INSTANCES)


def test_a_small_positive_width_passes():
    found = area_rollup(dict(DEVICES, input=dict(DEVICES["input"], w=0.01)), INSTANCES)
    assert found["rows"][0]["each_um2"] == pytest.approx(0.034)


@pytest.mark.parametrize("devices, resistors, capacitors, message", [
    ({"input": {"w": 2.0}}, [], [], "l of input"),
    ({"input": {"w": 2.0, "l": -1.0}}, [], [], "l of input"),
    ({}, [("R1", -1.0, 10.0, 1)], [], "w of R1"),
    ({}, [("R1", 1.0, "10", 1)], [], "l of R1"),
    ({}, [], [("C1", -5.0, 1)], "side of C1"),
    ({}, [("R1", 1.0, 10.0)], [], "needs 4 fields"),
    ({}, [("R1", 1.0, 10.0, 1)], [("R1", 5.0, 1)], "counted twice"),
])
def test_garbled_sizes_fail(devices, resistors, capacitors, message):
    instances = {group: 1 for group in devices}
    with pytest.raises(SizerError, match=message):
        area_rollup(devices, instances, resistors, capacitors)


@pytest.mark.parametrize("factor", [0.0, -2.0, math.nan, "2"])
def test_a_factor_that_is_not_positive_fails(factor):
    with pytest.raises(SizerError, match="layout factor"):
        area_rollup(DEVICES, INSTANCES, factor=factor)


def test_readout_counts_follow_the_templates():
    # the readout's devices and compensation in its template, its 1 pF load
    # in the block's
    found = drawn(TEMPLATES / "readout.spice.j2")["readout"]
    block = (TEMPLATES / "defuzz.spice.j2").read_text()
    load = Counter(match.group(1) for match in RAW.finditer(block))
    size = sized("readout")
    assert {name: count for name, count in found.items() if name not in ("RZ", "CC")} == \
        readout.INSTANCES
    assert counts(readout.area(size)) == dict(found) | {"CL": load["CL"]}
