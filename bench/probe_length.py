import os

from sahwo import emit
from sahwo.ngspice import POINT_STOP, PROBE_STOP, Session, child_cpu_s, write_deck

CODES = (0, 8, 16, 24, 31)
VT = 1.1

folder = os.environ.get("SIGNOFF_DIR", ".")
deck = write_deck(folder, "Sahwo band probe against a full point, fine range, VTUNE 1.1 V", vt=VT, wide=0, code=16)
figures = {}
with Session(deck, folder) as spice:
    for code in CODES:
        short, _ = spice.frequency(f"probe_{code}", PROBE_STOP, code=code, vt=VT)
        full, _ = spice.frequency(f"point_{code}", POINT_STOP, code=code, vt=VT)
        figures[f"code_{code}_probe_ghz"] = short / 1e9
        figures[f"code_{code}_point_ghz"] = full / 1e9
        figures[f"code_{code}_offset_mhz"] = (short - full) / 1e6
figures["offset_max_mhz"] = max(abs(figures[f"code_{code}_offset_mhz"]) for code in CODES)
figures["ngspice_cpu_s"] = child_cpu_s()
emit(figures)
