import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURES = ROOT / "flow" / "ctrl_figures.tcl"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}


def tcl(tmp_path, body):
    script = tmp_path / "plain.tcl"
    script.write_text(f"source {FIGURES}\n{body}\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    return result.returncode, result.stdout.strip()


def openroad(tmp_path, case, body, corner="slow"):
    script = tmp_path / "run.tcl"
    script.write_text(f"""
source {FIGURES}
read_liberty {KIT}/lib/sg13g2_stdcell_{LIBERTY[corner]}.lib
read_lef {KIT}/lef/sg13g2_tech.lef
read_lef {KIT}/lef/sg13g2_stdcell.lef
read_verilog {CASES / case}
link_design ring_controller
set block [ord::get_db_block]
{body}
""")
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)],
                            capture_output=True, text=True, cwd=tmp_path)
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if line.startswith("result "))
    return result.returncode, values


def report(*cases):
    result = subprocess.run(["tclsh", str(ROOT / "flow" / "ctrl_report.tcl"), *[str(CASES / c) for c in cases]],
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result.returncode, figures


# WORST OF THE VALUES

@pytest.mark.parametrize("values", ["-0.120 0.250", "0.250 -0.120"])
def test_least_takes_the_lower_slack_in_either_order(tmp_path, values):
    code, value = tcl(tmp_path, f"puts [least {{{values}}}]")
    assert code == 0 and float(value) == -0.12


@pytest.mark.parametrize("values", ["1.158 0.412", "0.412 1.158"])
def test_greatest_takes_the_later_arrival_in_either_order(tmp_path, values):
    code, value = tcl(tmp_path, f"puts [greatest {{{values}}}]")
    assert code == 0 and float(value) == 1.158


@pytest.mark.parametrize("values", ["", "0.1 slack", "NaN 0.2", "0.1 -Inf"])
def test_missing_or_garbled_values_fail(tmp_path, values):
    code, _ = tcl(tmp_path, f"puts [least {{{values}}}]")
    assert code != 0


def test_figure_prints_name_and_value_in_three_decimals(tmp_path):
    assert tcl(tmp_path, "puts [figure setup_slack_ns -0.35849]") == (0, "setup_slack_ns = -0.358")
    assert tcl(tmp_path, "puts [figure setup_slack_ns {}]")[0] != 0


# FIGURES FROM BOTH CORNERS

def test_report_takes_setup_from_slow_and_hold_from_fast():
    code, figures = report("flow_measured_slow.tcl", "flow_measured_fast.tcl")
    assert code == 0
    assert figures["setup_slack_ns"] == "-0.358" and figures["hold_slack_ns"] == "0.082"
    assert figures["state_select_slack_ns"] == "-0.093"
    assert figures["route_violations"] == "0" and figures["cell_count"] == "656"
    assert figures["dither_ckd_to_on_ns"] == "1.158" and figures["main_ckd_to_on_ns"] == "2.330"
    # violations add up over the two corners
    assert figures["slew_violations"] == "2" and figures["capacitance_violations"] == "1"
    assert figures["max_fanout"] == "8"


def test_report_takes_setup_from_fast_and_hold_from_slow():
    code, figures = report("flow_measured_fast_late.tcl", "flow_measured_slow.tcl")
    assert code == 0
    assert figures["setup_slack_ns"] == "-0.512" and figures["hold_slack_ns"] == "0.229"
    assert figures["state_select_slack_ns"] == "-0.512"


@pytest.mark.parametrize("fast", ["flow_measured_fast_missing.tcl", "flow_measured_fast_garbled.tcl",
                                  "flow_measured_fast_cut.tcl", "no_such_file.tcl"])
def test_report_with_a_missing_or_garbled_corner_fails(fast):
    code, figures = report("flow_measured_slow.tcl", fast)
    assert code != 0 and figures == {}


def test_report_with_one_corner_fails():
    assert report("flow_measured_slow.tcl")[0] != 0


# STATE CLOCK IN THE NETLIST

def state_clock(tmp_path, case):
    return openroad(tmp_path, case, "puts \"result gates = "
                    "[check_state_clock $block state_delay sg13g2_dlygate4sd3_1 sg13g2_slgcp_1]\"")


def test_delay_cell_between_ckd_and_every_gate_passes(tmp_path):
    assert state_clock(tmp_path, "flow_state_clock.v") == (0, {"result gates": "2"})


@pytest.mark.parametrize("case", ["flow_state_clock_bypassed.v", "flow_state_clock_swapped.v",
                                  "flow_state_clock_inverted.v", "flow_timing.v"])
def test_bypassed_swapped_or_missing_delay_cell_fails(tmp_path, case):
    code, values = state_clock(tmp_path, case)
    assert code != 0 and values == {}


def test_open_supply_pins_fanout_and_cell_area(tmp_path):
    code, values = openroad(tmp_path, "flow_state_clock.v", """
puts "result open = [llength [unpowered_cells $block]]"
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
puts "result joined = [llength [unpowered_cells $block]]"
lassign [logic_cells $block] count area
puts "result fanout = [largest_fanout $block]"
puts "result count = $count"
puts "result area = [format %.3f $area]"
""")
    assert code == 0
    assert values["result open"] == "5" and values["result joined"] == "0"
    # EN reaches GATE and SCE of both clock gates
    assert values["result fanout"] == "4"
    # widths of buf_4, the delay cell, buf_1 and two clock gates in the kit's LEF, one row high
    assert values["result count"] == "5"
    assert float(values["result area"]) == pytest.approx((3.84 + 4.32 + 1.92 + 2 * 8.16) * 3.78, abs=0.01)


def test_floating_inputs_name_the_open_pin(tmp_path):
    code, values = openroad(tmp_path, "flow_floating.v", "puts \"result open = [join [floating_inputs $block]]\"")
    assert code == 0 and values["result open"] == r"ring_gate\[1\]/SCE"
    code, values = openroad(tmp_path, "flow_state_clock.v", "puts \"result open = [llength [floating_inputs $block]]\"")
    assert code == 0 and values["result open"] == "0"


# PARASITIC ANNOTATION

def test_annotation_gaps_split_unannotated_and_partial(tmp_path):
    text = (CASES / "flow_annotation.txt").read_text()
    code, value = tcl(tmp_path, "set text [read [open {%s}]]\nlassign [annotation_gaps $text] none part\n"
                      "puts \"[llength $none] [lindex $none 2] [llength $part] [lindex $part 1]\"" % (CASES / "flow_annotation.txt"))
    assert code == 0 and value == "3 enable_leaf/Y 2 dither_leaf2/X"


def test_annotation_gaps_of_a_clean_report(tmp_path):
    code, value = tcl(tmp_path, "puts [annotation_gaps \"Found 0 unannotated drivers.\\nFound 0 partially unannotated drivers.\\n\"]")
    assert code == 0 and value == "{} {}"


@pytest.mark.parametrize("old, new", [
    ("Found 2 partially unannotated drivers.\n", ""),
    ("Found 3 unannotated", "Found 4 unannotated"),
    (" enable_leaf/Y\n", " enable_leaf/Y extra\n"),
    ("Found 3 unannotated drivers.\n", ""),
])
def test_annotation_gaps_of_a_garbled_report_fail(tmp_path, old, new):
    text = (CASES / "flow_annotation.txt").read_text()
    assert old in text
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text.replace(old, new))
    code, _ = tcl(tmp_path, "puts [annotation_gaps [read [open {%s}]]]" % garbled)
    assert code != 0


# SLACK AND ARRIVAL

def timing(tmp_path, query, corner="slow"):
    body = f"read_sdc {CASES / 'flow_timing.sdc'}\nputs \"result value = [{query}]\""
    code, values = openroad(tmp_path, "flow_timing.v", body, corner)
    return code, float(values["result value"]) if code == 0 else None


def test_setup_slack_is_the_period_less_input_delay_and_one_buffer(tmp_path):
    code, slow = timing(tmp_path, "worst_slack max")
    assert code == 0 and 6.75 < slow < 6.98
    code, fast = timing(tmp_path, "worst_slack max", "fast")
    assert code == 0 and slow < fast < 7.0


def test_hold_slack_is_the_minimum_input_delay_and_one_buffer(tmp_path):
    code, hold = timing(tmp_path, "worst_slack min", "fast")
    assert code == 0 and 1.0 < hold < 1.2


def test_arrival_counts_the_input_delay_and_one_buffer(tmp_path):
    code, arrival = timing(tmp_path, "latest_arrival -to [get_ports OUT]")
    assert code == 0 and 3.02 < arrival < 3.25


def test_a_search_with_no_path_fails(tmp_path):
    code, _ = timing(tmp_path, "latest_arrival -from [get_ports CK] -to [get_ports OUT]")
    assert code != 0


# ROUTED CHECK AND SCRIPT

@pytest.mark.parametrize("odb", [None, "flow_garbled.odb"])
def test_routed_check_without_a_readable_design_fails(tmp_path, odb):
    if odb:
        (tmp_path / "6_final.odb").write_bytes((CASES / odb).read_bytes())
    measured = tmp_path / "measured.tcl"
    env = dict(os.environ, CTRL_RESULTS=str(tmp_path), CTRL_CORNER="slow", CTRL_MEASURED=str(measured))
    result = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "ctrl_routed.tcl")],
                            capture_output=True, text=True, cwd=ROOT, env=env)
    assert result.returncode != 0 and not measured.exists()


def test_flow_script_without_the_flow_fails(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "nowhere"))
    result = subprocess.run([str(ROOT / "flow" / "ctrl_flow.sh")], capture_output=True, text=True, env=env)
    assert result.returncode != 0 and result.stdout == ""
