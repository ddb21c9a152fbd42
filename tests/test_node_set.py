import pytest

from hull_chime import node_set
from hull_chime.node_set import NodeSetError

LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
Note: Dynamic gmin stepping completed
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vcml                                      1.89
vdd                                       1.26
xcore.outp                                1.61
xcore.xdco.xq1a.t                            0
xcore.xdco.t1                          0.8125
xcore.code0                        4.96488e-09
vref#branch                           -0.00012

No. of Data Rows : 3
"""

DECK = """* deck
.ic v(xcore.xpref.vg)={vg0} v(ckv)=0
+ v(xcore.q0)=0
.ic v(xcore.outp)={vcml - 0.08}
r1 a b 1k
.control
run
.endc
"""


def test_solution_reads_the_table():
    values = node_set.solution(LOG)
    assert values["xcore.xdco.t1"] == 0.8125
    assert values["xcore.code0"] == pytest.approx(4.96488e-9)
    assert len(values) == 7


@pytest.mark.parametrize("text", ["no table here\n", "Initial Transient Solution\n---\n\n\n",
                                  "Initial Transient Solution\nNode Voltage\nxcore.a one\n"])
def test_a_log_without_a_solution_fails(text):
    with pytest.raises(NodeSetError):
        node_set.solution(text)


def test_ic_nodes_follow_continuation_lines():
    assert node_set.ic_nodes(DECK) == {"xcore.xpref.vg", "ckv", "xcore.q0", "xcore.outp"}


def test_node_set_leaves_out_supplies_branches_thermal_and_ic_nodes():
    lines = node_set.node_set_lines(node_set.solution(LOG), node_set.ic_nodes(DECK))
    assert lines == [".nodeset v(xcore.xdco.t1)=0.8125 v(xcore.code0)=4.96488e-09"]


def test_an_empty_node_set_fails():
    with pytest.raises(NodeSetError):
        node_set.node_set_lines({"vdd": 1.26, "v1#branch": 0.0}, set())


def test_self_heating_is_turned_off_on_every_hbt():
    cells = "xqr xr VCML er VSS npn13G2 nx=1\nxm1 a b c d sg13_lv_nmos w=1u\nxq1a n1 OUTN t1 VSS npn13G2 nx=1\n"
    text = node_set.without_self_heating(cells)
    assert text.count("selft=0") == 2 and "sg13_lv_nmos w=1u\n" in text
    with pytest.raises(NodeSetError):
        node_set.without_self_heating("xm1 a b c d sg13_lv_nmos w=1u\n")


def test_solution_deck_replaces_the_control_section():
    text = node_set.solution_deck(DECK)
    assert "run\n" not in text and "tran 1.5625p 3.125p" in text and text.count(".endc") == 1
    with pytest.raises(NodeSetError):
        node_set.solution_deck("* deck\nr1 a b 1k\n")


def test_main_fails_on_a_missing_run_folder(tmp_path, capsys):
    assert node_set.main([str(tmp_path / "absent"), str(tmp_path / "out.inc")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_the_section_solves_with_sparse():
    text = node_set.section([".nodeset v(a)=1"], "fast_run")
    lines = text.splitlines()
    assert ".option sparse" in lines
    assert lines.index(".option sparse") < lines.index(".nodeset v(a)=1")
