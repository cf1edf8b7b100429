"""Hand-written decks that check our constraint searches from outside the benches.

Each deck in cases/ shares no code with toage's benches and finds its value by a bisection of its own in its
.control block: the hold of DHLx2_ASAP7_75t_R for a rising D at 20 ps on D and 40 ps on CLK, and the recovery of
RESETN of DFFASRHQNx1_ASAP7_75t_R at 20 ps on RESETN and 40 ps on CLK.
"""

from pathlib import Path

from toage import kit, netlist, ngspice

CASES = Path(__file__).parent / "cases"


def _run(cell_name, deck_name, result, folder):
    """The value in ps that one session of the deck prints as result, run in folder on the fresh kit netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = netlist.extract(cell_name)
    cell_path = folder / f"{cell_name}.sp"
    cell_path.write_text(cell.text)
    deck = ((CASES / deck_name).read_text()
            .replace("@MODELS@", str(kit.model_card("tt")))
            .replace("@NETLIST@", str(cell_path))
            .replace("@PORTS@", " ".join(cell.ports)))
    session = ngspice.run(deck, folder, name=deck_name)
    found = ngspice.results(session.log, folder)
    if result not in found:
        raise ngspice.SimulationError(f"the hand deck printed no {result} (see {folder})")
    return found[result] * 1e12


def hand_hold(folder):
    return _run("DHLx2_ASAP7_75t_R", "latch_hold.sp", "hold", folder)


def hand_recovery(folder):
    return _run("DFFASRHQNx1_ASAP7_75t_R", "recovery_hand.sp", "recovery", folder)
