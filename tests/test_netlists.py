# Tests of the netlist rules
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import check_netlists  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_every_block_keeps_the_rules():
    assert check_netlists.main([]) == 0


def test_broken_filter_is_caught():
    problems = check_netlists.check_block("loop_filter", check_netlists.parse(CASES / "loop_filter_unscaled.sp"), set(check_netlists.PORTS))
    text = "\n".join(problems)
    assert "C1 is not scaled by cap_scale" in text
    assert "Bx is neither a transistor" in text
    assert "nets without a wire load: out" in text


def test_wrong_port_order_is_caught(tmp_path):
    path = tmp_path / "loop_filter.sp"
    path.write_text("* filter\n.subckt loop_filter out in vdd vss\nR1 in out {1k*res_scale}\nCw out vss {wire_cap}\n.ends\n")
    problems = check_netlists.check_block("loop_filter", check_netlists.parse(path), set(check_netlists.PORTS))
    assert any("differ from the plan" in problem for problem in problems)


def test_control_line_inside_a_block_fails(tmp_path):
    path = tmp_path / "pfd.sp"
    path.write_text("* pfd\n.subckt pfd ref fb rst up up_b dn dn_b vdd vss\n.tran 1p 1n\n.ends\n")
    try:
        check_netlists.parse(path)
    except ValueError as error:
        assert "control line" in str(error)
    else:
        raise AssertionError("a .tran inside a block was accepted")
