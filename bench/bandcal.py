import os
import sys

from sahwo import emit
from sahwo.bandsearch import BandSearchError, search
from sahwo.ngspice import LO, POINT_STOP, Session, child_cpu_s, probe, write_deck

FINE_LOW_V = 1.1
FINE_HIGH_V = 0.1

folder = os.environ.get("SIGNOFF_DIR", ".")
deck = write_deck(folder, "Sahwo band calibration search, fine range, VTUNE 1.1 V", vt=FINE_LOW_V, wide=0, code=16)
with Session(deck, folder) as spice:
    def recount(code):
        return spice.frequency("fine_low", POINT_STOP, LO, code=code, vt=FINE_LOW_V)[0]

    # SEARCH AND RECOUNT
    try:
        found = search(probe(spice, FINE_LOW_V), recount)
    except BandSearchError as error:
        print(f"bandcal: band search failed: {error}", file=sys.stderr)
        sys.exit(1)

    # FINE RANGE TOP AT THE SEARCHED CODE
    high_hz, _ = spice.frequency("fine_high", POINT_STOP, LO, code=found.code, vt=FINE_HIGH_V)

figures = {"fine_low_ghz": found.recount_hz / 1e9, "fine_high_ghz": high_hz / 1e9, **found.figures()}
figures["ngspice_cpu_s"] = child_cpu_s()
emit(figures)
