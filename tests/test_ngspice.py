import pytest

from ovaltank import ngspice


def test_figures_read_each_name():
    assert ngspice.figures("c_on_ff = 25.64\nq_on = 27.5\n", ("c_on_ff", "q_on")) == {"c_on_ff": 25.64, "q_on": 27.5}


@pytest.mark.parametrize("text, message", [
    ("q_on = 27.5\n", "printed no c_on_ff"),
    ("c_on_ff = wide\n", "c_on_ff is not a number"),
    ("c_on_ff = nan\n", "c_on_ff is nan"),
    ("c_on_ff = inf\n", "c_on_ff is inf"),
])
def test_bad_figure_fails(text, message):
    with pytest.raises(ngspice.NgspiceError, match=message):
        ngspice.figures(text, ("c_on_ff",))


def test_run_gives_the_printout(tmp_path):
    (tmp_path / "bench.cir").write_text("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.op\n.control\nrun\n"
                                        "let vb = v(b)\necho vb = $&vb\n.endc\n.end\n")
    assert ngspice.figures(ngspice.run(tmp_path, "bench.cir"), ("vb",)) == {"vb": pytest.approx(0.75)}
    assert (tmp_path / "ngspice.log").is_file()


def test_failed_run_fails(tmp_path):
    (tmp_path / "bench.cir").write_text("broken\nX1 a b nosuchcircuit\n.op\n.end\n")
    with pytest.raises(ngspice.NgspiceError, match="ngspice failed"):
        ngspice.run(tmp_path, "bench.cir")
