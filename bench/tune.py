import os

from sahwo import emit
from sahwo.tuning import curve_figures

emit(curve_figures(os.environ.get("SIGNOFF_DIR", ".")))
