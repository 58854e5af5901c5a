# CI budget

CI must end within 60 minutes on a two-core machine, which is 120 core-minutes at best. Each stage has a cap in core-minutes. The times below were measured on a clean clone of commit 06408cf with an empty `HOME` (so the crates were downloaded), each stage run alone as `taskset -c 0,1 make TARGET`. A stage's use is given as its wall time and as twice that in core-minutes, which is its most on two cores.

| Stage | Make target | Wall time | Use (core-minutes, at most) | Cap (core-minutes) |
|---|---|---|---|---|
| install, Rust build and tests, rule table test | `tools`, `rust-test`, `rules` | 58.0 s + 10.5 s + 22.9 s | 3.0 | 12 |
| drawing, extraction | `gds` | 0.1 s | 0.0 | 3 |
| comparison of the storage cells, two corners | `compare-check`, `compare` | 77.5 s | 2.6 | 10 |
| characterisation, three corners | none yet | | | 30 |
| upset study | none yet | | | 8 |
| `rowblock` and `demo` through OpenROAD | none yet | | | 15 |
| `signoff run`, both configurations, faults included | `signoff` | 25.5 s | 0.9 | 40 |

The rule table test runs the kit's DRC twice at once, each run with one KLayout thread. `signoff run` covers only `signoff/aglet.toml` so far, with one planted fault (`rule_lowered`, 10 s of the 25.5 s). The whole of `.ci/run` on a clean clone under `taskset -c 0,1` took 86 s at commit b5f3333, before the rule test joined `make test`, 153 s at commit 9d13da8, with the rule test and the comparison, and its `make test` took 249 s at commit b51267c, with the comparison's hold and clock-pin runs and the resized flip-flop. The comparison was timed as `time taskset -c 0,1 make compare` in the working tree of commit 508be17, with the cells already drawn. It made 287 ngspice runs, each with a step limit, at most two at once, and took 77.5 s of wall time and 147 s of user time. `make test` runs the same work as `make compare-check`.
