import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

from ngspice_pipe import Ngspice, SimulationError  # noqa: E402

DECK = """pipe check
v1 a 0 dc 0
r1 a b 1k
c1 b 0 1p
.tran 10p 20n
.end
"""


@pytest.fixture
def session(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    (tmp_path / "rc.sp").write_text(DECK)
    running = Ngspice("rc.sp", str(tmp_path), str(tmp_path / "rc.log"))
    yield running
    running.close()


def test_paused_transient_takes_an_altered_source(session):
    session.command("stop when time > 5n")
    session.command("tran 10p 20n 0 0.1n")
    session.command("delete all")
    assert session.values(["v(b)[length(time)-1]"])[0] == pytest.approx(0.0, abs=1e-9)
    session.command("alter v1 dc = 1")
    session.command("stop when time > 15n")
    session.command("resume")
    # ten time constants after the step
    assert session.values(["v(b)[length(time)-1]", "v(a)[length(time)-1]"]) == pytest.approx([1.0, 1.0], abs=1e-3)


@pytest.mark.parametrize("command", ["bogus", "print v(nowhere)", "alter vnone dc = 1"])
def test_faults_stop_the_run(session, command):
    session.command("op")
    with pytest.raises(SimulationError):
        session.command(command)


def test_missing_value_is_an_error(session):
    session.command("op")
    with pytest.raises(SimulationError):
        session.values(["v(b)", "v(nowhere)"])


def test_ended_process_is_an_error(session):
    session.process.stdin.write("quit\n")
    session.process.stdin.flush()
    session.process.wait()
    with pytest.raises(SimulationError):
        session.command("op")


def test_measure_known_crossing_and_a_missing_one(session):
    session.command("stop when time > 5n")
    session.command("tran 10p 20n 0 0.1n")
    session.command("delete all")
    session.command("alter v1 dc = 1")
    session.command("stop when time > 15n")
    session.command("resume")
    # the source steps at the first step after 5 ns, and 1k with 1p crosses half after RC ln 2
    rising = session.measure("half", "when v(b)=0.5 rise=1 from=4n to=15n")
    assert rising == pytest.approx(5e-9 + 0.693e-9, abs=0.05e-9)
    assert session.measure("never", "when v(b)=0.5 fall=1 from=4n to=15n") is None


def test_measure_of_an_unknown_node_is_an_error(session):
    session.command("tran 10p 20n")
    with pytest.raises(SimulationError):
        session.measure("nowhere", "when v(nowhere)=0.5 rise=1 from=1n to=15n")
