import os
import sys
from pathlib import Path

from sahwo import emit
from sahwo.bandsearch import BandSearchError, search
from sahwo.ngspice import LO, POINT_STOP, Session, child_cpu_s, probe, write_deck
from sahwo.tuning import GRID, STRESS_POINTS, STRESS_VECTORS, curve_figures

SEARCH_V = 1.1

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
(folder / "stop").write_text(f"{POINT_STOP:g}\n")
deck = write_deck(folder, "Sahwo tuning curve, fine range, at the searched band code", vt=SEARCH_V, wide=0, code=16)
with Session(deck, folder) as spice:
    def point(volts, code):
        # The stress peaks need the core's nodes, every other point only the LO.
        vectors = STRESS_VECTORS if any(abs(volts - end) < 1e-6 for end in STRESS_POINTS) else LO
        return spice.frequency(f"tune_{volts:.1f}", POINT_STOP, vectors, code=code, vt=volts)[0]

    # SEARCH, WITH THE CURVE'S 1.1 V POINT AS THE RECOUNT
    try:
        found = search(probe(spice, SEARCH_V), lambda code: point(SEARCH_V, code))
    except BandSearchError as error:
        print(f"tune_fine: band search failed: {error}", file=sys.stderr)
        sys.exit(1)

    # CURVE AT THE SEARCHED CODE
    for volts in GRID:
        if abs(volts - SEARCH_V) > 1e-6:
            point(float(volts), found.code)

figures = curve_figures(str(folder))
figures.update(found.figures())
figures["ngspice_cpu_s"] = child_cpu_s()
emit(figures)
