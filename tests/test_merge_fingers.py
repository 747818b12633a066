# ----------------------------------------------------------------------------
# test_merge_fingers.py    Known merges and bad lines for the finger merge
# ----------------------------------------------------------------------------

import subprocess
import sys
from decimal import Decimal
from pathlib import Path

import pytest

from gilrung import merge_fingers as merge

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return CASES / name


def merged_text(name):
    return merge.merge_text(case(name).read_text()).text


def devices(text):
    """Name -> (nets, model, parameters) of every kit MOS line."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5] in merge.MOS_MODELS:
            parameters = dict(word.split("=") for word in words[6:])
            found[words[0]] = (tuple(words[1:5]), words[5], parameters)
    return found


def value(parameters, name):
    return merge.parse_number(parameters[name])


def run_merge(flat, output):
    return subprocess.run([sys.executable, "-m", "gilrung.merge_fingers", str(flat), "-o", str(output)],
                          cwd=ROOT, capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, expected", [
    ("1.9p", Decimal("1.9e-12")),
    ("10.38u", Decimal("10.38e-6")),
    ("0.18m", Decimal("0.18e-3")),
    ("1e15", Decimal("1e15")),
    ("2MEG", Decimal("2e6")),
    ("3", Decimal("3")),
])
def test_spice_numbers(text, expected):
    assert merge.parse_number(text) == expected


@pytest.mark.parametrize("text", ["1.0x", "u", "1..2u", "", "1e", "'w/2'"])
def test_bad_numbers(text):
    assert merge.parse_number(text) is None


def test_numbers_print_back_exactly():
    for text in ("60.8p", "332.16u", "450n", "320u", "1.36p", "0"):
        assert merge.format_number(merge.parse_number(text)) == text


# ----------------------------------------------------------------------------
# Merged devices
# ----------------------------------------------------------------------------

def test_fingers_in_both_orientations_become_one_device():
    found = devices(merged_text("merge_fingers.spice"))
    nets, model, parameters = found["Xhv_nmos_sw_q_vref_vss_1"]
    assert nets == ("sw", "q", "vref", "vss")
    assert model == "sg13_hv_nmos"
    assert value(parameters, "w") == Decimal("30e-6")
    assert value(parameters, "l") == Decimal("0.45e-6")
    assert parameters["ng"] == "3"


def test_junction_sums_land_on_their_nets():
    nets, _, parameters = devices(merged_text("merge_fingers.spice"))["Xhv_nmos_sw_q_vref_vss_1"]
    assert nets[0] == "sw" and nets[2] == "vref"
    # sw: 3.1p + 5p + 0.4p and 4.1u + 6u + 0.5u
    assert value(parameters, "ad") == Decimal("8.5e-12")
    assert value(parameters, "pd") == Decimal("10.6e-6")
    # vref: 1.1p + 7p + 0.2p and 2.1u + 8u + 0.3u
    assert value(parameters, "as") == Decimal("8.3e-12")
    assert value(parameters, "ps") == Decimal("10.4e-6")


def test_pmos_pair_sums_per_net():
    nets, model, parameters = devices(merged_text("merge_fingers.spice"))["Xhv_pmos_sw_qb_vref_vref"]
    assert nets == ("sw", "qb", "vref", "vref")
    assert model == "sg13_hv_pmos"
    assert value(parameters, "w") == Decimal("16e-6")
    assert parameters["ng"] == "2"
    assert value(parameters, "ad") == Decimal("11e-12")
    assert value(parameters, "pd") == Decimal("14e-6")
    assert value(parameters, "as") == Decimal("10e-12")
    assert value(parameters, "ps") == Decimal("12e-6")


def test_other_length_and_other_gate_stay_apart():
    found = devices(merged_text("merge_fingers.spice"))
    assert sorted(found) == [
        "Xhv_nmos_sw_q_vref_vss_1",
        "Xhv_nmos_sw_q_vref_vss_2",
        "Xhv_nmos_sw_qb_vref_vss",
        "Xhv_pmos_sw_qb_vref_vref",
    ]

    _, _, longer = found["Xhv_nmos_sw_q_vref_vss_2"]
    assert value(longer, "l") == Decimal("0.5e-6")
    assert value(longer, "w") == Decimal("10e-6")
    assert longer["ng"] == "1"
    assert value(longer, "ad") == Decimal("3e-12")
    assert value(longer, "as") == Decimal("1e-12")

    nets, _, other_gate = found["Xhv_nmos_sw_qb_vref_vss"]
    assert nets == ("sw", "qb", "vref", "vss")
    assert value(other_gate, "w") == Decimal("10e-6")
    assert value(other_gate, "pd") == Decimal("4e-6")
    assert value(other_gate, "ps") == Decimal("2e-6")


def test_shared_parameters_are_kept():
    for _, _, parameters in devices(merged_text("merge_fingers.spice")).values():
        assert parameters["pre_layout"] == "0"


def test_passives_subckt_and_comments_pass_unchanged():
    source = case("merge_fingers.spice").read_text().splitlines()
    lines = merged_text("merge_fingers.spice").splitlines()
    for kept in (
        ".subckt sw_pair vref vout q qb vss vdd",
        "X7 sw vout vss rppd l=0.18m w=3u b=0",
        "Cw0 sw vout 1.21719e-14",
        "Rfloat0 net_80_0 0 1e15",
        ".ends sw_pair",
        "* up NMOS, three fingers, the second written source first",
    ):
        assert kept in source
        assert lines.count(kept) == 1
    assert lines.index(".subckt sw_pair vref vout q qb vss vdd") < lines.index("Cw0 sw vout 1.21719e-14")
    assert lines[-1] == ".ends sw_pair"
    assert not any(line.startswith("+") for line in lines)


def test_output_is_deterministic_and_independent_of_finger_order():
    text = case("merge_fingers.spice").read_text()
    first = merge.merge_text(text).text
    assert merge.merge_text(text).text == first

    lines = text.splitlines()
    fingers = [index for index, line in enumerate(lines) if line.startswith(("X0 ", "X1 ", "X5 ", "X6 "))]
    swapped = list(lines)
    swapped[fingers[0]], swapped[fingers[1]] = lines[fingers[1]], lines[fingers[0]]
    swapped[fingers[2]], swapped[fingers[3]] = lines[fingers[3]], lines[fingers[2]]
    assert devices(merge.merge_text("\n".join(swapped)).text) == devices(first)


def test_counts():
    result = merge.merge_text(case("merge_fingers.spice").read_text())
    assert (result.fingers, result.devices) == (7, 4)


def test_given_fingers_count_by_ng():
    text = (".subckt cell a b g\n"
            "X0 a g b b sg13_lv_nmos w=2u l=0.13u ng=2\n"
            "X1 b g a b sg13_lv_nmos w=1u l=0.13u\n"
            ".ends cell\n")
    _, _, parameters = devices(merge.merge_text(text).text)["Xlv_nmos_a_g_b_b"]
    assert value(parameters, "w") == Decimal("3e-6")
    assert parameters["ng"] == "3"
    assert "ad" not in parameters


# ----------------------------------------------------------------------------
# Bad lines
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, where, words", [
    ("merge_garbled_fields.spice", "line 4", "too few fields"),
    ("merge_garbled_parameter.spice", "line 4", "not name=value"),
    ("merge_garbled_length.spice", "lines 3 to 4", "has no l"),
    ("merge_garbled_number.spice", "line 4", "w=1.0x is not a number"),
    ("merge_garbled_nets.spice", "line 3", "four nets"),
    ("merge_disagree.spice", "line 4", "pre_layout=1"),
])
def test_bad_line_is_named(name, where, words):
    with pytest.raises(merge.MergeError) as error:
        merge.merge_text(case(name).read_text())
    assert f"{where}:" in str(error.value)
    assert words in str(error.value)


@pytest.mark.parametrize("line, words", [
    ("X0 sg13_hv_nmos w=1u l=0.45u", "too few fields"),
    ("Rfloat0 net_1 0 1e15x", "is not a number"),
    ("X0 a g b b sg13_hv_pmos w=1u l=0.4u ad=1p pd=1u", "not all of ad pd as ps"),
])
def test_bad_line_in_a_subckt(line, words):
    text = f"* cell\n.subckt cell a b g\n{line}\n.ends cell\n"
    with pytest.raises(merge.MergeError, match=f"^line 3: .*{words}"):
        merge.merge_text(text)


def test_control_lines_pass_unchanged():
    text = ".subckt cell a b g\nX0 a g b b sg13_hv_nmos w=1u l=0.45u\n.ends cell\n.control\nlet level = 1\n.endc\n"
    lines = merge.merge_text(text).text.splitlines()
    assert lines[-3:] == [".control", "let level = 1", ".endc"]


def test_command_line_writes_the_merge(tmp_path):
    output = tmp_path / "merged" / "sw_pair.spice"
    result = run_merge(case("merge_fingers.spice"), output)
    assert result.returncode == 0, result.stderr
    assert "7 fingers into 4 devices" in result.stdout
    assert output.read_text() == merged_text("merge_fingers.spice")


def test_command_line_fails_and_removes_an_old_output(tmp_path):
    output = tmp_path / "sw_pair.spice"
    output.write_text("* older merge\n")
    result = run_merge(case("merge_garbled_number.spice"), output)
    assert result.returncode != 0
    assert "line 4:" in result.stderr
    assert not output.exists()


def test_command_line_fails_on_a_missing_netlist(tmp_path):
    result = run_merge(tmp_path / "none.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "no flat netlist" in result.stderr
