# CI budget

CI must end within 60 minutes on a two-core machine, which is 120 core-minutes at best. Each stage has a cap in core-minutes. A stage's use is given as its wall time and as twice that in core-minutes, which is its most on two cores.

| Stage | Make target | Wall time | Use (core-minutes, at most) | Cap (core-minutes) |
|---|---|---|---|---|
| install, Rust build and tests, rule table test | `tools`, `rust-test`, `rules` | 58.0 s + 10.5 s + 24.4 s | 3.1 | 12 |
| drawing, column assembly | `gds` | 0.1 s | 0.0 | 3 |
| comparison of the storage cells and the column bit, two corners | `compare-check`, `compare` | 894 s | 29.8 | 10 |
| pulse width by hand | `pulse-hand` | 2.9 s | 0.1 | 1 |
| pulse window of the latch, against the committed table | `window-current` | 47.2 s | 1.6 | 2 |
| characterisation, three corners | none yet | | | 30 |
| upset study | none yet | | | 8 |
| `rowblock` and `demo` through OpenROAD | none yet | | | 15 |
| `signoff run`, both configurations, faults included | `signoff` | 88.3 s | 2.9 | 40 |

The comparison is over its cap, by 19.8 core-minutes, and `signoff/pending` lists it as `budget:compare`. Its runs of the eight-bit column, with wire resistance in the extracted netlist and two copies in each deck, take most of its time, and no run was dropped to meet the cap. Two changes of commit b10d7f1 made it longer. Every search and hold deck now waits for a capture edge at 2.5 ns, after `CLK` has been low for a half period, so a deck of the column simulates about 4 ns where it simulated about 2.5 ns. The lead sweep of the column bit adds 42 runs of the column. The stacked generator's column (commit fe6e572) has two rows more and 44 generator devices where the one-row generator had 34, and its comparison took 894 s. The whole of `make test` still fits the hour.

The install and Rust build times are those of the clean clone of commit 06408cf with an empty `HOME` (so the crates were downloaded). The others were timed at commit 77aee4e in a working tree with the cells already drawn, each as `time taskset -c A,B make TARGET` on two cores of their own, while other work ran on other cores:

- `make rules` took 24.4 s. It runs the kit's DRC twice at once, each with one KLayout thread, over 57 entries.
- `make compare-check` took 894 s of wall time at commit fe6e572, as `taskset -c 2,3 make compare-check` with the cells drawn while a clean-clone `.ci/run` ran on cores 0 and 1. `make compare` took 785 s of wall time at commit 4806054 (with only `doc/design_review.rst` uncommitted), as `taskset -c 0,1 make compare` with the cells drawn and nothing else running, at most two ngspice runs at once. The same work runs in `make test` as `make compare-check`. Before the fixed capture edge and the lead sweep it took 469 s at commit 77aee4e.
- `make pulse-hand` took 2.9 s with its extractions already made.
- `make window-current` took 47.2 s in the working tree that became commit 19d97df, with 152 search runs and 26 sweep decks, at most two at once.
- `signoff run signoff/aglet.toml` took 88.3 s. It covers only `signoff/aglet.toml` so far, with one planted fault (`rule_lowered`), and its benches `pulse_gen` and `pulse` run at three corners each.

The whole of `.ci/run` on a clean clone under `taskset -c 0,1` took 86 s at commit b5f3333, before the rule test joined `make test`, 153 s at commit 9d13da8, with the rule test and the comparison, 219 s at commit 8d0f1f1, before the pulse generator and the column, and 1300 s at commit 82d48cb, with the fixed capture edge and the lead sweep, while a `make compare` ran on two other cores. At commit fe6e572, with the stacked generator, its `make test` took 1217 s while a `make compare-check` ran on two other cores.
