# CI over its aim once the model and the band search were added

**Seen.** `.ci/run` in a fresh clone of commit 336835d took 3508 s (58 min) of wall time and 388 CPU-minutes on 8 cores (runs/signoff-336835d.md), against 34 min and 215 CPU-minutes at 6185327 (runs/signoff-6185327.md). The spec check of signoff/sahwo.toml took 2648 s and its three faults 726 s.

**Cause.** Each of the new benches simulates the extracted core:
- the model bench runs 22 transistor points of 2 ns a corner, about 500 CPU-s each corner (doc/model.md);
- its planted fault reruns the whole model bench at every corner, so it costs as much again;
- tune_fine now runs five 2 ns probes of the band search before its eleven points, about 100 to 150 CPU-s more in each of its nine runs, and bandcal adds about 180 CPU-s a corner (runs/bandcal.md);
- the logic bench, the reset test and the stock flow add about 5 minutes, with the logic fault.

**Fix.** None yet. The point's cost was cut first, as planned (2 ns probes and fit points, only the LO saved), and no bench was shortened below what its rows read. The model bench already fits its five-point curves from the fewest points they take (five wide and five fine), so its cost can only fall with a cheaper transistor point. The next steps are a model fault aimed at a bench that reads the model without the transistors, and sharing the search's probes between tune_fine and bandcal. The aim stays on the pending list as aim_ci_time.

At commit ba723ac, after the fine groups were resized, `.ci/run` took 2920 s (49 min), with 2247 s for the spec check and 552 s for the faults (runs/signoff-ba723ac.md). CPU time was not measured in that run. The benches are the same as at 336835d; what made this run shorter was not measured.

At commit 9bafc34, with five corners, 2 ns points, the reference's benches and their samples, `.ci/run` in a fresh clone exited 0 after 4094 s (68 min) and 461 CPU-minutes (runs/signoff-9bafc34.md). The spec check of signoff/sahwo.toml took 3254 s and its three faults 710 s. A model-only record (`make chirps`) ran beside it at low priority for about an hour of that time, so the wall time is an upper bound for an idle machine. The aim is now 60 minutes, and the run is 8 minutes over it.
