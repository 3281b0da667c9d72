import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "cosim_view.sdf"
spec = importlib.util.spec_from_file_location("cosim_sdf", ROOT / "flow" / "cosim_sdf.py")
cosim_sdf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cosim_sdf)

GATES = r"last_gate\[\d+\]"


def shortened(text, amount=200e-12):
    edits, view = cosim_sdf.shorten(cosim_sdf.parse(text), amount, GATES)
    return cosim_sdf.rewrite(text, edits), view


def entry(text, instance, path):
    """The delay fields of the first IOPATH of an instance, as written."""
    block = text.split(f"(INSTANCE {instance})")[1].split("(CELL")[0]
    return re.search(rf"\(IOPATH {path} (.*)\)", block)[1]


# SHORTENED DELAYS

def test_wire_then_register_lose_the_view_delay():
    out, view = shortened(CASE.read_text())
    assert len(view) == 3
    assert "kept_register\\[0\\].Q_N last_gate\\[0\\].A (0.0000:0.0000:0.0000)" in out
    # 200 ps less the wire's 10, 20 and 30 ps, per column
    assert entry(out, "kept_register\\[0\\]", "CLK Q_N") == "(0.1100:0.1300:0.1500) (0.0600:0.0800:0.1000)"
    assert view["last_gate[0].A"] == pytest.approx([200e-12] * 3)


def test_gate_arcs_lose_one_amount_set_by_the_shortest():
    out, view = shortened(CASE.read_text())
    # B1 falls fastest in gate 0 (60, 70, 80 ps) and rises fastest in gate 1 (50, 60, 70 ps)
    assert entry(out, "dither_gate\\[0\\]", "A1 Y") == "(0.0900:0.0900:0.0900) (0.0400:0.0400:0.0400)"
    assert entry(out, "dither_gate\\[0\\]", "B1 Y") == "(0.0000:0.0000:0.0000) (0.0200:0.0200:0.0200)"
    assert entry(out, "dither_gate\\[1\\]", "A1 Y") == "(0.1000:0.1000:0.1000) (0.0500:0.0500:0.0500)"
    assert entry(out, "dither_gate\\[1\\]", "B1 Y") == "(0.0600:0.0600:0.0600) (0.0000:0.0000:0.0000)"
    assert view["last_gate[0].B"] == pytest.approx([60e-12, 70e-12, 80e-12])
    assert view["last_gate[1].B"] == pytest.approx([50e-12, 60e-12, 70e-12])


def test_conditional_arcs_are_shortened_too():
    out, _ = shortened(CASE.read_text())
    assert "(COND (A1 == 1'b0)\n     (IOPATH B1 Y (0.0000:0.0000:0.0000) (0.0200:0.0200:0.0200)))" in out


@pytest.mark.parametrize("swap", [False, True])
def test_shortest_arc_in_either_order(swap):
    text = CASE.read_text()
    if swap:
        first = "    (IOPATH A1 Y (0.1500:0.1600:0.1700) (0.1000:0.1100:0.1200))\n"
        second = "    (IOPATH B1 Y (0.1100:0.1200:0.1300) (0.0500:0.0600:0.0700))\n"
        assert first + second in text
        text = text.replace(first + second, second + first)
    out, view = shortened(text)
    assert entry(out, "dither_gate\\[1\\]", "A1 Y") == "(0.1000:0.1000:0.1000) (0.0500:0.0500:0.0500)"
    assert view["last_gate[1].B"] == pytest.approx([50e-12, 60e-12, 70e-12])


def test_earlier_and_shared_cells_keep_their_delays():
    text = CASE.read_text()
    out, _ = shortened(text)
    for instance, path in [("kept_register\\[0\\]", "CLK Q"), ("kept_register\\[0\\]", "RESET_B Q_N"),
                           ("dither_buffer", "A X"), ("decision_register", "CLK Q"),
                           ("last_gate\\[0\\]", "A Y"), ("ring_gate", "CLK GCLK")]:
        assert entry(out, instance, path) == entry(text, instance, path)
    assert "(SETUP (posedge SCE) (posedge CLK) (0.1000:0.1000:0.1000))" in out


def test_driver_that_also_feeds_other_pins_keeps_its_delays():
    text = CASE.read_text()
    extra = "    (INTERCONNECT dither_gate\\[1\\].Y monitor.A (0.0000:0.0000:0.0000))\n"
    text = text.replace("    (INTERCONNECT kept_register", extra + "    (INTERCONNECT kept_register")
    out, view = shortened(text)
    assert entry(out, "dither_gate\\[1\\]", "B1 Y") == entry(text, "dither_gate\\[1\\]", "B1 Y")
    assert view["last_gate[1].B"] == [0.0] * 3


def test_delays_never_go_below_zero():
    out, view = shortened(CASE.read_text(), amount=1e-9)
    for number in re.findall(r"-?\d+\.\d+", out):
        assert float(number) >= 0
    assert view["last_gate[0].A"] == pytest.approx([260e-12, 280e-12, 300e-12])


def test_timescale_scales_the_amount():
    text = CASE.read_text().replace("(TIMESCALE 1ns)", "(TIMESCALE 10ps)")
    out, view = shortened(text)
    # 200 ps is 20 units, so every last stage here gives all it has
    assert entry(out, "dither_gate\\[0\\]", "B1 Y") == "(0.0000:0.0000:0.0000) (0.0200:0.0200:0.0200)"
    assert view["last_gate[0].A"] == pytest.approx([2.6e-12, 2.8e-12, 3.0e-12])


# GARBLED INPUT

@pytest.mark.parametrize("old, new", [
    ("(TIMESCALE 1ns)\n", ""),
    ("(TIMESCALE 1ns)", "(TIMESCALE fast)"),
    ("(0.3000:0.3100:0.3200)", "(0.3000:0.31x0:0.3200)"),
    ("(0.3000:0.3100:0.3200)", "(0.3000:0.3100)"),
    ("(ABSOLUTE\n    (IOPATH A X", "(INCREMENT\n    (IOPATH A X"),
    ("last_gate", "final_gate"),
    ("(DELAYFILE", "(TIMINGFILE"),
    (" (DIVIDER .)\n", " (DIVIDER .\n"),
    ("(INSTANCE ring_gate)", "(INSTANCE ring_gate))"),
])
def test_garbled_sdf_fails(old, new):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(cosim_sdf.SdfError):
        shortened(text.replace(old, new))


def test_empty_sdf_fails():
    with pytest.raises(cosim_sdf.SdfError):
        shortened("")


# DELAY OF THE VIEW

def test_delay_is_read_from_the_project_deck():
    deck = (ROOT / "spice" / "ctrl_cosim.spice").read_text()
    assert cosim_sdf.view_delay(deck) == pytest.approx(200e-12)


@pytest.mark.parametrize("delay, seconds", [("200p", 200e-12), ("0.2n", 200e-12), ("2e-10", 200e-12)])
def test_delay_units(delay, seconds):
    deck = f'.model view d_cosim (simulation="ivlng" delay={delay})\n'
    assert cosim_sdf.view_delay(deck) == pytest.approx(seconds)


@pytest.mark.parametrize("deck", [
    "* no model\n",
    '.model view d_cosim (simulation="ivlng")\n',
    '.model a d_cosim (delay=200p)\n.model b d_cosim (delay=100p)\n',
])
def test_missing_or_unequal_delay_fails(deck):
    with pytest.raises(cosim_sdf.SdfError):
        cosim_sdf.view_delay(deck)


# COMMAND

def test_command_writes_the_view_sdf(tmp_path, capsys):
    deck = tmp_path / "view.spice"
    deck.write_text('.model view d_cosim (delay=200p)\n')
    out = tmp_path / "view.sdf"
    assert cosim_sdf.main([str(deck), str(CASE), str(out)]) == 0
    assert entry(out.read_text(), "dither_gate\\[1\\]", "A1 Y") == "(0.1000:0.1000:0.1000) (0.0500:0.0500:0.0500)"
    printed = capsys.readouterr().out
    assert "shortened_ps.A = 200.0" in printed and "shortened_ps.B = 60.0" in printed


def test_command_fails_on_a_garbled_sdf_and_writes_nothing(tmp_path):
    deck = tmp_path / "view.spice"
    deck.write_text('.model view d_cosim (delay=200p)\n')
    garbled = tmp_path / "garbled.sdf"
    garbled.write_text(CASE.read_text().replace("(TIMESCALE 1ns)\n", ""))
    out = tmp_path / "view.sdf"
    assert cosim_sdf.main([str(deck), str(garbled), str(out)]) == 1
    assert not out.exists()
