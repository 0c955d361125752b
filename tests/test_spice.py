import pytest

from tisko.checks.spice import MeasureError, run

DECK = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\n{control}\n.endc\n.end\n"


def test_runs_take_the_kits_start_up_file():
    assert "behaviour = hsa" in run(DECK.format(control="echo behaviour = $ngbehavior"), "start")


def test_a_good_run_prints_its_values():
    assert "half = 5.000000e-01" in run(DECK.format(control="let half = v(b)\nprint half"), "good")


@pytest.mark.parametrize("control", ["let x = nosuch", "alter r1 resistance=foo", "echo Error: on the output stream"])
def test_an_error_in_the_control_block_fails(control):
    with pytest.raises(MeasureError, match="ngspice failed on the bad deck: Error"):
        run(DECK.format(control=control + "\nprint v(b)"), "bad")
