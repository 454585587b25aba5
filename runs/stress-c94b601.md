Peak device voltages at VTUNE 0.1 V, printed by the tune_wide post script in the sign-off run at commit c94b601 (schematic). Copied from each corner's post.log.

| corner | varactor gate to bus, V | pair drain to source, V | pair gate to drain, V |
|---|---|---|---|
| tt | 2.05774 | 1.62614 | 1.52253 |
| slow | 1.8965 | 1.49858 | 1.37998 |
| fast | 2.18233 | 1.6734 | 1.54773 |
