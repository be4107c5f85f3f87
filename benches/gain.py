#!/usr/bin/env python3
"""Gain bench: the whole rectifier with flipping and as the plain bridge (FLIP_EN low).

Runs both decks at the corner that signoff sets, each in its own ngspice process, and
prints the charge gain of the eighth motion cycle, the contact-side flip efficiency, the
count of timely flips and the largest voltages seen on the nodes near the device ratings.
Both decks start from the reset operating point with the store held, and flips are counted
from the inductor current. A deck in which a flip, a flip's end or a code moves without its cause
fails the bench, because ngspice can accept a solution in which latches change state on their own.
"""
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402
import start_check  # noqa: E402

FREQUENCY = 200.0
CYCLE = 8
STORE = 5.0
FLIP_WINDOW = 200e-6
MAX_STEP = 5e-6
SETTLE = 1e-6

# node: (deck expression, what it is)
PROBES = [
    ("ha", "v(ha)"),
    ("hb", "v(hb)"),
    ("store", "i(vstore)"),
    ("vstore", "v(vstore_pin)"),
    ("ga", "v(xdut.xbr.ga)"),
    ("gb", "v(xdut.xbr.gb)"),
    ("boot", "v(xdut.boot)"),
    ("sws", "v(xdut.sw_s)"),
    ("swg", "v(xdut.sw_g)"),
    ("lx", "v(lx)"),
    ("vddl", "v(xdut.vddl)"),
    ("inductor", "i(lflip)"),
    ("fire_a", "v(xdut.fire_a)"),
    ("fire_b", "v(xdut.fire_b)"),
    ("flip", "v(xdut.flip)"),
    ("done", "v(xdut.done_h)"),
    ("strobe", "v(xdut.strobe)"),
] + [(f"code_{side}{bit}", f"v(xdut.c{side}{bit})") for side in "ab" for bit in range(6)]


# the imbalance run: HB carries 20% more than the about 20 pF of pads, winding and snubber that a
# leg sees, so that a separated flip leaves HA lower than in the balanced circuit
HEAVY_HB = "* hb loaded 20% heavier than ha\ncheavy hb 0 4p\n"


def deck(header, netlist, flip_enable, stop, waves, extra=""):
    enable = "{vddl}" if flip_enable else "0"
    saves = " ".join(expression for _, expression in PROBES if expression.startswith("v("))
    return f"""fogflip gain bench, flipping {'on' if flip_enable else 'off'}
.include {header}
.include {netlist}
.include {ROOT}/benches/harvester.sp
.include {ROOT}/benches/reset_state.sp

* icarus tracker, delayed by the maximum step so that its outputs never truncate a step
.model tracker_vvp d_cosim(simulation="ivlng" delay={MAX_STEP:g} sim_args=["./tracker_cosim.vvp"])

* harvester at rest at contact, off-chip inductor with its winding capacitance and a board snubber
xharv ha hb harvester freq={FREQUENCY}
{extra}lflip ha lxi 1m
rflip lxi lx 20
cwind ha lx 5p
rcore ha lx 1meg
cpadlx lx 0 5p
rsnub lx snub 10k
csnub snub 0 10p

* store held at {STORE} V through the bond wire and board
vstore store 0 {STORE}
rstore store vstore_pin 1
cstore vstore_pin 0 22n

* reference and logic inputs through real source impedances, reset released at 4 us
vref vref_src 0 {{vref}}
rref vref_src vref 100k
ven en_src 0 {enable}
ren en_src flip_en 10k
vrst rst_src 0 pwl(0 0 4u 0 4.1u {{vddl}})
rrst rst_src rst_n 10k

xdut ha hb lx vstore_pin 0 vref pg flip_en rst_n fogflip_cosim
cpg pg 0 1p

.option method=gear klu
.tran {MAX_STEP:g} {stop:g}
.control
save {saves} i(vstore) i(lflip)
run
wrdata {waves} {' '.join(expression for _, expression in PROBES)}
.endc
.end
"""


def flip_figures(times, columns, cycle):
    """Timely flips of the given motion cycle and the efficiency of its contact flip (None without one)."""
    period = 1.0 / FREQUENCY
    window_start = (cycle - 1.25) * period
    window_stop = (cycle - 0.25) * period
    contact = (cycle - 1) * period
    separated = (cycle - 0.5) * period
    pulses = figures.flip_pulses(times, columns["inductor"])
    starts = [start for start, _ in pulses]
    flips = figures.timely_flips(starts, [contact, separated], window_start, window_stop, FLIP_WINDOW)

    contact_pulses = [pulse for pulse in pulses if contact <= pulse[0] <= contact + FLIP_WINDOW]
    if not contact_pulses:
        return flips, None
    start, end = contact_pulses[0]
    harvester = [a - b for a, b in zip(columns["ha"], columns["hb"])]
    return flips, figures.flip_efficiency(times, harvester, start, end + SETTLE)


def run(workdir, name, text):
    path = workdir / f"{name}.sp"
    path.write_text(text)
    log = open(workdir / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", path.name], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)


def main(argv):
    # gain.py [CYCLE] [--heavy-hb]: a shorter run while designing, and the imbalance run, which
    # makes only the flipping deck and prints its flips and contact efficiency
    heavy = "--heavy-hb" in argv[1:]
    numbers = [arg for arg in argv[1:] if arg != "--heavy-hb"]
    cycle = int(numbers[0]) if numbers else CYCLE
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    # ngspice lowers the case of a path in sim_args, so the decks name a link in the run folder
    link = workdir / "tracker_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(ROOT / "build" / "logic" / "tracker_cosim.vvp")
    period = 1.0 / FREQUENCY
    window_start = (cycle - 1.25) * period
    window_stop = (cycle - 0.25) * period
    stop = window_stop + 20e-6

    names = [name for name, _ in PROBES]
    extra = HEAVY_HB if heavy else ""
    jobs = {"flip": run(workdir, "gain_flip", deck(header, netlist, True, stop, "gain_flip.txt", extra))}
    if not heavy:
        jobs["ref"] = run(workdir, "gain_ref", deck(header, netlist, False, stop, "gain_ref.txt"))
    for key, job in jobs.items():
        if job.wait() != 0:
            sys.stderr.write(f"ngspice failed on the {key} deck; see {workdir}/gain_{key}.log\n")
            return 1
    for key in jobs:
        try:
            start_check.check_log(workdir / f"gain_{key}.log")
        except (OSError, ValueError) as error:
            sys.stderr.write(f"{error}\n")
            return 1

    waves, steps = {}, {}
    for key in jobs:
        times, columns = figures.read_columns(workdir / f"gain_{key}.txt", names)
        if times[-1] < window_stop:
            sys.stderr.write(f"the {key} deck stopped at {times[-1]} s\n")
            return 1
        pulses = figures.flip_pulses(times, columns["inductor"])
        wrong = figures.inconsistent_events(times, columns, columns["vstore"], pulses)
        if wrong:
            sys.stderr.write(f"the {key} deck's solution is not consistent: " + "; ".join(wrong) + "\n")
            return 1
        waves[key] = (times, columns)
        steps[key] = figures.hold_step(times, columns["vstore"], columns["flip"], columns["strobe"])

    print(f"hold_step_ns = {max(steps.values()) * 1e9:.1f}")
    if heavy:
        flips, eta = flip_figures(*waves["flip"], cycle)
        print(f"flips = {flips}")
        if eta is None:
            sys.stderr.write("no contact flip in the eighth cycle, so eta_contact is not measured\n")
            return 1
        print(f"eta_contact = {eta:.4f}")
        return 0

    charges = {
        key: figures.charge(times, columns["store"], window_start, window_stop)
        for key, (times, columns) in waves.items()
    }
    if charges["ref"] <= 0:
        sys.stderr.write(f"the reference bridge delivered {charges['ref']} C\n")
        return 1

    flips, eta = flip_figures(*waves["flip"], cycle)

    print(f"charge_flip_nc = {charges['flip'] * 1e9:.4g}")
    print(f"charge_ref_nc = {charges['ref'] * 1e9:.4g}")
    print(f"gain = {charges['flip'] / charges['ref']:.4f}")
    print(f"flips = {flips}")
    if eta is not None:
        print(f"eta_contact = {eta:.4f}")
    else:
        sys.stderr.write("no contact flip in the eighth cycle, so eta_contact is not measured\n")

    # largest voltages near the ratings, over both decks
    top_vsg = max(
        max(vs - g for vs, g in zip(c["vstore"], c[gate]))
        for _, c in waves.values() for gate in ("ga", "gb")
    )
    boot = max(max(c["boot"]) for _, c in waves.values())
    boot_sws = max(max(b - s for b, s in zip(c["boot"], c["sws"])) for _, c in waves.values())
    switch_vgs = max(max(g - s for g, s in zip(c["swg"], c["sws"])) for _, c in waves.values())
    legs = max(max(max(c["ha"]), max(c["hb"]), max(c["lx"])) for _, c in waves.values())
    low = min(min(min(c["ha"]), min(c["hb"]), min(c["lx"])) for _, c in waves.values())
    vddl = max(max(c["vddl"]) for _, c in waves.values())
    print(f"top_vsg_max_v = {top_vsg:.3f}")
    print(f"boot_max_v = {boot:.3f}")
    print(f"boot_sws_max_v = {boot_sws:.3f}")
    print(f"switch_vgs_max_v = {switch_vgs:.3f}")
    print(f"leg_max_v = {legs:.3f}")
    print(f"leg_min_v = {low:.3f}")
    print(f"vddl_max_v = {vddl:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
