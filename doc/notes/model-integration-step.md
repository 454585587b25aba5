# Model frequency and the integration step

**Seen.** The first runs of the Verilog-A model with a fixed capacitance (297 fF on 148.2 pH, 24.0055 GHz by formula) read 23.958 GHz over 1 to 2 ns with Gear integration and a 0.5 ps maximum step, the settings of the transistor points. That is 0.20 % low, two fifths of the 0.5 % that model_agreement allows.

| Method, maximum step | Frequency | Error |
|---|---|---|
| Gear, 0.5 ps | 23.958 GHz | -0.197 % |
| Gear, 0.2 ps | 23.996 GHz | -0.040 % |
| Gear, 0.1 ps | 24.001 GHz | -0.018 % |
| Gear, 0.05 ps | 24.003 GHz | -0.012 % |
| trapezoidal, 0.5 ps | 23.992 GHz | -0.058 % |

**Cause.** Gear's second-order formula shifts the phase of a lossless resonance by a fraction that grows with the square of the step against the period. At 24 GHz a 0.5 ps step is 1/83 of a period. The transistor points carry the same kind of error, but it sits in the fitted curves, which take their capacitance from the measured frequency. The model's own run must therefore add as little as possible.

**Fix.** The model points run with a 0.05 ps step, which costs under a second a point. The last 0.01 % is the tanh conductance's harmonics and stays within the test of the model's tank (tests/test_model_fit.py, 0.02 %). The chirps use 0.1 ps to keep their waveforms within about 100 MB.

The figures come from hand runs of a scratch deck of the model alone (ngspice, `.option method=gear reltol=1e-4`, 100 kohm from each side to ground, the 8 mA kick of bench/harness.sp); the deck was not kept.
