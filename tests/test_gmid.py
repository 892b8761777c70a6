"""gm/ID tables against the kit's own simulation"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from surebridge import models
from surebridge.sizing import gmid

CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
DEVICES = ("nfet_01v8", "pfet_01v8_lvt")

# the table and an ngspice .op agree this closely
AGREEMENT = 0.02

# device, corner, vsb, length, gate voltage off the 10 mV grid in moderate inversion
OPERATING_POINTS = [
    ("nfet_01v8", models.TT, 0, 1, 0.655),
    ("nfet_01v8", models.TT, 0.3, 4, 0.725),
    ("nfet_01v8", models.SS_COLD, 0, 0.15, 0.745),
    ("nfet_01v8", models.FF_HOT, 0.3, 16, 0.585),
    ("pfet_01v8_lvt", models.TT, 0, 1, 0.455),
    ("pfet_01v8_lvt", models.SS_COLD, 0, 4, 0.565),
    ("pfet_01v8_lvt", models.FF_HOT, 0.3, 0.5, 0.305),
]


def simulate_operating_point(folder, device, corner, vsb, length, gate, saved):
    """The named operating-point values of one fet from an ngspice .op;
    saved maps each name to the device's own value."""
    folder.mkdir(parents=True, exist_ok=True)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    model = gmid.PREFIX + device
    if device.startswith("nfet"):
        bias = ["Vd d 0 0.6", f"Vg g 0 {gate:g}", f"Vb b 0 {-vsb:g}"]
        terminals = "d g 0 b"
    else:
        vdd = corner.vdd
        bias = [f"Vs s 0 {vdd:g}", f"Vd d 0 {vdd - 0.6:g}", f"Vg g 0 {vdd - gate:g}", f"Vb b 0 {vdd + vsb:g}"]
        terminals = "d g s b"
    instance = f"@m.xm.m{model}"
    lines = [f"* one {device} w=5 l={length:g} at {corner.name}",
             *models.header(corner), *bias,
             f"Xm {terminals} {model} w=5 l={length:g}",
             ".control", "set numdgt=10", "op",
             *(f"let {name} = {instance}[{value}]" for name, value in saved.items()),
             "print " + " ".join(saved), ".endc", ".end"]
    (folder / "op.sp").write_text("\n".join(lines) + "\n")

    # keep ngspice to one thread
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run([ngspice, "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-3000:]
    assert "error" not in log.lower(), log[-3000:]
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    assert set(figures) == set(saved), log[-3000:]
    return figures


def operating_point(folder, device, corner, vsb, length, gate):
    """gm/ID, gm/gds, fT and ID/W of one fet from an ngspice .op."""
    saved = {"current": "id", "gm": "gm", "gds": "gds", "cgg": "cgg"}
    figures = simulate_operating_point(folder, device, corner, vsb, length, gate, saved)
    assert set(figures) == {"current", "gm", "gds", "cgg"}
    return {"gm_id": figures["gm"] / figures["current"], "gm_gds": figures["gm"] / figures["gds"],
            "ft": figures["gm"] / (2 * math.pi * figures["cgg"]), "id_w": figures["current"] / 5}


def planted(tmp_path, length, gate, field, change):
    """The committed nfet table at tt with one value of one row changed."""
    source = gmid.TABLES / gmid.table_name("nfet_01v8", "tt", 0)
    column = 2 + gmid.FIELDS.index(field)
    lines = source.read_text().splitlines()
    for number, line in enumerate(lines[3:], 3):
        fields = line.split()
        if float(fields[0]) == length and float(fields[1]) == gate:
            before = float(fields[column])
            fields[column] = f"{change(before, lines, number, column):.5g}"
            lines[number] = " ".join(fields)
            print(f"planted {field} {fields[column]} for {before:.5g} at l={length:g} um, vgs {gate:g} V",
                  flush=True)
            break
    else:
        pytest.fail(f"{source} has no row at l={length:g} um, vgs {gate:g} V")
    path = tmp_path / source.name
    path.write_text("\n".join(lines) + "\n")
    return path


def neighbour(lines, number, column, offset):
    return float(lines[number + offset].split()[column])


def test_committed_tables_read():
    names = sorted(gmid.table_name(device, corner.name, vsb)
                   for device in DEVICES for corner in models.CI_CORNERS for vsb in gmid.VSBS)
    found = sorted(path.name for path in gmid.TABLES.glob("*.txt"))
    print(f"{len(found)} tables, {sum(path.stat().st_size for path in gmid.TABLES.glob('*.txt')) / 1000:.0f} kB "
          f"in all", flush=True)
    assert found == names
    for device in DEVICES:
        for corner in models.CI_CORNERS:
            for vsb in gmid.VSBS:
                table = gmid.load(device, corner, vsb)
                limit = 1 / gmid.thermal_voltage(table.temp)
                peaks = [float(curve.values["gm_id"].max()) for curve in table.curves.values()]
                print(f"{table.path.name}: {table.temp:g} C, lengths {', '.join(f'{l:g}' for l in table.lengths)} "
                      f"um; weak-inversion peak of gm/ID {min(peaks):.2f} to {max(peaks):.2f} /V "
                      f"against 1/UT = {limit:.2f} /V", flush=True)
                assert table.lengths == gmid.DEVICES[device].lengths
                assert table.width == gmid.WIDTH and table.vds == gmid.VDS


@pytest.mark.parametrize("device", DEVICES)
def test_point_past_each_edge_fails(device):
    table = gmid.load(device, models.TT, 0)
    gate = gmid.DEVICES[device].voltages[0]
    low, high = table.vgs_range(1)
    least, greatest = table.gm_id_range(1)
    print(f"{table.path.name}: l {table.lengths[0]:g}..{table.lengths[-1]:g} um, {gate} {low:g}..{high:g} V, "
          f"gm/ID at l=1 um {least:.3f}..{greatest:.3f} /V", flush=True)

    # the edges themselves are points of the table
    for point in (table.at_vgs(1, low), table.at_vgs(1, high), table.at_gm_id(1, least),
                  table.at_gm_id(1, greatest)):
        print(f"  edge: {gate} {point.vgs:.4f} V, gm/ID {point.gm_id:.3f} /V, ID/W {point.id_w:.4g} A/um",
              flush=True)
    cases = [
        (lambda: table.at_vgs(1, low - 0.001), [f"{gate} -0.001 V", f"{low:g}..{high:g} V"]),
        (lambda: table.at_vgs(1, high + 0.001), [f"{gate} {high + 0.001:g} V", f"{low:g}..{high:g} V"]),
        (lambda: table.at_vgs(table.lengths[0] - 0.001, 0.6), [f"l {table.lengths[0] - 0.001:g} um", "lengths"]),
        (lambda: table.at_gm_id(table.lengths[-1] + 0.001, 10), [f"l {table.lengths[-1] + 0.001:g} um", "16 um"]),
        (lambda: table.at_gm_id(0.7, 10), ["l 0.7 um is not one of", "does not interpolate"]),
        (lambda: table.at_gm_id(1, greatest + 0.01), [f"gm/id {greatest + 0.01:g} /V", "above the greatest"]),
        (lambda: table.at_gm_id(1, least - 0.01), [f"gm/id {least - 0.01:g} /V", "below the least"]),
    ]
    for lookup, words in cases:
        with pytest.raises(gmid.TableError) as failure:
            lookup()
        print(f"  refused: {failure.value}", flush=True)
        for word in words:
            assert word in str(failure.value)


@pytest.mark.parametrize("device", DEVICES)
def test_current_density_lookup(device):
    # the point at a gate voltage's own ID/W is that gate voltage again
    table = gmid.load(device, models.TT, 0)
    point = table.at_vgs(4, 0.55)
    again = table.at_id_w(4, point.id_w)
    print(f"{table.path.name}: {point.vgs:.4f} V -> {point.id_w:.5g} A/um -> {again.vgs:.5f} V", flush=True)
    assert again.vgs == pytest.approx(0.55, abs=1e-4)
    assert again.gm_id == pytest.approx(point.gm_id, rel=1e-3)

    # the least and greatest densities are points; just past either is refused
    densities = table.curve(4).values["id_w"]
    low, high = float(densities[0]), float(densities[-1])
    assert table.at_id_w(4, low).vgs == pytest.approx(table.vgs_range(4)[0])
    assert table.at_id_w(4, high).vgs == pytest.approx(table.vgs_range(4)[1])
    for density in (low * 0.999, high * 1.001):
        with pytest.raises(gmid.TableError, match="id/w .* lies outside") as failure:
            table.at_id_w(4, density)
        print(f"  refused: {failure.value}", flush=True)
    with pytest.raises(gmid.TableError, match="not one of"):
        table.at_id_w(3, point.id_w)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="no such table") as failure:
        gmid.load("nfet_01v8", models.TT, 0, folder=tmp_path)
    print(f"refused: {failure.value}", flush=True)


def test_table_of_another_corner_fails(tmp_path):
    shutil.copy(gmid.TABLES / gmid.table_name("nfet_01v8", "tt", 0),
                tmp_path / gmid.table_name("nfet_01v8", "ss_cold", 0))
    with pytest.raises(gmid.TableError, match="not nfet_01v8 at ss_cold") as failure:
        gmid.load("nfet_01v8", models.SS_COLD, 0, folder=tmp_path)
    print(f"refused: {failure.value}", flush=True)


def test_hand_made_table_reads():
    table = gmid.read(CASES / "gmid_good.txt")
    point = table.at_gm_id(4, 15)
    print(f"gmid_good.txt: lengths {table.lengths}, at l=4 um and gm/ID 15 /V: vgs {point.vgs:.4f} V, "
          f"ID/W {point.id_w:.4g} A/um", flush=True)
    assert table.lengths == (1, 4)


@pytest.mark.parametrize("name, words", [
    ("gmid_no_generator.txt", [":1:", "not the generator line"]),
    ("gmid_short_row.txt", [":8:", "10 fields where the header names 11"]),
    ("gmid_not_number.txt", [":9:", "'1.9413e-O6' is not a number"]),
    ("gmid_empty.txt", ["is empty"]),
    ("gmid_no_rows.txt", ["holds no rows"]),
])
def test_unreadable_table_fails(name, words):
    with pytest.raises(gmid.TableError) as failure:
        gmid.read(CASES / name)
    print(f"{name}: {failure.value}", flush=True)
    for word in words:
        assert word in str(failure.value)


def test_swapped_capacitance_columns_fail():
    # gmid_good.txt with its cgs/w and cdg/w columns swapped
    with pytest.raises(gmid.TableError) as failure:
        gmid.read(CASES / "gmid_swapped_capacitances.txt")
    print(f"gmid_swapped_capacitances.txt: {failure.value}", flush=True)
    for word in ("l=1 um", "cdg/w -1.9222e-15 F/um at vgs 0.4 V", "half of cgg/w, 1.6121e-15 F/um"):
        assert word in str(failure.value)


@pytest.mark.parametrize("field, name", [("cgs_w", "cgs/w"), ("cdg_w", "cdg/w")])
def test_positive_transcapacitance_fails(field, name, tmp_path):
    path = planted(tmp_path, 1, 0.8, field, lambda value, *_: -value)
    with pytest.raises(gmid.TableError, match=f"{name} .* at vgs 0.8 V is not negative") as failure:
        gmid.read(path)
    print(f"refused: {failure.value}", flush=True)


def test_gm_id_past_weak_inversion_limit_fails(tmp_path):
    limit = 1 / gmid.thermal_voltage(models.TT.temp)
    path = planted(tmp_path, 1, 0.1, "gm_id", lambda value, *_: limit * 1.001)
    with pytest.raises(gmid.TableError, match="exceeds the weak-inversion limit 1/UT") as failure:
        gmid.read(path)
    print(f"refused: {failure.value}", flush=True)


def test_falling_current_fails(tmp_path):
    path = planted(tmp_path, 1, 0.8, "id_w",
                   lambda value, lines, number, column: neighbour(lines, number, column, -1) * 0.999)
    with pytest.raises(gmid.TableError, match="id/w does not rise") as failure:
        gmid.read(path)
    print(f"refused: {failure.value}", flush=True)


def test_rising_gm_id_above_threshold_fails(tmp_path):
    path = planted(tmp_path, 1, 1.0, "gm_id",
                   lambda value, lines, number, column: neighbour(lines, number, column, -1) * 1.001)
    with pytest.raises(gmid.TableError, match="gm/id does not fall .* above threshold") as failure:
        gmid.read(path)
    print(f"refused: {failure.value}", flush=True)


@pytest.mark.parametrize("device, corner, vsb, length, gate", OPERATING_POINTS,
                         ids=[f"{d}-{c.name}-vsb{v:g}-l{l:g}" for d, c, v, l, _ in OPERATING_POINTS])
def test_table_agrees_with_operating_point(device, corner, vsb, length, gate, tmp_path):
    table = gmid.load(device, corner, vsb)
    simulated = operating_point(tmp_path, device, corner, vsb, length, gate)
    looked_up = table.at_vgs(length, gate)
    inverted = table.at_gm_id(length, simulated["gm_id"])
    print(f"{device} {corner.name} vsb {vsb:g} V l={length:g} um at {gate:g} V: ngspice gm/ID "
          f"{simulated['gm_id']:.4f} /V, gm/gds {simulated['gm_gds']:.2f}, fT {simulated['ft'] / 1e9:.5f} GHz, "
          f"ID/W {simulated['id_w']:.5g} A/um", flush=True)
    print(f"  table at the gate voltage: gm/ID {looked_up.gm_id:.4f}, gm/gds {looked_up.gm_gds:.2f}, "
          f"fT {looked_up.ft / 1e9:.5f} GHz, ID/W {looked_up.id_w:.5g}", flush=True)
    print(f"  table at ngspice's gm/ID: gate {inverted.vgs:.4f} V, ID/W {inverted.id_w:.5g}", flush=True)
    for field in ("gm_id", "gm_gds", "ft", "id_w"):
        error = getattr(looked_up, field) / simulated[field] - 1
        print(f"  {field}: {error * 100:+.3f} %", flush=True)
        assert abs(error) < AGREEMENT, field
    assert inverted.vgs == pytest.approx(gate, abs=0.002)
    assert inverted.id_w == pytest.approx(simulated["id_w"], rel=AGREEMENT)


def test_capacitances_agree_with_operating_point(tmp_path):
    # one finger in saturation in moderate inversion, off the 10 mV grid
    length, gate = 1, 0.655
    table = gmid.load("nfet_01v8", models.TT, 0)
    saved = {"cgg": "cgg", "cgs": "cgs", "cdg": "cdg"}
    simulated = simulate_operating_point(tmp_path, "nfet_01v8", models.TT, 0, length, gate, saved)
    looked_up = table.at_vgs(length, gate)
    print(f"nfet_01v8 tt vsb 0 V l={length:g} um at {gate:g} V, one {gmid.WIDTH:g} um finger: ngspice cgg "
          f"{simulated['cgg']:.5g} F, cgs {simulated['cgs']:.5g} F, cdg {simulated['cdg']:.5g} F "
          f"(-cdg/cgg {-simulated['cdg'] / simulated['cgg']:.3f})", flush=True)
    print(f"  table: cgg/w {looked_up.cgg_w:.5g}, cgs/w {looked_up.cgs_w:.5g}, cdg/w {looked_up.cdg_w:.5g} F/um",
          flush=True)
    for field, name in (("cgg_w", "cgg"), ("cgs_w", "cgs"), ("cdg_w", "cdg")):
        error = getattr(looked_up, field) * gmid.WIDTH / simulated[name] - 1
        print(f"  {field}: {error * 100:+.3f} %", flush=True)
        assert abs(error) < AGREEMENT, field

    # ngspice's signs, which the table keeps
    assert simulated["cgs"] < 0 and simulated["cdg"] < 0


def test_committed_tables_equal_a_fresh_build(tmp_path):
    assert gmid.main(["--out", str(tmp_path)]) == 0
    built = sorted(path.name for path in tmp_path.glob("*.txt"))
    committed = sorted(path.name for path in gmid.TABLES.glob("*.txt"))
    assert built == committed
    for name in built:
        same = (tmp_path / name).read_bytes() == (gmid.TABLES / name).read_bytes()
        print(f"{name}: {'equal' if same else 'DIFFERS'}", flush=True)
        assert same, f"{name} differs from a fresh build; run make tables and copy build/sizing/tables"
