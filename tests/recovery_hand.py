"""The recovery of RESETN against CLK of DFFASRHQNx1_ASAP7_75t_R at 20 ps on RESETN and 40 ps on CLK, from a deck
of its own.

The deck in cases/recovery_hand.sp shares no code with toage's benches and finds the value by its own bisection, so
that the project's search can be checked against it.
"""

from pathlib import Path

from toage import kit, netlist, ngspice

CELL = "DFFASRHQNx1_ASAP7_75t_R"
TEMPLATE = Path(__file__).parent / "cases" / "recovery_hand.sp"


def hand_recovery(folder):
    """The recovery constraint in ps, from one ngspice session in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = netlist.extract(CELL)
    cell_path = folder / f"{CELL}.sp"
    cell_path.write_text(cell.text)
    deck = (TEMPLATE.read_text()
            .replace("@MODELS@", str(kit.model_card("tt")))
            .replace("@NETLIST@", str(cell_path))
            .replace("@PORTS@", " ".join(cell.ports)))
    session = ngspice.run(deck, folder, name="recovery_hand.sp")
    found = ngspice.results(session.log, folder)
    if "recovery" not in found:
        raise ngspice.SimulationError(f"the hand deck printed no recovery (see {folder})")
    return found["recovery"] * 1e12
