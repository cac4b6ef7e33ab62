#!/usr/bin/env python3
"""TIA loop gain in the working chain: Tian probes in series with both feedback resistors."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loop_gain  # noqa: E402

# feedback resistor: output net, the input net it returns to, probe suffix
FEEDBACK = [("outp", "inn", "a"), ("outn", "inp", "b")]

# leaves around the TIA, their schematics as the project keeps them
SURROUNDINGS = ["spice/bias.spice", "spice/cml_buffer.spice", "spice/dc_offset.spice", "spice/limiting_amp.spice",
                "spice/test_injector.spice", "spice/slicer.spice", "spice/rx_top.spice",
                "benches/common.sp", "benches/quiet.sp"]

TIA_PATH = "xrx.xtia"
SWEEP = "dec 40 1k 100g"
TIMEOUT_S = 600

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# ngspice prints these and still exits 0. The singular matrix that the chain's first
# operating-point iteration reports is not one of them, because gmin stepping then
# ends in "completed" or "failed".
FAILURE_WORDS = re.compile(r"error|failed|not available|timestep too small|transient op", re.IGNORECASE)


def logical_lines(text):
    """Netlist lines with '+' continuations joined and inline comments dropped."""
    lines = []
    for raw in text.splitlines():
        raw = re.split(r"\s\$\s|\s;", raw)[0]
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def device_nodes(line):
    """Nodes and model of a subcircuit instance line (x...), else None."""
    tokens = line.split()
    if not tokens or tokens[0][0].lower() != "x":
        return None
    plain = [token for token in tokens[1:] if "=" not in token]
    if len(plain) < 2:
        return None
    return [node.lower() for node in plain[:-1]], plain[-1].lower()


def break_feedback(netlist, subckt="tia"):
    """Netlist with a Tian probe between each rsil feedback resistor and its input net.

    The resistors are found by the nets on their terminals, so a flat extracted TIA
    works as well as the schematic.
    """
    lines = logical_lines(netlist)
    start = end = None
    for k, line in enumerate(lines):
        words = line.lower().split()
        if len(words) >= 2 and words[0] == ".subckt" and words[1] == subckt:
            start = k
        elif start is not None and end is None and words[:1] == [".ends"]:
            end = k
    if start is None or end is None:
        raise loop_gain.LoopError(f"no complete .subckt {subckt} in the netlist")

    probes = []
    for output, net, suffix in FEEDBACK:
        matches = []
        for k in range(start + 1, end):
            found = device_nodes(lines[k])
            if found and found[1] == "rsil" and set(found[0][:2]) == {output, net}:
                matches.append(k)
        if len(matches) != 1:
            raise loop_gain.LoopError(f"{len(matches)} rsil devices between {output} and {net}, expected 1")
        k = matches[0]
        tokens = lines[k].split()
        terminals = [position for position in (1, 2) if tokens[position].lower() == net]
        tokens[terminals[0]] = f"tian_{net}"
        lines[k] = " ".join(tokens)
        probes.append(suffix)

    inserted = []
    for output, net, suffix in FEEDBACK:
        inserted += [f"vtian_{suffix} tian_{net} {net} dc 0 ac 0",
                     f"itian_{suffix} 0 tian_{net} dc 0 ac 0"]
    lines[end:end] = inserted
    return "\n".join(lines) + "\n"


def control_block(path, sweep, prefix):
    """Four AC runs: differential and common drive, each by voltage and by current.

    Probe a drives the outp-to-inn resistor and probe b the other. Each run writes the
    mode's probe voltage and current, halved so that they are per unit of drive.
    """
    source = {suffix: f"@v.{path}.vtian_{suffix}" for suffix in "ab"}
    current = {suffix: f"@i.{path}.itian_{suffix}" for suffix in "ab"}
    node = {suffix: f"v({path}.tian_{net})" for _, net, suffix in FEEDBACK}
    branch = {suffix: f"i(v.{path}.vtian_{suffix})" for suffix in "ab"}

    lines = [".control"]
    for mode, sign, phase in (("differential", "-", 180), ("common", "+", 0)):
        for kind, drive in (("voltage", source), ("current", current)):
            lines += [f"* {mode} drive by {kind}",
                      f"alter {source['a']}[acmag] = {1 if kind == 'voltage' else 0}",
                      f"alter {source['b']}[acmag] = {1 if kind == 'voltage' else 0}",
                      f"alter {current['a']}[acmag] = {1 if kind == 'current' else 0}",
                      f"alter {current['b']}[acmag] = {1 if kind == 'current' else 0}",
                      f"alter {drive['b']}[acphase] = {phase}",
                      f"ac {sweep}",
                      f"let probe_v = ({node['a']} {sign} {node['b']})/2",
                      f"let probe_i = -({branch['a']} {sign} {branch['b']})/2",
                      f"wrdata {prefix}_{mode}_{kind}.txt probe_v probe_i",
                      ""]
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {os.path.join(osdi, name)}" for name in OSDI]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck_name, outputs):
    """Run a deck in batch mode and fail on any sign of a bad run or a missing output."""
    for name in outputs:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)
    try:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise loop_gain.LoopError("ngspice not found") from None
    except subprocess.TimeoutExpired:
        raise loop_gain.LoopError(f"ngspice ran past {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, deck_name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise loop_gain.LoopError(f"ngspice exited with {result.returncode}, see {deck_name}.log")
    bad = [line for line in log.splitlines() if FAILURE_WORDS.search(line)]
    if bad:
        raise loop_gain.LoopError("ngspice reported: " + " | ".join(bad[:5]))
    missing = [name for name in outputs if not os.path.isfile(os.path.join(folder, name))]
    if missing:
        raise loop_gain.LoopError("ngspice wrote no " + ", ".join(missing))


def outputs(prefix):
    return [f"{prefix}_{mode}_{kind}.txt" for mode in ("differential", "common") for kind in ("voltage", "current")]


def figures(folder, prefix):
    """Differential phase margin and common-mode peak from the four runs."""
    def gain(mode):
        return loop_gain.load(os.path.join(folder, f"{prefix}_{mode}_voltage.txt"),
                              os.path.join(folder, f"{prefix}_{mode}_current.txt"))

    frequency, differential = gain("differential")
    crossing_hz, pm_deg = loop_gain.margin(frequency, differential)
    frequency, common = gain("common")
    cm_gain, cm_at_hz = loop_gain.peak(frequency, common)
    return {"crossing_ghz": crossing_hz / 1e9, "pm_deg": pm_deg, "cm_gain": cm_gain, "cm_at_mhz": cm_at_hz / 1e6}


def main():
    root = os.getcwd()
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        print("tia_loop: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2

    try:
        for path in [header, netlist] + [os.path.join(root, name) for name in SURROUNDINGS]:
            if not os.path.isfile(path):
                raise loop_gain.LoopError(f"{path}: no such file")
        with open(netlist) as handle:
            broken = break_feedback(handle.read())
        with open(os.path.join(folder, "tia_probed.spice"), "w") as handle:
            handle.write(broken)

        includes = "\n".join(f".include {os.path.join(root, name)}" for name in SURROUNDINGS)

        # The benches' own defaults (the reference in common.sp) come after the header, so its
        # parameters are set again at the end, as signoff does for a deck.
        with open(header) as handle:
            params = "\n".join(line.strip() for line in handle if line.lower().startswith(".param"))
        deck = (f"* Serlux tia_loop: TIA loop gain with Tian probes in both feedback resistors\n"
                f".include {header}\n.include tia_probed.spice\n{includes}\n{params}\n\n"
                f"* average photocurrent, as in the ac bench\nvopt opt 0 dc 0.25\n\n"
                f"{control_block(TIA_PATH, SWEEP, 'tia_loop')}.end\n")
        with open(os.path.join(folder, "tia_loop.cir"), "w") as handle:
            handle.write(deck)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(spiceinit())

        run_ngspice(folder, "tia_loop.cir", outputs("tia_loop"))
        values = figures(folder, "tia_loop")
    except loop_gain.LoopError as error:
        print(f"tia_loop: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
