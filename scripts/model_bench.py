#!/usr/bin/env python3
#------------------------------------------------------------------------------
# model_bench.py   fits the model at one corner, prints its figures
#------------------------------------------------------------------------------
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import code_pwl        # noqa: E402
import model_figures   # noqa: E402

KIT_OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
MATCH_CORNER = "tt"
TRACK_NS     = (25, 50, 100, 150)

# settle bench: twelve steps among codes 0, 85, 170 and 255, one every 600 ns from 1 us
SETTLE_FIRST_NS  = 1000
SETTLE_PERIOD_NS = 600
SETTLE_STEPS     = 12

# wake bench: code 128, power-down from 2 us to 7 us, compared over its 4 us window
WAKE_PD_NS      = (2000, 7000)
WAKE_WINDOW_NS  = 4000
WAKE_PERIOD_NS  = 50
WAKE_SHAPE_NS   = 5

# transistor decks and the figures each must print
DECKS = {
    "dc":   ("benches/dc.sp",         ["zero_v", "full_v", "inl_lsb"]),
    "step": ("benches/model_step.sp", ["step_swing_v", "step_missed"]),
    "wake": ("benches/wake.sp",       ["wake_us", "mid_v", "release_v"]),
    "tx":   ("benches/tx.sp",         ["normal_lsb"]),
}


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


# ---------------------------------------------------------------- decks
def inline(path, seen=()):
    """A deck's lines with each `.include $ROOT/...` replaced by that file's lines."""
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        if found:
            child = ROOT / found.group(1)
            if child in seen:
                raise BenchError(f"{child} includes itself")
            lines += inline(child, seen + (child,))
        else:
            lines.append(line)
    return lines


def write_deck(folder, name, source, header, netlist):
    lines = inline(ROOT / source)
    body = "\n".join(lines[1:])
    deck = folder / name / "run.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    # d_cosim takes the controller's image through a short name in the deck's folder
    image = ROOT / "build/rtl/ir_ctrl.vvp"
    if "$ROOT/build/rtl/ir_ctrl.vvp" in body:
        if not image.exists():
            raise BenchError(f"{image} is missing; run make rtl")
        (deck.parent / "ir_ctrl.vvp").symlink_to(image)
        body = body.replace("$ROOT/build/rtl/ir_ctrl.vvp", "./ir_ctrl.vvp")
    if "$ROOT" in body:
        raise BenchError(f"{source} names $ROOT in a way this bench does not resolve")
    deck.write_text(f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n")
    return deck


def spiceinit(folder):
    osdi = pathlib.Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in KIT_OSDI:
        if not (osdi / name).exists():
            raise BenchError(f"kit model {osdi / name} is missing")
        lines.append(f"osdi {osdi / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_decks(folder, names, header, netlist, at_once=2):
    """Runs the decks, at most at_once at a time on one ngspice thread each, and returns each deck's
    printed figures and CPU seconds."""
    # Every deck is written before any starts, and every run ends before any is judged, so a
    # failure leaves no ngspice running behind the bench.
    decks = {name: write_deck(folder, name, DECKS[name][0], header, netlist) for name in names}
    for deck in decks.values():
        spiceinit(deck.parent)
    waiting = list(decks)
    running = {}
    status = {}
    seconds = {}
    while waiting or running:
        while waiting and len(running) < at_once:
            name = waiting.pop(0)
            with open(decks[name].parent / "run.log", "w") as log:
                job = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=decks[name].parent, stdout=log,
                                       stderr=subprocess.STDOUT)
            running[job.pid] = (name, job)
        pid, code, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, job = running.pop(pid)
        job.returncode = os.waitstatus_to_exitcode(code)
        status[name] = job.returncode
        seconds[name] = usage.ru_utime + usage.ru_stime
    figures = {}
    for name in names:
        text = (folder / name / "run.log").read_text()
        if status[name] != 0:
            raise BenchError(f"ngspice {name} exited {status[name]}; see {folder / name / 'run.log'}")
        printed = dict(re.findall(r"^(\w+) = (\S+)\s*$", text, re.MULTILINE))
        missing = [key for key in DECKS[name][1] if key not in printed]
        if missing or re.search(r"^\w+_error:", text, re.MULTILINE):
            raise BenchError(f"deck {name} gave no {', '.join(missing) or 'valid figures'}")
        figures[name] = {key: float(value) for key, value in printed.items()}
    return figures, seconds


# ---------------------------------------------------------------- model
def write_parameters(path, corner, levels, tau, damping, delay, pd_v, wake_dead, shape):
    lines = [f"# ir_model parameters at {corner}, generated by scripts/model_bench.py",
             f"tau_ns        {tau:.4f}",
             f"damping       {damping:.5f}",
             f"delay_ns      {delay:.4f}",
             f"pd_v          {pd_v:.6f}",
             f"wake_dead_ns  {wake_dead:.3f}",
             f"wake_step_ns  {WAKE_SHAPE_NS:.3f}"]
    lines += [f"level {code:3d} {volts:.7f}" for code, volts in enumerate(levels)]
    lines += [f"shape {index:4d} {fraction:.7f}" for index, fraction in enumerate(shape)]
    path.write_text("\n".join(lines) + "\n")


def run_model(folder, parameters, codes, name, first_ns, period_ns, sample_ns, pd_ns=None):
    """Plays codes through the model in Icarus and returns one sample an update."""
    image = folder / "ir_model.vvp"
    if not image.exists():
        subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / "model/ir_model.sv"),
                        str(ROOT / "benches/ir_model_tb.sv")], check=True)
    codes_path = folder / f"{name}_codes.txt"
    samples_path = folder / f"{name}_samples.txt"
    codes_path.write_text("\n".join(str(c) for c in codes) + "\n")
    result = subprocess.run(["vvp", "-n", str(image), f"+ir_model={parameters}", f"+codes={codes_path}",
                             f"+samples={samples_path}", f"+first_ns={first_ns}", f"+period_ns={period_ns}",
                             f"+sample_ns={sample_ns}"]
                            + ([f"+pd_from_ns={pd_ns[0]}", f"+pd_to_ns={pd_ns[1]}"] if pd_ns else []),
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout.upper():
        raise BenchError(f"model run {name} failed: {result.stdout}{result.stderr}")
    return model_figures.read_indexed(samples_path, len(codes))


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    folder = pathlib.Path(environment("SIGNOFF_DIR"))

    # transistor runs, longest first
    names = (["tx"] if corner == MATCH_CORNER else []) + ["wake", "dc", "step"]
    figures, seconds = run_decks(folder, names, header, netlist)
    print("model: CPU seconds " + ", ".join(f"{name} {seconds[name]:.1f}" for name in names)
          + f", {sum(seconds.values()):.1f} in all")
    levels = model_figures.read_indexed(folder / "dc" / "dc_levels.txt", 256)
    lsb_v = (levels[255] - levels[0]) / 255

    # settling, least squares over the settle bench's twelve steps
    times, values = model_figures.read_waveform(folder / "step" / "model_step_out.txt")
    edges = [(SETTLE_FIRST_NS + k * SETTLE_PERIOD_NS) * 1e-9 for k in range(SETTLE_STEPS)]
    segments = model_figures.step_segments(times, values, edges, SETTLE_PERIOD_NS * 1e-9)
    delay, tau, damping, rms = model_figures.fit_settling(segments)
    delay, tau = delay * 1e9, tau * 1e9

    # release, from the wake bench's start after a short power-down
    wake = figures["wake"]
    times, values = model_figures.read_waveform(folder / "wake" / "wake_out.txt")
    wake_dead, shape = model_figures.release_shape(times, values, WAKE_PD_NS[1] * 1e-9, wake["release_v"],
                                                   wake["mid_v"], lsb_v / 2, WAKE_SHAPE_NS * 1e-9)
    wake_dead *= 1e9

    parameters = folder / f"ir_model_{corner}.txt"
    write_parameters(parameters, corner, levels, tau, damping, delay, wake["release_v"], wake_dead, shape)
    print(f"model: parameters at {corner} in {parameters.name}: tau {tau:.2f} ns, damping {damping:.3f} "
          f"after a {delay:.2f} ns delay "
          f"({rms / lsb_v:.3f} LSB rms over the settle steps), release after {wake_dead:.0f} ns along "
          f"{len(shape)} shape points, {lsb_v * 1e3:.4f} mV a code")

    # wake-up of the model against the wake bench's waveform
    count = (WAKE_PD_NS[1] + WAKE_WINDOW_NS - 1000) // WAKE_PERIOD_NS
    model_wake = run_model(folder, parameters, [128] * count, "wake", 1000, WAKE_PERIOD_NS, WAKE_PERIOD_NS // 2,
                           pd_ns=WAKE_PD_NS)
    instants = [1000 + k * WAKE_PERIOD_NS + WAKE_PERIOD_NS // 2 for k in range(count)]
    chosen = [k for k, t in enumerate(instants) if WAKE_PD_NS[1] < t <= WAKE_PD_NS[1] + WAKE_WINDOW_NS]
    times, values = model_figures.read_waveform(folder / "wake" / "wake_out.txt")
    transistor_wake = model_figures.sample_waveform(times, values, [instants[k] * 1e-9 for k in chosen])
    wake_track = model_figures.worst_lsb([model_wake[k] for k in chosen], transistor_wake, lsb_v)
    woken = [i for i, k in enumerate(chosen) if instants[k] >= WAKE_PD_NS[1] + wake["wake_us"] * 1e3]
    if not woken:
        raise BenchError(f"the wake bench's {wake['wake_us']} us leaves no instant in the window")
    wake_after = model_figures.worst_lsb([model_wake[chosen[i]] for i in woken],
                                         [transistor_wake[i] for i in woken], lsb_v)

    # The release shape comes from the start after a short power-down, so the start from the
    # power-down operating point is the one comparison the fit has not seen.
    times, values = model_figures.read_waveform(folder / "wake" / "wake_pod_out.txt")
    pod_wake = model_figures.sample_waveform(times, values, [instants[k] * 1e-9 for k in chosen])
    pod_track = model_figures.worst_lsb([model_wake[k] for k in chosen], pod_wake, lsb_v)
    pod_after = model_figures.worst_lsb([model_wake[chosen[i]] for i in woken], [pod_wake[i] for i in woken], lsb_v)
    print(f"model: wake_track_lsb compares the model's release with the wake bench's, every "
          f"{WAKE_PERIOD_NS} ns for {WAKE_WINDOW_NS} ns; wake_after_lsb from the bench's wake time on")
    print(f"model: against the release from the power-down operating point the model differs by "
          f"{pod_track:.3f} LSB, {pod_after:.3f} LSB from the wake time on")
    print(f"wake_track_lsb = {wake_track:.3f}")
    print(f"wake_after_lsb = {wake_after:.3f}")

    # SFDR on the model
    tone = model_figures.tone_codes()
    period_ns = round(1e9 / model_figures.UPDATE_HZ)
    sampled = run_model(folder, parameters, tone, "tone", 1000, period_ns, period_ns - 1)
    relative = model_figures.spectrum_dbc(sampled, model_figures.TONE_BIN)
    with open(folder / "spectrum_dbc.txt", "w") as handle:
        for index, level in enumerate(relative, 1):
            handle.write(f"{index * model_figures.UPDATE_HZ / model_figures.TONE_N:.1f} {level:.2f}\n")
    sfdr = model_figures.sfdr_dbc(sampled, model_figures.TONE_BIN)
    print("model: sfdr_dbc is the model's, 409 cycles in 4096 updates at 4 MS/s, 95 % of full scale")
    print(f"sfdr_dbc = {sfdr:.3f}")

    # model against the transistors
    if "tx" in figures:
        transistor = model_figures.read_indexed(folder / "tx" / "tx_samples.txt", 32)
        model = run_model(folder, parameters, code_pwl.TX_CODES, "tx", 1000, period_ns, period_ns - 10)
        match = model_figures.worst_lsb(model, transistor, lsb_v)
        with open(folder / "match.txt", "w") as handle:
            handle.write("# update code model_v transistor_v difference_lsb\n")
            for k, code in enumerate(code_pwl.TX_CODES):
                handle.write(f"{k:2d} {code:3d} {model[k]:.6f} {transistor[k]:.6f} "
                             f"{(model[k] - transistor[k]) / lsb_v:+.3f}\n")
        print("model: match_lsb compares the model with the transistor tx run, 32 updates read 10 ns before each edge")
        print(f"match_lsb = {match:.4f}")

        # settling against the transistors, at fixed times after each edge
        # Update 0 repeats the starting code, so it has no edge.
        track = model_figures.read_track(folder / "tx" / "tx_track.txt", 32, TRACK_NS)
        for delay in TRACK_NS:
            after = run_model(folder, parameters, code_pwl.TX_CODES, f"tx_{delay}ns", 1000, period_ns, delay)
            worst = model_figures.worst_lsb(after[1:], track[delay][1:], lsb_v)
            print(f"track_{delay}ns_lsb = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError, subprocess.CalledProcessError) as error:
        print(f"model_error: {error}", file=sys.stderr)
        sys.exit(1)
