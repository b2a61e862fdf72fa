# ============================================================================
# test_gmid.py    gm/ID table reader, packing and lookup
# ============================================================================

import math

import numpy as np
import pytest

from daysizer import gmid, spice

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19

# one device at one bias, source and body at 0; gm from the terminal current
# 1 mV either side, because the model's own gm leaves out the series resistance
POINT = """* point    {device} at one bias
VG    g    0    {gate}
VD    d    0    {drain}
XM    d    g    0    0    sky130_fd_pr__{device} W={width} L=1 nf=1
.control
op
let current = {sign} * i(vd) / {width}
echo "id_w = $&current"
alter vg dc = {gate} + {sign_gate} * 0.001
op
let high = {sign} * i(vd)
set high = "$&high"
alter vg dc = {gate} - {sign_gate} * 0.001
op
let low = {sign} * i(vd)
let gm = ($high - low) / 0.002 / {width}
echo "gm_w = $&gm"
.endc
.end
"""

# two gate voltages 60 mV apart, both deep in weak inversion
SLOPE = """* slope    nfet_01v8 drain current in weak inversion
VG    g    0    0
VD    d    0    0.5
XM    d    g    0    0    sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
.control
dc vg 0.20 0.26 0.06
let current = -i(vd)
let low = current[0]
let high = current[1]
echo "id_low = $&low"
echo "id_high = $&high"
.endc
.end
"""

BIAS = {"length": 1.0, "width": 1.0, "vgs": 0.9, "vds": 0.5, "vsb": 0.0}


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def nfet():
    return gmid.load("nfet_01v8", "tt", 27)


def peak_gm_id(temp):
    table = gmid.load("nfet_01v8", "tt", temp)
    vgs = np.arange(0.05, 0.6 + 0.0005, 0.001)
    return float(np.max(table.lookup("gm_id", 1.0, 1.0, vgs, 0.5)))


# ----------------------------------------------------------------------------
# Table names
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, expected", [
    ("nfet_01v8_ss_m40", ("nfet_01v8", "ss", -40)),
    ("nfet_01v8_tt_27",  ("nfet_01v8", "tt", 27)),
    ("pfet_01v8_ff_85",  ("pfet_01v8", "ff", 85)),
])
def test_name_reads_both_ways(name, expected):
    assert gmid.parse_name(name) == expected
    assert gmid.table_name(*expected) == name


@pytest.mark.parametrize("name, message", [
    ("nokit_01v8_tt_27", "known device"),
    ("nfet_01v8_xx_27",  "known device"),
    ("nfet_01v8_tt_100", "not one of"),
    ("nfet_01v8_tt_40",  "not one of"),
    ("nfet_01v8_tt_mx",  "no readable temperature"),
])
def test_bad_name_fails(name, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.parse_name(name)


# ----------------------------------------------------------------------------
# Sweep output
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    """The real sweep deck on a grid of two drain voltages, at tt, 27 C."""
    workdir = tmp_path_factory.mktemp("sweep")
    deck = gmid.render("nfet_01v8", widths=(0.42,), lengths=(0.15,), vsb=(0.0,), vds=(0.01, 0.025))
    spice.run(deck, "tt", workdir, temp=27)
    return (workdir / "table.txt").read_text()


def test_sweep_output_parses(tmp_path, sweep):
    data = gmid.parse(write(tmp_path, sweep))

    steps = len(gmid.VGS)
    assert data.shape == (2 * steps, len(gmid.COLUMNS))
    assert list(data[:, gmid.COLUMNS.index("w")]) == [0.42] * 2 * steps
    assert list(data[:, gmid.COLUMNS.index("vds")]) == [0.01] * steps + [0.025] * steps
    assert np.allclose(data[:, gmid.COLUMNS.index("vgs")], list(gmid.VGS) * 2)


def first_row(text):
    return next(line for line in text.splitlines() if line.split()[0][0].isdigit())


def with_field(row, value):
    fields = row.split()
    return " ".join(fields[:4] + [value] + fields[5:])


@pytest.mark.parametrize("change, message", [
    (lambda row: with_field(row, "1.5e-0x"), "unreadable number"),
    (lambda row: with_field(row, "nan"), "not finite"),
    (lambda row: row.rsplit(None, 1)[0], "fields, expected"),
])
def test_garbled_sweep_output_fails(tmp_path, sweep, change, message):
    row = first_row(sweep)
    with pytest.raises(gmid.GmidError, match=message):
        gmid.parse(write(tmp_path, sweep.replace(row, change(row), 1)))


def test_changed_header_fails(tmp_path, sweep):
    header = sweep.splitlines()[0]
    later = sweep.replace(header, "@@", 1).replace(header, header.replace("cddcol", "cdscol"), 1)
    with pytest.raises(gmid.GmidError, match="header changed"):
        gmid.parse(write(tmp_path, later.replace("@@", header, 1)))


def test_header_with_other_columns_fails(tmp_path, sweep):
    with pytest.raises(gmid.GmidError, match="does not name the columns"):
        gmid.parse(write(tmp_path, sweep.replace("vthcol", "gmcol")))


def test_sweep_output_without_header_fails(tmp_path, sweep):
    rows = [line for line in sweep.splitlines() if "v-sweep" not in line]
    with pytest.raises(gmid.GmidError, match="data before the header"):
        gmid.parse(write(tmp_path, "\n".join(rows)))


def test_empty_sweep_output_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="no header"):
        gmid.parse(write(tmp_path, "\n"))


def test_missing_sweep_output_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="not found"):
        gmid.parse(tmp_path / "table.txt")


def test_incomplete_sweep_is_cut_short(tmp_path, sweep):
    with pytest.raises(gmid.GmidError, match="cut short"):
        gmid.pack(gmid.parse(write(tmp_path, sweep)), gmid.DEVICES["nfet_01v8"])


# ----------------------------------------------------------------------------
# Table files and lookup
# ----------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="not found; run make tables"):
        gmid.load("nfet_01v8", "tt", 27, root=tmp_path)


def test_truncated_table_fails(tmp_path):
    data = (gmid.TABLES / "nfet_01v8_tt_27.npz").read_bytes()
    path = tmp_path / "nfet_01v8_tt_27.npz"
    path.write_bytes(data[:len(data) // 2])

    with pytest.raises(gmid.GmidError, match="not a readable table"):
        gmid.Table(path)


@pytest.mark.parametrize("name, value, message", [
    ("length", 0.3,   "not tabulated"),
    ("width",  0.41,  "finger width = .* outside the table"),
    ("width",  8.01,  "finger width = .* outside the table"),
    ("width",  10.0,  "finger width = .* outside the table"),
    ("vgs",    -0.01, "VGS = .* outside the table"),
    ("vgs",    1.81,  "VGS = .* outside the table"),
    ("vgs",    2.0,   "VGS = .* outside the table"),
    ("vds",    0.001, "VDS = .* outside the table"),
    ("vds",    0.009, "VDS = .* outside the table"),
    ("vds",    1.81,  "VDS = .* outside the table"),
    ("vsb",    -0.01, "VSB = .* outside the table"),
    ("vsb",    1.51,  "VSB = .* outside the table"),
])
def test_lookup_off_the_table_fails(nfet, name, value, message):
    with pytest.raises(gmid.GmidError, match=message):
        nfet.lookup("id_w", **{**BIAS, name: value})


@pytest.mark.parametrize("name, value", [
    ("length", 0.15), ("length", 8.0),
    ("width",  0.42), ("width",  8.0),
    ("vgs",    0.0),  ("vgs",    1.8),
    ("vds",    0.01), ("vds",    1.8),
    ("vsb",    0.0),  ("vsb",    1.5),
])
def test_lookup_at_the_table_edges(nfet, name, value):
    current = nfet.lookup("id_w", **{**BIAS, name: value})
    assert math.isfinite(current) and current > 0


# ----------------------------------------------------------------------------
# Second simulation and hand calculation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device, width, vgs, vds", [
    ("nfet_01v8", 1.0,  0.45,  0.5),
    ("nfet_01v8", 1.0,  0.9,   0.5),
    ("nfet_01v8", 0.53, 1.454, 0.01),
    ("nfet_01v8", 2.0,  0.9,   0.5),
    ("pfet_01v8", 1.0,  0.9,   0.5),
    # linear region between the VDS grid points
    ("nfet_01v8", 0.54, 0.7,   0.0175),
    ("nfet_01v8", 0.54, 1.0,   0.035),
    ("pfet_01v8", 1.0,  1.2,   0.075),
])
def test_table_matches_a_fresh_operating_point(tmp_path, device, width, vgs, vds):
    sign = gmid.DEVICES[device]
    deck = POINT.format(device=device, width=width, gate=sign * vgs, drain=sign * vds,
                        sign=-sign, sign_gate=sign)
    found = spice.run(deck, "tt", tmp_path, expect=["id_w", "gm_w"], temp=27)

    table = gmid.load(device, "tt", 27)
    assert table.lookup("id_w", 1.0, width, vgs, vds) == pytest.approx(found["id_w"], rel=0.02)
    assert table.lookup("gm_w", 1.0, width, vgs, vds) == pytest.approx(found["gm_w"], rel=0.02)


def test_weak_inversion_peak_is_one_over_n_ut(tmp_path):
    found = spice.run(SLOPE, "tt", tmp_path, expect=["id_low", "id_high"], temp=27)
    thermal = BOLTZMANN * (27 + 273.15) / CHARGE
    slope_factor = 0.06 / (thermal * math.log(found["id_high"] / found["id_low"]))

    assert peak_gm_id(27) == pytest.approx(1 / (slope_factor * thermal), rel=0.05)


def test_peak_scales_with_absolute_temperature():
    expected = (85 + 273.15) / (-40 + 273.15)
    assert peak_gm_id(-40) / peak_gm_id(85) == pytest.approx(expected, rel=0.10)
