# ---------------------------------------------------------------------------
# test_diffusion_resistor.py   Diffusion resistor: netlist, ports, limits, value
# ---------------------------------------------------------------------------

import random
import re
import tomllib
from pathlib import Path

import pytest

from nyara.catalog import primitives
from nyara.geometry import GRID, NM_PER_UM, um
from nyara.ngspice import check_log, model_library, read_figures, run_ngspice
from nyara.primitives import diffusion_resistor as module
from nyara.primitives.diffusion_resistor import DEVICE, diffusion_resistor

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "primitives.limits.toml"

# extracted by signoff's pex (parasitics "rc") from the catalogued bias size
BIAS_SIZE = dict(w=0.5, l=50.5, segments=8, dummies=1)
EXTRACTED = ROOT / "tests" / "fixtures" / "diffusion_resistor" / "diffres_w0p5_l50p5_s8_d1.spice"
TOLERANCE = 0.05


def devices(cell):
    return [line.split() for line in cell.spice().splitlines() if line.startswith("X")]


# ---------------------------------------------------------------------------
# Netlist and ports
# ---------------------------------------------------------------------------

def test_one_kit_device_per_segment_in_series():
    cell = diffusion_resistor(w=0.5, l=50.5, segments=8, dummies=1)
    assert cell.port_order == ["A", "B", "SUB"]
    lines = devices(cell)
    assert len(lines) == 8
    nets = ["A"] + [f"n{k}" for k in range(1, 8)] + ["B"]
    for k, words in enumerate(lines):
        assert words == [f"Xr{k}", nets[k], nets[k + 1], "SUB", DEVICE, "w=0.5", "l=50.5"]
    assert not re.search(r"\bm\s*=", cell.spice(), re.I)


def test_one_segment_runs_from_a_to_b():
    lines = devices(diffusion_resistor(w=1.0, l=10.0, segments=1, dummies=0))
    assert lines == [["Xr0", "A", "B", "SUB", DEVICE, "w=1", "l=10"]]


def test_kit_pin_order_is_t1_t2_b():
    text = (model_library().parent / "continuous" / "models_resistors.spice").read_text()
    match = re.search(rf"^\.subckt\s+{DEVICE}\s+(.*)$", text, re.M)
    assert match, f"no subcircuit {DEVICE} in the kit's resistor models"
    assert match.group(1).split()[:3] == ["t1", "t2", "b"]


def drawn_bodies(cell):
    """Resistor markers from left to right."""
    return sorted((r for layer, r in cell.flat_shapes() if layer == "diffres"), key=lambda r: r.x0)


@pytest.mark.parametrize("segments,b_end", [(8, "bottom"), (3, "top"), (1, "top")])
def test_ports_on_met1_at_the_chain_ends(segments, b_end):
    cell = diffusion_resistor(w=0.5, l=10.0, segments=segments, dummies=2)
    ports = {port.name: port for port in cell.ports}
    assert set(ports) == {"A", "B", "SUB"}
    assert all(port.layer == "met1" for port in ports.values())
    bodies = drawn_bodies(cell)
    assert len(bodies) == segments + 4
    first, last = bodies[2], bodies[2 + segments - 1]
    a, b = ports["A"].rect, ports["B"].rect
    assert first.x0 <= a.x0 and a.x1 <= first.x1 and a.y1 < first.y0
    assert last.x0 <= b.x0 and b.x1 <= last.x1
    assert (b.y1 < last.y0) if b_end == "bottom" else (b.y0 > last.y1)
    ring = ports["SUB"].rect
    assert ring.y1 < a.y0 and ring.x0 < bodies[0].x0 and ring.x1 > bodies[-1].x1


def test_marker_covers_each_body_exactly():
    cell = diffusion_resistor(w=0.42, l=2.1, segments=3, dummies=2)
    bodies = drawn_bodies(cell)
    strips = [r for layer, r in cell.flat_shapes() if layer == "diff"]
    assert len(bodies) == len(strips) == 7
    for body in bodies:
        assert (body.width, body.height) == (420, 2100)
        assert any(s.x0 == body.x0 and s.x1 == body.x1 and s.contains(body) for s in strips)
    (implant,) = [r for layer, r in cell.flat_shapes() if layer == "nsdm"]
    assert all(implant.contains(s) for s in strips)


def test_dummies_are_tied_to_the_ring_in_li1():
    cell = diffusion_resistor(w=0.5, l=10.0, segments=2, dummies=1)
    ring = cell.port("SUB").rect
    top = max(r.y1 for layer, r in cell.flat_shapes() if layer == "met1")
    bodies = drawn_bodies(cell)
    for dummy in (bodies[0], bodies[-1]):
        straps = [r for layer, r in cell.flat_shapes() if layer == "li1"
                  and dummy.x0 <= r.x0 and r.x1 <= dummy.x1]
        assert any(r.y0 < ring.y1 for r in straps)
        assert any(r.y1 > top - ring.height for r in straps)


def test_catalog_holds_the_bias_size_and_another():
    names = [cell.name for cell in primitives() if cell.name.startswith("diffres_")]
    assert len(names) >= 2
    assert "diffres_w0p5_l50p5_s8_d1" in names
    assert BIAS_SIZE["segments"] * BIAS_SIZE["l"] == pytest.approx(404)


# ---------------------------------------------------------------------------
# Odd widths: an odd count of 5 nm steps across the strip
# ---------------------------------------------------------------------------

ODD_WIDTH_SIZES = [dict(w=0.525, l=2.1, segments=1, dummies=0),
                   dict(w=0.715, l=24.425, segments=4, dummies=1)]

# sizes inside the limits drawn at random; no upper limit is documented, so
# w stops at 2 um, l at 25 um, segments at 8 and dummies at 2
DRAW_SEED = 20261223
DRAW_COUNT = 100


def all_on_grid(cell):
    return all(rect.on_grid() for _, rect in cell.flat_shapes())


def odd_width(size):
    return round(size["w"] * NM_PER_UM) // GRID % 2 == 1


def random_sizes(seed, count):
    draw = random.Random(seed)
    return [dict(w=um(draw.randrange(420, 2005, GRID)), l=um(draw.randrange(2100, 25005, GRID)),
                 segments=draw.randint(1, 8), dummies=draw.randint(0, 2))
            for _ in range(count)]


@pytest.mark.parametrize("size", ODD_WIDTH_SIZES)
def test_odd_width_builds_on_grid(size):
    cell = diffusion_resistor(**size)
    assert all_on_grid(cell)
    assert len(devices(cell)) == size["segments"]


@pytest.mark.parametrize("size", ODD_WIDTH_SIZES)
def test_odd_width_contacts_within_half_a_step_of_the_strip_centre(size):
    cell = diffusion_resistor(**size)
    bodies = drawn_bodies(cell)
    strips = [r for layer, r in cell.flat_shapes() if layer == "diff"]
    mcons = [r for layer, r in cell.flat_shapes() if layer == "mcon"]
    for body in bodies[size["dummies"]:size["dummies"] + size["segments"]]:
        (strip,) = [s for s in strips if s.contains(body)]
        ends = [m for m in mcons if strip.contains(m)]
        assert any(m.y1 < body.y0 for m in ends) and any(m.y0 > body.y1 for m in ends)
        assert all(abs((m.x0 + m.x1) - (body.x0 + body.x1)) == GRID for m in ends)


def test_catalog_holds_both_odd_widths():
    names = [cell.name for cell in primitives()]
    for size in ODD_WIDTH_SIZES:
        assert odd_width(size)
        assert diffusion_resistor(**size).name in names


def test_random_draws_build_on_grid():
    sizes = random_sizes(DRAW_SEED, DRAW_COUNT)
    assert sum(odd_width(size) for size in sizes) >= DRAW_COUNT // 4
    failed = []
    for size in sizes:
        try:
            cell = diffusion_resistor(**size)
        except ValueError as error:
            failed.append(f"{size}: {error}")
            continue
        if not all_on_grid(cell):
            failed.append(f"{size}: shapes off the grid")
    assert not failed, f"{len(failed)} of {DRAW_COUNT} draws failed:\n" + "\n".join(failed)


# ---------------------------------------------------------------------------
# Refused parameters: the limit passes, a step past it fails
# ---------------------------------------------------------------------------

def test_width_limit():
    diffusion_resistor(w=0.42, l=2.1, segments=1, dummies=0)
    with pytest.raises(ValueError, match=rf"segment width w = 0.415 um is below the 0.42 um "
                                         rf"minimum of {DEVICE}"):
        diffusion_resistor(w=0.415)


def test_length_limit():
    diffusion_resistor(w=0.5, l=2.1, segments=1, dummies=0)
    with pytest.raises(ValueError, match=rf"segment length l = 2.095 um is below the 2.1 um "
                                         rf"minimum of {DEVICE}"):
        diffusion_resistor(l=2.095)


def test_count_limits_pass():
    diffusion_resistor(w=0.5, l=2.1, segments=1, dummies=0)


@pytest.mark.parametrize("segments", [0, -1, 2.0, True, "8"])
def test_bad_segments_refused(segments):
    with pytest.raises(ValueError, match="segments = .* must be a whole number of at least 1"):
        diffusion_resistor(segments=segments)


@pytest.mark.parametrize("dummies", [-1, 1.0, None])
def test_bad_dummies_refused(dummies):
    with pytest.raises(ValueError, match="dummies = .* must be a whole number of at least 0"):
        diffusion_resistor(dummies=dummies)


@pytest.mark.parametrize("name,value,label", [("w", 0.5025, "segment width w"),
                                              ("l", 50.5025, "segment length l")])
def test_off_grid_refused(name, value, label):
    with pytest.raises(ValueError, match=f"{label} = {value} um is off the 5 nm grid"):
        diffusion_resistor(**{name: value})


@pytest.mark.parametrize("name", ["w", "l"])
def test_missing_size_refused(name):
    with pytest.raises(ValueError, match="must be a number of microns"):
        diffusion_resistor(**{name: None})


def test_refused_before_drawing(monkeypatch):
    monkeypatch.setattr(module, "draw_resistor", lambda *a: pytest.fail("drawn before checking"))
    with pytest.raises(ValueError):
        module.diffusion_resistor(segments=0)


# ---------------------------------------------------------------------------
# Value: hand figure from the kit's sheet resistance against the extraction
# ---------------------------------------------------------------------------

def tt_section():
    text = model_library().read_text()
    match = re.search(r"^\.lib\s+tt\s*$(.*?)^\.endl\s+tt\b", text, re.M | re.S)
    assert match, "no tt section in the kit's model library"
    return match.group(1)


def tt_parameter(section, name):
    values = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)", section, re.M | re.I)
    assert len(values) == 1, f"the tt section sets {name} {len(values)} times"
    return float(values[0])


def sheet_resistance():
    """rsh of the kit's res_generic_nd body at tt, in Ohm per square."""
    combined = model_library().parent
    models = (combined / "continuous" / "models_resistors.spice").read_text()
    body = re.search(rf"^\.subckt\s+{DEVICE}\b(.*?)^\.ends", models, re.M | re.S)
    assert body, f"no subcircuit {DEVICE} in the kit's resistor models"
    model = re.search(r"^r\S*\s+\S+\s+\S+\s+(\S+)", body.group(1), re.M | re.I).group(1)
    card = re.search(rf"^\.model\s+{model}\s+r\b.*?\brsh\s*=\s*\{{(\w+)\}}", models, re.M | re.I)
    assert card, f"no plain rsh on the model {model}"
    parameter = card.group(1)

    # the tt section's parameter files; its Monte Carlo term is off
    section = tt_section()
    assert tt_parameter(section, "MC_PR_SWITCH") == 0
    factor = tt_parameter(section, "corner_factor")
    found = []
    for include in re.findall(r"^\.include\s+(\S+)", section, re.M):
        text = (combined / include.strip("\"'")).read_text()
        found += re.findall(rf"^\.param\s+{parameter}\s*=\s*\{{([^}}]*)\}}", text, re.M)
    assert len(found) == 1, f"the tt files set {parameter} {len(found)} times"
    terms = re.fullmatch(r"\s*([\d.]+)\s*\+\s*corner_factor\s*\*\s*([-\d.]+)\s*", found[0])
    assert terms, f"{parameter} = {found[0]} is not 'nominal + corner_factor * step'"
    return float(terms.group(1)) + factor * float(terms.group(2))


def hand_ohms(w, l, segments, rsh):
    return segments * l / w * rsh


def tt_temperature():
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    (tt,) = [corner for corner in corners if corner["name"] == "tt"]
    return tt["temp"]


def extracted_ohms(netlist, name, folder):
    """A to B of an extracted subcircuit at tt in ngspice, SUB at ground."""
    deck = "\n".join([
        f"* {name} at tt", f".lib {model_library()} tt", f".temp {tt_temperature()}", netlist,
        "Va a 0 1", f"Xdut a 0 0 {name}",
        ".control", "set num_threads=1", "op", "let r_ohm = -1 / i(Va)",
        'echo "r_ohm = $&r_ohm"', ".endc", ".end", ""])
    log = run_ngspice(deck, folder)
    check_log(log)
    return read_figures(log, ["r_ohm"])["r_ohm"]


def chain(netlist):
    """Extracted res_generic_nd lines off SUB, and the count with every terminal on SUB."""
    lines = [line.split() for line in netlist.splitlines() if line.startswith("X")]
    assert all(words[4] == DEVICE for words in lines)
    shorted = [w for w in lines if all(net.split("__")[0] == "SUB" for net in w[1:4])]
    return [w for w in lines if w not in shorted], len(shorted)


def test_kit_sheet_resistance_is_120_ohm_at_tt():
    assert sheet_resistance() == pytest.approx(120.0)


def test_fixture_is_the_catalogued_bias_size():
    cell = diffusion_resistor(**BIAS_SIZE)
    assert cell.name in [c.name for c in primitives()]
    segments, shorted = chain(EXTRACTED.read_text())
    drawn = devices(cell)
    assert len(segments) == len(drawn) and shorted == 2 * BIAS_SIZE["dummies"]
    assert sorted(w[5:] for w in segments) == sorted(w[5:] for w in drawn)


def test_extracted_total_at_tt_against_hand_value(tmp_path):
    hand = hand_ohms(BIAS_SIZE["w"], BIAS_SIZE["l"], BIAS_SIZE["segments"], sheet_resistance())
    extracted = extracted_ohms(EXTRACTED.read_text(), "diffres_w0p5_l50p5_s8_d1", tmp_path)
    assert extracted == pytest.approx(hand, rel=TOLERANCE)


def test_tolerance_catches_a_lost_segment_and_a_doubled_width(tmp_path):
    hand = hand_ohms(BIAS_SIZE["w"], BIAS_SIZE["l"], BIAS_SIZE["segments"], sheet_resistance())
    text = EXTRACTED.read_text()
    segments, _ = chain(text)

    # one segment shorted by a wire
    lost = " ".join(segments[0])
    t1, t2 = segments[0][1:3]
    shorted = text.replace(lost, f"Rlost {t1} {t2} 0.001")
    assert shorted != text
    value = extracted_ohms(shorted, "diffres_w0p5_l50p5_s8_d1", tmp_path / "lost")
    assert value != pytest.approx(hand, rel=TOLERANCE)

    # every body twice as wide
    wide = text.replace(" w=0.5 ", " w=1 ")
    assert wide.count(" w=1 ") == len(segments) + 2 * BIAS_SIZE["dummies"]
    value = extracted_ohms(wide, "diffres_w0p5_l50p5_s8_d1", tmp_path / "wide")
    assert value != pytest.approx(hand, rel=TOLERANCE)
