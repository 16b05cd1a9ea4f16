import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def logical_lines(path):
    lines = []
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    return lines


def subcircuit_ports():
    for line in logical_lines("netlist/outskew_encoder_cells.spice"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            assert words[1] == "outskew_encoder"
            return words[2:]
    raise AssertionError("netlist/outskew_encoder_cells.spice has no .SUBCKT line")


def test_power_bench_follows_the_port_order():
    # OpenROAD writes the ports in its own order, so every one is checked against its intended node
    ports = subcircuit_ports()
    intended = {"clk": "clk", "rst_n": "rstn", "ready": "ready", "VSS": "0", "VDD": "vdd"}
    intended.update({f"therm[{k - 1}]": f"d{k}" for k in range(1, 16)})
    intended.update({f"code[{bit}]": f"code{bit}" for bit in range(4)})
    assert sorted(ports) == sorted(intended)

    instances = [line.split() for line in logical_lines("bench/power.sp") if line.lower().startswith("xencoder")]
    assert len(instances) == 1
    nodes = instances[0][1:-1]
    assert instances[0][-1] == "outskew_encoder"
    assert dict(zip(ports, nodes)) == intended
    assert len(nodes) == len(ports)
