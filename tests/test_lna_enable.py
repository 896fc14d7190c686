"""The LNA's enable circuit on its schematic: the restart one-shot, and what power-down holds."""

import re
import tomllib

import numpy as np
import pytest

from design.lna import ngspice, schematic
from design.lna.sizing import bench_circuit

# stated in doc/lna.rst (Enable)
RESTART_US = (0.4, 1.0)
KEEPER_PIN_MV = 5.0
KEEPER_OUTPUT_MV = 30.0
GATE_HOLD_V = 0.35
OFF_CURRENT_A = {"m2": 1e-9, "m3c": 1e-9, "m5": 10e-9}
CORNERS = ("tt", "ss", "ff")


def netlist(folder):
    with open(schematic.SIZES, "rb") as handle:
        sizes = tomllib.load(handle)
    path = folder / "lna.spice"
    path.write_text(schematic.render(sizes))
    return path


def pulses(times, values, threshold):
    """Start and end times of each interval where values lie above threshold."""
    high = values > threshold
    edges = np.flatnonzero(np.diff(high.astype(int)))
    starts = [times[index + 1] for index in edges if not high[index]]
    ends = [times[index + 1] for index in edges if high[index]]
    if high[0]:
        starts.insert(0, times[0])
    if len(ends) < len(starts):
        ends.append(float("inf"))
    return list(zip(starts, ends))


def test_pulses_are_read_in_order():
    times = np.arange(10.0)
    values = np.array([0, 1, 1, 0, 0, 1, 1, 1, 0, 0])
    assert pulses(times, values, 0.5) == [(1.0, 3.0), (5.0, 8.0)]
    assert pulses(times, values[::-1], 0.5) == [(2.0, 5.0), (7.0, 9.0)]


def enable_run(folder, point, low_ns):
    vdd = point.vdd
    body = bench_circuit().replace("Venable en 0 {vdd}", f"Venable en 0 pwl(0 0 100n 0 101n {vdd} 2u {vdd} 2.001u 0 "
                                                         f"{2 + low_ns / 1000:.4f}u 0 {2.001 + low_ns / 1000:.4f}u {vdd})")
    assert "pwl" in body, "the bench's EN source was not found"
    lines = [f".include {netlist(folder)}", body, ".control", "set wr_singlescale", "tran 1n 3.5u 0 1n",
             "wrdata enable.dat v(xdut.restart)", ".endc"]
    ngspice.run(folder, "\n".join(lines), point, title="lna enable")
    table = np.loadtxt(folder / "enable.dat")
    return table[:, 0], table[:, 1]


@pytest.mark.parametrize("corner", CORNERS)
def test_restart_follows_every_enable_however_short_the_power_down(tmp_path, corner):
    point = ngspice.corner(corner)
    times, restart = enable_run(tmp_path, point, 20)
    first, second = pulses(times, restart, point.vdd / 2)[:2]
    length = first[1] - 101e-9
    assert RESTART_US[0] < length * 1e6 < RESTART_US[1], f"{corner}: the restart lasts {length * 1e6:.3f} us"
    assert second[0] > 2.0e-6, f"{corner}: no restart after the power-down"
    assert second[1] - second[0] > 0.8 * length, (
        f"{corner}: after 20 ns of power-down the restart lasts {(second[1] - second[0]) * 1e6:.3f} us")


def operating_point(folder, point, enable):
    folder.mkdir(parents=True, exist_ok=True)
    body = bench_circuit().replace("Venable en 0 {vdd}", f"Venable en 0 {point.vdd if enable else 0}")
    nodes = ["inp", "outp", "xdut.xhalfp.g1", "xdut.xhalfp.g3"]
    lines = [f".include {netlist(folder)}", body, ".control", "op"]
    lines += [f'echo "{node} = $&v({node})"' for node in nodes]
    for device, model in (("m2", "nfet_01v8"), ("m3c", "nfet_01v8"), ("m5", "pfet_01v8_lvt")):
        lines.append(f'echo "{device} = $&@m.xdut.xhalfp.x{device}_0.msky130_fd_pr__{model}[id]"')
    lines.append(".endc")
    text = ngspice.run(folder, "\n".join(lines), point, title="lna operating point")
    return {match[1]: float(match[2]) for match in re.finditer(r"^(\S+) = (\S+)$", text, re.M)}


@pytest.mark.parametrize("corner", CORNERS)
def test_power_down_holds_pins_outputs_and_gates(tmp_path, corner, known_miss):
    point = ngspice.corner(corner)
    on = operating_point(tmp_path / "on", point, True)
    off = operating_point(tmp_path / "off", point, False)
    known_miss(f"keeper_pin_{corner}", abs(off["inp"] - on["inp"]) * 1e3 < KEEPER_PIN_MV,
               f"{corner}: pin {off['inp']:.4f} V with EN low, {on['inp']:.4f} V with EN high, "
               f"against {KEEPER_PIN_MV} mV")
    known_miss(f"keeper_output_{corner}", abs(off["outp"] - on["outp"]) * 1e3 < KEEPER_OUTPUT_MV,
               f"{corner}: output {off['outp']:.4f} V with EN low, {on['outp']:.4f} V with EN high, "
               f"against {KEEPER_OUTPUT_MV} mV")
    for gate in ("xdut.xhalfp.g1", "xdut.xhalfp.g3"):
        assert abs(off[gate] - on[gate]) < GATE_HOLD_V, f"{corner}: {gate} at {off[gate]:.3f} V, {on[gate]:.3f} V"
    for device, limit in OFF_CURRENT_A.items():
        assert abs(off[device]) < limit, f"{corner}: {device} carries {off[device]:.3g} A in power-down"
