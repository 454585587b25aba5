# Extracted core: CPU of a frequency point

**Seen.** With `sahwo_core` simulated from Magic's extraction, one steady point at tt took 84 CPU-s where the schematic took about 35 CPU-s, and the first clean-clone CI on the extracted core ran for 4358 s. Magic extracts every 1 um finger as its own transistor: 404 PSP instances in the core, against 31 instances with `ng` on the schematic, and ngspice spends most of each step evaluating them.

**Cause.** Device count, not the extracted capacitances: the same netlist with its fingers merged runs at close to the schematic's speed.

**Fix.** `make extracted` runs `signoff extract` and then `layout/merge_parallel.py`, which merges fingers whose nets, model and every parameter (w, l, ad, as, pd, ps) agree into one instance with m set to their count: 404 fingers become 78 instances. The sign-off configuration gives that netlist to the core's cell as its `extracted` netlist, so every bench simulates it.

**Check (run by hand in a scratch folder on the signoff-built deck of steady at tt, both decks at once with four other runs on the machine).**

| Netlist | CPU | f_mid | swing | power |
|---|---|---|---|---|
| Magic's, 404 fingers | 84.5 s | 24.1139 GHz | 1022.93 mVpp | 12.9536 mW |
| merged, 78 instances | 34.2 s | 24.1139 GHz | 1022.93 mVpp | 12.9536 mW |

The same run through `signoff sim signoff/sahwo.toml steady --corner tt` with the merged netlist printed 24.114 GHz, 1022.9 mVpp and 12.954 mW.

**A trap on the way.** A first merge that averaged ad, as, pd and ps over each group gave 24.1248 GHz, 11 MHz higher. Magic puts a shared diffusion's whole area on one finger and writes as = 0 on the others, and the kit's subcircuit takes as = 0 as "not given" and adds its own default junction to each such finger. Averaging removed those defaults. The merge now keeps every parameter as Magic wrote it, so the netlist stays the one that the sign-off extracted. The defaults sit on the varactor groups' own offsets (VSS, VOB, VOM), which are decoupled nodes, and cost 11 MHz at tt.
