from .amplitude import cycle_peaks, swing_pp
from .frequency import crossings, frequency
from .power import average_power
from .report import emit
from .startup import startup_figures
from .tuning import tuning_figures
from .waveform import WaveformError, check_window, differential, load

__all__ = [
    "WaveformError", "average_power", "check_window", "crossings", "cycle_peaks", "differential",
    "emit", "frequency", "load", "startup_figures", "swing_pp", "tuning_figures",
]
