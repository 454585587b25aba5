from .amplitude import cycle_peaks, swing_pp
from .corners import CORNERS
from .frequency import crossings, frequency
from .power import average_power
from .netlist import NetlistError, read_subckt
from .report import emit, read_figures
from .startup import startup_figures
from .tuning import tuning_figures
from .waveform import WaveformError, check_stop, check_window, differential, load, stop_time, vectors

__all__ = [
    "CORNERS", "NetlistError", "WaveformError", "average_power", "check_stop", "check_window", "crossings", "cycle_peaks",
    "differential", "emit", "frequency", "load", "read_figures", "read_subckt", "startup_figures", "stop_time", "swing_pp", "tuning_figures",
    "vectors",
]
