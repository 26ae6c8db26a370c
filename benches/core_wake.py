"""Wake of the pixel tile alone, on its extracted netlist, at one corner.

signoff runs this as a command bench (cell pixel) with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR and SIGNOFF_VDD set. The tile takes its bias as voltages, so a first operating point
of the tile with the schematic bias generator, level control and column interface gives each
bias pin's voltage awake and asleep. The judged run then holds the tile alone, its bias pins
driven through 10 kOhm between those two voltages at each en edge, and goes through the wake
bench's sequence with the column's reset: crst stays high from sleep until 20 us after en, and
the tile's own refractory node then releases rst. It prints settle_us and events as the wake
bench does.
"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import score  # noqa: E402
from ngspice_batch import SimulationError, command_environment, simulate  # noqa: E402

BIAS_PINS = {"vbp_pr": "ib_pr", "vbn_sf": "ib_sf", "vldc1": "vldc1", "vldc2": "vldc2",
             "vbp_diff": "ib_diff", "vbp_cmp": "ib_cmp", "vrefr": "vrefr"}
T_SLEEP = 5e-6
T_WAKE = 405e-6
T_RELEASE = 425e-6
T_END = 525e-6
SLEEP_DROP = 0.3  # V, least fall of vldc2 in sleep
HELD_TOLERANCE = 0.01  # V, a held bias line asleep against awake


class BenchError(RuntimeError):
    pass


def parse_points(text, names):
    """The 'NAME_awake = V' and 'NAME_asleep = V' lines of the operating-point run."""
    points = {}
    for state in ("awake", "asleep"):
        for name in names:
            found = re.findall(rf"^{name}_{state}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
            if len(found) != 1:
                raise BenchError(f"operating point: {len(found)} lines for {name}_{state}")
            try:
                value = float(found[0])
            except ValueError as error:
                raise BenchError(f"operating point: {name}_{state} = {found[0]!r} is no number") from error
            if not -0.5 < value < 2.5:
                raise BenchError(f"operating point: {name}_{state} = {value} V is outside the supply")
            points[(name, state)] = value
    return points


def check_sleep(points, vdd):
    """A second operating point that failed would leave the awake values in place: asleep, the
    line driver cuts vldc2, which falls far below its awake level, while the bias generator holds
    vbn_sf, vbp_diff and vbp_cmp where they are awake."""
    if points[("vldc2", "asleep")] > points[("vldc2", "awake")] - SLEEP_DROP:
        raise BenchError(f"operating point: vldc2 asleep at {points[('vldc2', 'asleep')]} V, "
                         f"not cut from {points[('vldc2', 'awake')]} V")
    for pin in ("vbn_sf", "vbp_diff", "vbp_cmp"):
        if abs(points[(pin, "asleep")] - points[(pin, "awake")]) > HELD_TOLERANCE:
            raise BenchError(f"operating point: {pin} asleep at {points[(pin, 'asleep')]} V, "
                             f"not held at {points[(pin, 'awake')]} V")


def operating_point_deck(root, header, netlist, vdd):
    prints = []
    for state, level in (("awake", "{vdd}"), ("asleep", "0")):
        prints.append(f"alter Ven dc={level}" if state == "asleep" else "")
        prints.append("op")
        for pin, node in BIAS_PINS.items():
            prints.append(f"echo {pin}_{state} = $&v({node})")
    control = "\n".join(line for line in prints if line)
    return f"""operating point of the tile, awake and asleep, for its bias pins
.include {header}
.include {netlist}
.include {root}/ip/photoreceptor.spice
.include {root}/ip/preamp.spice
.include {root}/ip/lc_ota.spice
.include {root}/ip/line_driver.spice
.include {root}/ip/bias_gen.spice
.include {root}/ip/level_ctrl.spice
.include {root}/ip/column_if.spice
.param vdd={vdd}
Vdd vdd 0 {{vdd}}
Vstim stim 0 1e-9
Vstim_rep stim_rep 0 1e-9
Ven en 0 {{vdd}}
Xlevel pd_rep vldc1 vldc2 ib_a1 ib_a2 ib_pr ib_sf ib_lc en en_b vdd 0 level_ctrl
Xbias en en_b ib_pr ib_sf ib_a1 ib_a2 ib_lc ib_diff ib_cmp vdd 0 bias_gen
Xcol con_n coff_n any_n con_sense coff_sense any_sense 0 cack 0 crst vbp_pu vrefr vdd 0 column_if
Iib_pu vbp_pu 0 100n
Iib_refr vrefr 0 100n
Xdut pd en 0 cack crst vrefr req_n con_n coff_n ib_pr ib_sf vldc1 vldc2 ib_diff ib_cmp vref von voff vdd 0
+ on off rst pr a1 a2 diff pixel
Rreq req_n vdd 100k
.include {root}/benches/sources.inc
.control
{control}
.endc
.end
"""


def wake_deck(header, netlist, vdd, points):
    sources = []
    for pin in BIAS_PINS:
        awake, asleep = points[(pin, "awake")], points[(pin, "asleep")]
        sources.append(f"V{pin} {pin}_src 0 pwl(0 {awake} {T_SLEEP} {awake} {T_SLEEP + 5e-9} {asleep} "
                       f"{T_WAKE} {asleep} {T_WAKE + 5e-9} {awake})")
        sources.append(f"R{pin} {pin}_src {pin} 10k")
    return f"""core wake: the pixel tile alone, enable at 1 nA after 400 us of sleep, crst released 20 us later
.include {header}
.include {netlist}
.param vdd={vdd}
Vdd vdd 0 {{vdd}}
Bph pd 0 I = 1e-9
Bdark pd 0 I = 0.5p*pow(2, (temper - 70)/7)
Cpd pd 0 60f
{chr(10).join(sources)}
Vref_src vref_src 0 0.6
Rref vref_src vref 10k
Von_src von_src 0 0.495
Ron von_src von 10k
Voff_src voff_src 0 0.705
Roff voff_src voff 10k
Ven en_src 0 pwl(0 {{vdd}} {T_SLEEP} {{vdd}} {T_SLEEP + 5e-9} 0 {T_WAKE} 0 {T_WAKE + 5e-9} {{vdd}})
Ren en_src en 1k
Vcrst crst_src 0 pwl(0 {{vdd}} {T_RELEASE} {{vdd}} {T_RELEASE + 5e-9} 0)
Rcrst crst_src crst 1k
Rack ack 0 1k
Rcack cack 0 1k
Rreq req_n vdd 100k
Rcon con_n vdd 100k
Rcoff coff_n vdd 100k
Xdut pd en ack cack crst vrefr req_n con_n coff_n vbp_pr vbn_sf vldc1 vldc2 vbp_diff vbp_cmp vref von voff vdd 0
+ on off rst pr a1 a2 diff pixel
.tran 0.1u {T_END}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata waves.txt v(en) v(rst) v(on) v(off) v(a1) v(a2)
.endc
.end
"""


def main():
    try:
        folder, header, netlist, vdd, _ = command_environment()
    except (KeyError, ValueError) as error:
        print(f"core_wake.py: needs signoff's environment ({error})", file=sys.stderr)
        return 1
    root = Path.cwd()
    try:
        log = simulate(folder, "bias", operating_point_deck(root, header, netlist, vdd))
        points = parse_points(log, list(BIAS_PINS))
        check_sleep(points, vdd)
        simulate(folder, "wake", wake_deck(header, netlist, vdd, points))
    except (BenchError, SimulationError) as error:
        print(f"core_wake.py: {error}", file=sys.stderr)
        return 1
    for (pin, state), value in sorted(points.items()):
        print(f"{pin}_{state} = {value:.4f}")
    return score.main(["wake", str(folder / "waves.txt"), "--t-en", str(T_WAKE)])


if __name__ == "__main__":
    sys.exit(main())
