"""Stability bench: the loop gain of every feedback amplifier at signoff's corner.

Two plain decks: tb/stability.sp holds the generator's loop and both transconductors' boost loops, each in a fixture
of its own, and tb/kb_integ_stb.sp the integrator's loop with kb_core's loads in its six states. Each deck runs at the
corner with the cells that signoff hands over, and the figures of both are printed for signoff to judge.
"""

import re
import sys

from kitebridge.ngspice import BLOCK_SOLVER, LEAVES, ROOT, BenchError, corner_from_environment, echoed, emit, run

DECKS = {
    "stability": ("tb/stability.sp",
                  ("igen_pm_deg", "igen_pm_a_deg", "igen_pm_b_deg", "da1_cm_pm_deg", "da1_dm_pm_deg",
                   "da2_cm_pm_deg", "da2_dm_pm_deg", "da_pm_deg")),
    "integ": ("tb/kb_integ_stb.sp",
              ("integ_pm_deg", "integ_pm_a_deg", "integ_pm_b_deg", "integ_ugf_min_mhz",
               "integ_pm_a_low_deg", "integ_pm_a_mid_deg", "integ_pm_a_high_deg",
               "integ_pm_b_low_deg", "integ_pm_b_mid_deg", "integ_pm_b_high_deg")),
}

# Every ac run solves its operating point anew, and these fixtures have no easy one. 1 TOhm from every node to
# ground (1 pA, nothing at the frequencies read) let the ss_cold point converge once the comparators loaded the
# integrator. KLU takes a third off a run. Source stepping alone reaches the point in half the iterations of gmin
# stepping. On KLU the integrator's deck failed at ss_cold with either kind of stepping, where ngspice's own solver
# converged in all six states (55 s), so on the ss process that deck starts on ngspice's own solver. A deck
# whose operating point fails runs again on the next setting, and says so. The decks mark the place of the options
# as the model's block decks do.
SOLVER = BLOCK_SOLVER
SOLVERS = (".option rshunt=1e12 klu gminsteps=0",
           ".option rshunt=1e12 klu",
           ".option rshunt=1e12 gminsteps=0",
           ".option rshunt=1e12")


def solvers(corner, name):
    """The settings that a deck tries in turn at this corner."""
    return SOLVERS[2:] + SOLVERS[:2] if corner.process == "ss" and name == "integ" else SOLVERS


FAILED = ("could not be simulated", "operating point failed", "simulation interrupted", "no such vector",
          "is not available", "error")


def deck_text(corner, path, solver):
    """The deck at the corner: signoff's header and cells in place of the leaves' own files."""
    deck = ROOT / path
    source = deck.read_text().splitlines()
    if SOLVER not in source:
        raise BenchError(f"{path} has no '{SOLVER}' line")
    lines = [f"* {deck.name} at {corner.name}"] + corner.header + [f".include {corner.netlist}"]
    for line in source[1:]:
        match = re.match(r"\.include\s+(\S+)", line, re.I)
        if match:
            target = (deck.parent / match.group(1)).resolve()
            if target.stem in LEAVES and target.parent == ROOT / "netlist":
                continue
            line = f".include {target}"
        lines.append(solver if line.strip() == SOLVER else line)
    return "\n".join(lines) + "\n"


def run_deck(corner, name, path, names):
    """Figures of one deck, on the first solver setting whose operating points all converge."""
    settings = solvers(corner, name)
    for attempt, solver in enumerate(settings):
        text = deck_text(corner, path, solver)
        try:
            log = run(text, corner.folder / name, name=f"{name}.sp")
            failed = [line.strip() for line in log.splitlines() if any(word in line.lower() for word in FAILED)]
        except BenchError as error:
            lines = str(error).splitlines()
            failed = [line.strip() for line in lines if any(word in line.lower() for word in FAILED)] or lines[:1]
        if not failed:
            return echoed(log, names, path)
        if attempt == len(settings) - 1:
            raise BenchError(f"{path}: {failed[0]}, on every solver setting")
        print(f"# {path}: '{failed[0]}' with '{solver}'; the deck runs again with the next setting", flush=True)


def main():
    corner = corner_from_environment()
    for name, (path, names) in DECKS.items():
        for figure, value in run_deck(corner, name, path, names).items():
            emit(figure, value)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
