#!/usr/bin/env python3
"""Overvoltage bench: the unloaded 22 nF store under full drive, in three runs."""
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import figures  # noqa: E402

MAX_STEP = 5e-6
PARALLEL = 2

# runs
STORE_START = 5.2
PERIOD = 5e-3
CYCLES = 5
PG_LIMIT = 60e-3
PG_STORE = 4.5
CYCLES_PAST_PG = 3
BEFORE_EXTREMUM = 5e-3
AFTER_EXTREMUM = 20e-3

# a flip follows its detector edge through the driver's deglitch of about 0.5 us, and ends a few
# gate delays after DONE. edges are read at half of their rail, so an effect may cross a little
# before its cause, and only on rails that can run the logic, because a store near zero makes
# every node cross half of it
FIRE_LAG = 1e-6
DONE_LAG = 100e-9
LEAD = 10e-9
CURRENT_LAG = 1e-6
STORE_FLOOR = 2.0
VDDL_FLOOR = 1.5

# the co-simulated tracker answers a strobe one maximum step late, and its reset codes settle
# once the logic rail is up
CODE_WINDOW = 20e-6
SETTLE = 50e-6

# saved nodes
PROBES = [
    ("vstore", "v(vstore_pin)"),
    ("pg", "v(pg)"),
    ("inductor", "i(lflip)"),
    ("ha", "v(ha)"),
    ("hb", "v(hb)"),
    ("lx", "v(lx)"),
    ("ga", "v(xdut.xbr.ga)"),
    ("gb", "v(xdut.xbr.gb)"),
    ("boot", "v(xdut.boot)"),
    ("sws", "v(xdut.sw_s)"),
    ("swg", "v(xdut.sw_g)"),
    ("vddl", "v(xdut.vddl)"),
    ("clamping", "v(xdut.clamping)"),
    ("fire_a", "v(xdut.fire_a)"),
    ("fire_b", "v(xdut.fire_b)"),
    ("flip", "v(xdut.flip)"),
    ("done", "v(xdut.done_h)"),
    ("strobe", "v(xdut.strobe)"),
] + [(f"{side}{bit}", f"v(xdut.c{side}{bit})") for side in "ab" for bit in range(6)]

HARVESTER_200HZ = """* harvester at contact
xharv ha hb harvester freq=200
"""

# The 1 Hz run starts 5 ms before a contact extremum instead of after seconds of motion. In those
# 5 ms the stroke current is a few tens of nA, so the store and the harvester barely move, and the
# state placed here is the one that the motion would bring. The store is at the top of its range,
# below the overvoltage trip, so the flip is allowed and any charge that it leaves lands on the
# highest store at which a flip can happen. The stroke still conducts, so ha sits one low-side drop
# below ground and hb at the store; any excess on the harvester would land on the unloaded store.
# From the gap g at t = 0 the plate voltage x follows from vh = x + g (200 + 11.22 x), as in the
# harvester model.
LOW_LEG = -0.25
HARVESTER_1HZ = f"""* 1 hz motion, {BEFORE_EXTREMUM * 1e3:g} ms before a contact extremum
.param gap0={{0.5 * (1 - cos(6.283185307 * {BEFORE_EXTREMUM:g}))}}
.param vh0={{{LOW_LEG} - {STORE_START}}}
.param xplate={{(vh0 - 200 * gap0) / (1 + (5.5 / 0.45 - 1) * gap0)}}
xharv ha hb harvester freq=1 delay={BEFORE_EXTREMUM - 1:g}
.ic v(ha)={LOW_LEG} v(hb)={STORE_START} v(xharv.mid)={{{LOW_LEG} - xplate}}
"""

FIXED_RUN = """tran {step:g} {stop:g}
"""

# stops at power-good, then runs on for a few cycles; with no power-good it runs to the limit
PAST_PG_RUN = f"""stop when v(pg) > {PG_STORE}
tran {{step:g}} {PG_LIMIT + CYCLES_PAST_PG * PERIOD:g}
let tend = time[length(time) - 1] + {CYCLES_PAST_PG * PERIOD:g}
if tend < {PG_LIMIT + CYCLES_PAST_PG * PERIOD:g}
  delete all
  stop when time > $&tend
  resume
end
"""

CASES = {
    "5v2": {
        "title": "unloaded 22 nf store from 5.2 v under full 200 hz drive, from reset",
        "store": STORE_START,
        "reset_state": True,
        "harvester": HARVESTER_200HZ,
        "enable": "{vddl}",
        "release": 4e-6,
        "run": FIXED_RUN,
        "stop": CYCLES * PERIOD,
    },
    "empty": {
        "title": "empty unloaded 22 nf store under full 200 hz drive, past power-good",
        "store": 0.0,
        "reset_state": False,
        "harvester": HARVESTER_200HZ,
        "enable": "pwl(0 0 1u {vddl})",
        "release": 10e-6,
        "run": PAST_PG_RUN,
        "stop": None,
    },
    "1hz": {
        "title": "unloaded 22 nf store at 5.2 v through a contact extremum of 1 hz motion, from reset",
        "store": STORE_START,
        "reset_state": True,
        "harvester": HARVESTER_1HZ,
        "enable": "{vddl}",
        "release": 4e-6,
        "run": FIXED_RUN,
        "stop": BEFORE_EXTREMUM + AFTER_EXTREMUM,
    },
}

# lines of an ngspice log that void its run; the fallback operating point leaves latches undefined
LOG_FAULTS = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|Transient op started|Timestep too small|simulation\(s\) aborted",
    re.M,
)


def deck(name, header, netlist):
    case = CASES[name]
    state = f".include {ROOT}/benches/reset_state.sp\n" if case["reset_state"] else ""
    run = case["run"].format(step=MAX_STEP, stop=case["stop"] or 0)
    release = case["release"]
    return f"""fogflip overvoltage, {case['title']}
.include {header}
.include {netlist}
.include {ROOT}/benches/harvester.sp
{state}
* icarus tracker, delayed by the maximum step so that its outputs never truncate a step
.model tracker_vvp d_cosim(simulation="ivlng" delay={MAX_STEP:g} sim_args=["./tracker_cosim.vvp"])

{case['harvester']}lflip ha lxi 1m
rflip lxi lx 20
cwind ha lx 5p
rcore ha lx 1meg
cpadlx lx 0 5p
rsnub lx snub 10k
csnub snub 0 10p

* unloaded store, the off-chip capacitor alone
cstore vstore_pin 0 22n
.ic v(vstore_pin)={case['store']}

vref vref_src 0 {{vref}}
rref vref_src vref 100k
ven en_src 0 {case['enable']}
ren en_src flip_en 10k
vrst rst_src 0 pwl(0 0 {release:g} 0 {release + 0.1e-6:g} {{vddl}})
rrst rst_src rst_n 10k

xdut ha hb lx vstore_pin 0 vref pg flip_en rst_n fogflip_cosim
cpg pg 0 1p

.option method=gear klu
.control
save {' '.join(expression for _, expression in PROBES if expression.startswith('v('))} i(lflip)
{run}wrdata ovp_{name}.txt {' '.join(expression for _, expression in PROBES)}
.endc
.end
"""


def logic_edges(times, signal, rail, floor, rising=True):
    """Edges of a logic signal through half of its rail, where the rail is at floor or above."""
    half = [value - supply / 2 for value, supply in zip(signal, rail)]
    found = figures.edges(times, half, 0.0, rising)
    return [edge for edge in found if figures.interpolate(times, rail, edge) >= floor]


def code_trace(columns, side):
    """The side's 6-bit code at every sample, each bit read against half of VDDL."""
    bits = [columns[f"{side}{bit}"] for bit in range(6)]
    return [
        sum(1 << bit for bit in range(6) if bits[bit][index] > rail / 2)
        for index, rail in enumerate(columns["vddl"])
    ]


def code_changes(times, codes, rail, start):
    """Times after start at which a code changes, where its rail is at VDDL_FLOOR or above."""
    figures.check_trace(times, codes, rail)
    return [
        times[index]
        for index in range(1, len(times))
        if times[index] > start and codes[index] != codes[index - 1] and rail[index] >= VDDL_FLOOR
    ]


def wrong_events(times, columns):
    """Events that the circuit gives no cause for; empty for a consistent run."""
    store = columns["vstore"]

    def edges(name, rising=True):
        return logic_edges(times, columns[name], store, STORE_FLOOR, rising)

    found = []
    flips = edges("flip")
    for time in figures.unprompted(flips, edges("fire_a") + edges("fire_b"), FIRE_LAG, LEAD):
        found.append(f"flip rises at {time:.9f} s with no detector edge")
    for time in flips:
        if figures.interpolate(times, columns["clamping"], time) > figures.interpolate(times, store, time) / 2:
            found.append(f"flip rises at {time:.9f} s while clamping")
    for time in figures.unprompted(edges("flip", rising=False), edges("done"), DONE_LAG, LEAD):
        found.append(f"flip falls at {time:.9f} s with no done")
    starts = [
        start
        for start, _ in figures.flip_pulses(times, columns["inductor"])
        if figures.interpolate(times, store, start) >= STORE_FLOOR
    ]
    for time in figures.unprompted(starts, flips, CURRENT_LAG):
        found.append(f"inductor current starts at {time:.9f} s with no flip")

    powered = next(
        (time for time, supply, rail in zip(times, store, columns["vddl"]) if supply >= STORE_FLOOR and rail >= VDDL_FLOOR),
        None,
    )
    if powered is None:
        return found
    strobes = [strobe for strobe in edges("strobe") if strobe > powered]
    changes = {
        side: code_changes(times, code_trace(columns, side), columns["vddl"], powered + SETTLE) for side in "ab"
    }
    for side in "ab":
        for time in figures.unprompted(changes[side], strobes, CODE_WINDOW):
            found.append(f"code {side} changes at {time:.9f} s with no strobe")
    for strobe in strobes:
        moved = [side for side in "ab" if any(strobe <= time <= strobe + CODE_WINDOW for time in changes[side])]
        if len(moved) > 1:
            found.append(f"both codes change after the strobe at {strobe:.9f} s")
    return found


def run_figures(times, columns):
    """Peak store, ratings, flips and the events with no cause, of one run."""
    store = columns["vstore"]
    wrong = wrong_events(times, columns)
    return {
        "hold_step_ns": figures.hold_step(times, store, columns["flip"], columns["strobe"], STORE_FLOOR) * 1e9,
        "vstore_max_v": max(store),
        "top_vsg_a_max_v": max(v - g for v, g in zip(store, columns["ga"])),
        "top_vsg_b_max_v": max(v - g for v, g in zip(store, columns["gb"])),
        "boot_max_v": max(columns["boot"]),
        "boot_sws_max_v": max(b - s for b, s in zip(columns["boot"], columns["sws"])),
        "switch_vgs_max_v": max(g - s for g, s in zip(columns["swg"], columns["sws"])),
        "leg_a_max_v": max(columns["ha"]),
        "leg_b_max_v": max(columns["hb"]),
        "lx_max_v": max(columns["lx"]),
        "flips": len(figures.flip_pulses(times, columns["inductor"])),
        "flips_clamping": sum(1 for event in wrong if event.endswith("while clamping")),
        "wrong": wrong,
    }


def worst(results):
    """The largest of each figure over the runs, as printed for the bench."""
    if not results:
        raise ValueError("no runs")
    names = [name for name in next(iter(results.values())) if name != "wrong"]
    return {name: max(result[name] for result in results.values()) for name in names}


def start(workdir, name, header, netlist):
    path = workdir / f"ovp_{name}.sp"
    path.write_text(deck(name, header, netlist))
    log = open(workdir / f"ovp_{name}.log", "w")
    job = subprocess.Popen(["ngspice", "-b", path.name], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    return job, time.monotonic()


def check_log(path):
    found = LOG_FAULTS.search(path.read_text())
    if found:
        raise ValueError(f"{path} holds '{found.group(0).strip()}'")


def case_figures(workdir, name):
    """Figures of one finished run, which must have reached its stop time with a clean log."""
    check_log(workdir / f"ovp_{name}.log")
    times, columns = figures.read_columns(workdir / f"ovp_{name}.txt", [probe for probe, _ in PROBES])
    stop = CASES[name]["stop"]
    if stop is None:
        stop = figures.power_good_time(times, columns["pg"], columns["vstore"], PG_STORE) + CYCLES_PAST_PG * PERIOD
    if times[-1] < stop - MAX_STEP:
        raise ValueError(f"the run stopped at {times[-1]} s, short of {stop} s")
    return run_figures(times, columns)


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    # ngspice lowers the case of a path in sim_args, so the decks name a link in the run folder
    link = workdir / "tracker_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build" / "logic" / "tracker_cosim.vvp")

    # runs, each in its own ngspice and icarus, because icarus keeps its state across a reset
    waiting = list(CASES)
    running, seconds, failed = {}, {}, []
    while waiting or running:
        while waiting and len(running) < PARALLEL:
            name = waiting.pop(0)
            running[name] = start(workdir, name, header, netlist)
        time.sleep(1)
        for name, (job, began) in list(running.items()):
            if job.poll() is not None:
                seconds[name] = time.monotonic() - began
                del running[name]
                if job.returncode != 0:
                    failed.append(name)
    if failed:
        sys.stderr.write(f"ngspice failed on {', '.join(failed)}; see the logs in {workdir}\n")
        return 1

    # figures
    results = {}
    for name in CASES:
        try:
            results[name] = case_figures(workdir, name)
        except (OSError, ValueError) as error:
            sys.stderr.write(f"ovp {name}: {error}\n")
            return 1
        print(f"ovp_{name} ran {seconds[name]:.0f} s")

    total = worst(results)
    print(f"vstore_max_v = {total['vstore_max_v']:.4f}")
    for name, result in results.items():
        print(f"vstore_max_{name}_v = {result['vstore_max_v']:.4f}")
    print(f"hold_step_ns = {total['hold_step_ns']:.1f}")
    for figure in ("top_vsg_a_max_v", "top_vsg_b_max_v", "boot_max_v", "boot_sws_max_v", "switch_vgs_max_v",
                   "leg_a_max_v", "leg_b_max_v", "lx_max_v"):
        print(f"{figure} = {total[figure]:.3f}")
    for name, result in results.items():
        print(f"flips_{name} = {result['flips']}")
    print(f"flips_clamping = {sum(result['flips_clamping'] for result in results.values())}")
    wrong = [f"{name}: {event}" for name, result in results.items() for event in result["wrong"]]
    print(f"wrong_events = {len(wrong)}")
    # ngspice can accept a solution in which latches of the driver or the tracker change state on
    # their own, and the driver refuses every edge while clamping, so a run with any event that
    # lacks its cause yields no valid figure
    if wrong:
        sys.stderr.write("the solution is not consistent: " + "; ".join(wrong) + "\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
