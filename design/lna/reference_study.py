"""Measurements of lna_reference at the locked corners and the crossings; run as a module for the full table."""

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

import jinja2

from design.lna import ngspice
from design.lna.ngspice import Corner

TEMPLATE = Path(__file__).with_name("reference.spice.j2")

# locked corners at 1.8 V, then at their own supply, then the crossings
POINTS = {
    "tt": Corner("tt", "tt", 1.8, 27),
    "ss": Corner("ss", "ss", 1.8, 85, "high"),
    "ff": Corner("ff", "ff", 1.8, -40, "low"),
    "ss_own": Corner("ss_own", "ss", 1.62, 85, "high"),
    "ff_own": Corner("ff_own", "ff", 1.98, -40, "low"),
    "ss_hot_low": Corner("ss_hot_low", "ss", 1.8, 85, "low"),
    "ff_hot_low": Corner("ff_hot_low", "ff", 1.8, 85, "low"),
    "ss_cold_high": Corner("ss_cold_high", "ss", 1.8, -40, "high"),
}
LOCKED = ("tt", "ss", "ff")
HOT_LEAK = Corner("ff_hot_own", "ff", 1.98, 85, "low")

RAMP = 1e-6
TRANSIENT_STEP = 2e-9
TRANSIENT_STOP = 6e-6
SETTLE_TOLERANCE = 0.01

# The probes' drains follow their gates through ideal sources; under the default trapezoidal
# rule the drain charge current rings from step to step by a few percent.
GEAR = ".option method=gear"

# bounds: lowest and highest, None where open
LIMITS = {
    "iref_tt_ua": (9.5, 10.5),
    "nbias_over_iref": (0.99, 1.01),
    "pbias_over_iref": (0.98, 1.02),
    "start_up_draw_ua": (None, 1.0),
    "settle_us": (None, 2.5),
    "off_tt_na": (None, 50.0),
    "off_ff_na": (None, 1000.0),
    "off_hot_na": (None, 1000.0),
    "off_nbias_v": (None, 1e-3),
    "off_pbias_drop_v": (None, 1e-3),
}
SPREAD_BOUND = 0.02

# probes written as extraction writes a finger
UNIT = "ad=0.14 pd=1.28 as=0.31 ps=1.62 w=1 l=1"


def template():
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATE.parent),
                                     undefined=jinja2.StrictUndefined)
    return environment.get_template(TEMPLATE.name)


def subcircuit(**sizes):
    return template().render(**sizes)


def fingers(*arguments):
    """Instance lines from the template's finger macro, for checks of how it writes a device."""
    return str(template().module.fingers(*arguments))


def string_copy(text):
    """The reference's resistor string again at top level, driven by a copy of its top node.

    The kit's resistor is a subcircuit, so the string current is read through this copy
    rather than from inside the instance.
    """
    lines = [line.split() for line in text.splitlines() if re.match(r"Xr\d+ ", line)]
    if not lines:
        raise ValueError("the reference has no resistor string")
    rename = {"tail": "copy_top", "VSS": "0"}
    copy = ["Bstring copy_drive 0 V=v(xref.tail)", "Vstring copy_drive copy_top 0"]
    for words in lines:
        nodes = [rename.get(node, f"copy_{node}") for node in words[1:4]]
        copy.append(" ".join([f"Xcopy_{words[0][1:]}", *nodes, *words[4:]]))
    return copy


def bench(text, supply, enable=None):
    """The reference with a unit probe on NBIAS and on PBIAS, each drain held at its gate's voltage.

    EN follows the supply unless enable gives its source.
    """
    return "\n".join([
        text,
        f"Vsupply vdd 0 {supply}",
        f"Venable en 0 {enable}" if enable is not None else "Venable en vdd 0",
        "Xref vdd 0 en nbias pbias lna_reference",
        "",
        "* unit probes",
        "Enprobe nprobe 0 nbias 0 1",
        "Vnprobe nprobe nprobe_drain 0",
        *[f"Xnprobe{index} nprobe_drain nbias 0 0 sky130_fd_pr__nfet_01v8 {UNIT}" for index in range(2)],
        "Epprobe pprobe 0 pbias 0 1",
        "Vpprobe pprobe_drain pprobe 0",
        *[f"Xpprobe{index} pprobe_drain pbias vdd vdd sky130_fd_pr__pfet_01v8 {UNIT}" for index in range(2)],
        "",
        "* string copy",
        *string_copy(text),
    ])


def operating(folder, point, text=None):
    """Iref (string), the NBIAS and PBIAS unit currents and the supply current, in uA, with EN high."""
    text = text or subcircuit()
    result = ngspice.run(folder, "\n".join([
        bench(text, "{vdd}"),
        ".control", "op",
        "let string_ua = i(Vstring) * 1e6",
        "let nbias_ua = i(Vnprobe) * 1e6",
        "let pbias_ua = i(Vpprobe) * 1e6",
        "let supply_ua = -i(Vsupply) * 1e6",
        "print string_ua nbias_ua pbias_ua supply_ua",
        ".endc"]), point, title="lna_reference operating point")
    return {name: ngspice.printed(result, name) for name in ("string_ua", "nbias_ua", "pbias_ua", "supply_ua")}


def disabled(folder, point, text=None):
    """Supply current in nA with EN low, and where NBIAS and PBIAS sit."""
    text = text or subcircuit()
    result = ngspice.run(folder, "\n".join([
        bench(text, "{vdd}", 0),
        ".control", "op",
        "let supply_na = -i(Vsupply) * 1e9",
        "let nbias_v = v(nbias)",
        "let pbias_v = v(pbias)",
        "print supply_na nbias_v pbias_v",
        ".endc"]), point, title="lna_reference with EN low")
    return {name: ngspice.printed(result, name) for name in ("supply_na", "nbias_v", "pbias_v")}


def supply_sweep(folder, point, low=1.62, high=1.98, text=None):
    """NBIAS unit current in uA at the two ends of the supply range."""
    text = text or subcircuit()
    result = ngspice.run(folder, "\n".join([
        bench(text, "{vdd}"),
        ".control",
        f"dc Vsupply {low} {high} {high - low:.4f}",
        "let nbias_ua = i(Vnprobe) * 1e6",
        "print nbias_ua[0] nbias_ua[1]",
        ".endc"]), point, title="lna_reference over the supply range")
    return ngspice.printed(result, "nbias_ua[0]"), ngspice.printed(result, "nbias_ua[1]")


def read_columns(path, count):
    """Rows of a wrdata file: time and value pairs, count values a row; missing or garbled files raise."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"ngspice wrote no {path.name}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2 * count:
            raise ValueError(f"{path.name} line {number}: {len(words)} columns, expected {2 * count}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path.name} line {number}: not a number") from None
        rows.append([values[0], *values[1::2]])
    if not rows:
        raise ValueError(f"{path.name} is empty")
    return rows


def settle_time(times, values, final, tolerance=SETTLE_TOLERANCE):
    """First time after which values stay within tolerance of final; inf if the last sample is still outside."""
    if len(times) != len(values) or not times:
        raise ValueError("times and values must be non-empty and of one length")
    if not all(math.isfinite(value) for value in [*times, *values, final]):
        raise ValueError("a time or value is not finite")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("times are not in order")
    if final == 0:
        raise ValueError("the final value is zero")
    outside = [index for index, value in enumerate(values) if abs(value - final) > tolerance * abs(final)]
    if not outside:
        return times[0]
    if outside[-1] == len(values) - 1:
        return math.inf
    return times[outside[-1] + 1]


def start_up(folder, point, text=None):
    """VDD ramps from 0 in 1 us with EN tied to VDD; the NBIAS unit current against its DC value."""
    text = text or subcircuit()
    folder = Path(folder)
    final = operating(folder / "dc", point, text)["nbias_ua"]
    trace = folder / "ramp" / "ramp.txt"
    ngspice.run(folder / "ramp", "\n".join([
        bench(text, f"pwl(0 0 {RAMP:g} {{vdd}})"),
        GEAR,
        ".control",
        f"tran {TRANSIENT_STEP:g} {TRANSIENT_STOP:g} 0 {5 * TRANSIENT_STEP:g}",
        "let nbias_ua = i(Vnprobe) * 1e6",
        f"wrdata {trace} nbias_ua",
        ".endc"]), point, title="lna_reference start-up from a supply ramp")
    rows = read_columns(trace, 1)
    times = [row[0] for row in rows]
    values = [row[1] for row in rows]
    settled = settle_time(times, values, final)
    return {"dc_ua": final, "end_ua": values[-1], "settle_us": settled * 1e6}


def wake(folder, point, load_pf=0.0, text=None):
    """EN steps high 1 us into a steady supply; time until the NBIAS unit current stays within 1 %."""
    text = text or subcircuit()
    folder = Path(folder)
    final = operating(folder / "dc", point, text)["nbias_ua"]
    trace = folder / "wake" / "wake.txt"
    load = [f"Cnbias nbias 0 {load_pf:g}p", f"Cpbias pbias vdd {load_pf:g}p"] if load_pf else []
    edge = 1e-6
    ngspice.run(folder / "wake", "\n".join([
        bench(text, "{vdd}", f"pwl(0 0 {edge:g} 0 {edge + 1e-9:g} {{vdd}})"), *load,
        GEAR,
        ".control",
        f"tran {TRANSIENT_STEP:g} {TRANSIENT_STOP:g} 0 {5 * TRANSIENT_STEP:g}",
        "let nbias_ua = i(Vnprobe) * 1e6",
        f"wrdata {trace} nbias_ua",
        ".endc"]), point, title="lna_reference wake from EN")
    rows = read_columns(trace, 1)
    settled = settle_time([row[0] for row in rows], [row[1] for row in rows], final)
    return {"dc_ua": final, "wake_us": (settled - edge) * 1e6}


def spread(currents, reference="tt"):
    """Highest and lowest current over the reference corner's, from a mapping of corner to current."""
    if reference not in currents or len(currents) < 2:
        raise ValueError(f"the spread needs {reference} and at least one other corner")
    values = list(currents.values())
    numbers = [isinstance(value, (int, float)) and not isinstance(value, bool) for value in values]
    if not all(numbers) or not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"currents must be positive numbers: {currents}")
    return max(values) / currents[reference], min(values) / currents[reference]


def within_spread(currents, bound, reference="tt"):
    highest, lowest = spread(currents, reference)
    return highest <= 1 + bound and lowest >= 1 - bound


def meets(limit, value):
    """Whether value lies within the named bounds; a missing limit or a value that is not a number raises."""
    low, high = LIMITS[limit]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{limit}: {value!r} is not a number")
    return (low is None or value >= low) and (high is None or value <= high)


def start_up_draw(folder, point, text=None):
    """Supply current in uA that the running reference draws through its start-up pull-up."""
    text = text or subcircuit()
    without = "\n".join(line for line in text.splitlines() if not line.startswith("Xstart_pull"))
    running = operating(Path(folder) / "with", point, text)["supply_ua"]
    return running - operating(Path(folder) / "without", point, without)["supply_ua"]


def mismatch(folder, point, samples, text=None):
    """String and NBIAS probe currents in uA over fixed-seed samples of the kit's device mismatch.

    The wide probe, eight units read per unit, stands for a large mirror that averages its own
    mismatch, so it shows what the NBIAS diode and the core add.
    """
    text = text or subcircuit()
    wide = ["Enwide nwide 0 nbias 0 1", "Vnwide nwide nwide_drain 0",
            *[f"Xnwide{index} nwide_drain nbias 0 0 sky130_fd_pr__nfet_01v8 {UNIT}" for index in range(16)]]
    samples_ua = []
    for seed in range(1, samples + 1):
        # this later .param overrides the header's MC_MM_SWITCH=0 for the whole deck
        body = "\n".join([".param MC_MM_SWITCH=1", f".option seed={seed}", bench(text, "{vdd}"), *wide,
                          ".control", "op",
                          "let string_ua = i(Vstring) * 1e6",
                          "let nbias_ua = i(Vnprobe) * 1e6",
                          "let wide_ua = i(Vnwide) * 1e6 / 8",
                          "print string_ua nbias_ua wide_ua", ".endc"])
        result = ngspice.run(Path(folder) / f"seed{seed}", body, point, title=f"lna_reference mismatch seed {seed}")
        samples_ua.append({name: ngspice.printed(result, name) for name in ("string_ua", "nbias_ua", "wide_ua")})
    return samples_ua


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder, a temporary one if not given")
    parser.add_argument("--samples", type=int, default=40, help="mismatch samples at tt")
    arguments = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(arguments.folder or scratch)
        text = subcircuit()

        # operating points
        table = {}
        for name, point in POINTS.items():
            table[name] = operating(folder / name / "op", point, text)
        tt = table["tt"]["nbias_ua"]
        print(f"{'point':13} {'process':7} {'vdd':>5} {'temp':>4} {'res':7} {'string':>7} {'nbias':>7} "
              f"{'pbias':>7} {'/tt':>6} {'supply':>7}  (uA)")
        for name, point in POINTS.items():
            row = table[name]
            print(f"{name:13} {point.process:7} {point.vdd:5.2f} {point.temp:4g} {point.rescap:7} "
                  f"{row['string_ua']:7.3f} {row['nbias_ua']:7.3f} {row['pbias_ua']:7.3f} "
                  f"{row['nbias_ua'] / tt:6.3f} {row['supply_ua']:7.2f}")
        groups = (("locked corners at 1.8 V", LOCKED), ("tt, and ss and ff at own supply", ("tt", "ss_own", "ff_own")),
                  ("all points", tuple(POINTS)))
        for label, names in groups:
            highest, lowest = spread({name: table[name]["nbias_ua"] for name in names}, names[0])
            print(f"spread, {label}: max/tt {highest:.4f}, min/tt {lowest:.4f}")

        print(f"start-up pull-up draws {start_up_draw(folder / 'tt' / 'draw', POINTS['tt'], text):.3f} uA at tt")

        # supply
        for name in LOCKED:
            low, high = supply_sweep(folder / name / "sweep", POINTS[name], text=text)
            middle = table[name]["nbias_ua"]
            print(f"supply {name}: {low:.3f} uA at 1.62 V, {high:.3f} uA at 1.98 V, "
                  f"{100 * (high - low) / middle / 0.36:.2f} %/V")

        # start-up and wake
        for name in POINTS:
            result = start_up(folder / name / "start", POINTS[name], text)
            print(f"start-up {name}: settled within 1 % at {result['settle_us']:.3f} us "
                  f"(ramp ends at 1 us), {result['end_ua']:.3f} uA against {result['dc_ua']:.3f} uA DC")
        for load in (0, 10):
            for name in ("tt", "ss_own", "ff_own"):
                result = wake(folder / name / f"wake{load}", POINTS[name], load, text)
                print(f"wake {name} with {load} pF on NBIAS and PBIAS: {result['wake_us']:.3f} us after EN rises")

        # disabled
        for name, point in [*POINTS.items(), (HOT_LEAK.name, HOT_LEAK)]:
            result = disabled(folder / name / "off", point, text)
            print(f"EN low {name}: {result['supply_na']:.3f} nA, NBIAS {result['nbias_v'] * 1e3:.3f} mV, "
                  f"PBIAS {(point.vdd - result['pbias_v']) * 1e3:.3f} mV below VDD")

        # mismatch
        if arguments.samples:
            drawn = mismatch(folder / "mismatch", POINTS["tt"], arguments.samples, text)
            for name in ("string_ua", "wide_ua", "nbias_ua"):
                currents = [sample[name] for sample in drawn]
                mean = sum(currents) / len(currents)
                sigma = math.sqrt(sum((value - mean) ** 2 for value in currents) / (len(currents) - 1))
                print(f"mismatch at tt, {len(currents)} seeds, {name[:-3]}: mean {mean:.3f} uA, "
                      f"sigma {sigma:.3f} uA ({100 * sigma / mean:.2f} %), "
                      f"range {min(currents):.3f} to {max(currents):.3f} uA")


if __name__ == "__main__":
    sys.exit(main())
