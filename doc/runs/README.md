# Recorded runs

Each folder holds the `spec/values.csv` files that signoff wrote for one run, copied unchanged by `make record-run`. They are generated files, and `make doc/margins.md` makes the datasheet's margin table from runs X and W4 with `bench/margins.py`. Run W4 holds every bench at 0.30 fF on the circuits of commit e45beb5, and runs U and X are its 0.15 fF counterparts on the same circuits. W4's loop bench searched with the divider held in reset and took a 4 ps step with chgtol 1e-16, as the loop bench did before commits 5b91a5a and 0660ce4, while run X's releases the divider and takes a 2 ps step with ngspice's own chgtol; W4's tuning bench at ff_cold took a 2.5 ps step with chgtol 1e-15, and its pump bench the gain chord from 0.30 to 0.40 V. Runs P, Q and S hold the figures of the README and datasheet at 0.15 fF; Q repeats every value of P except model_agreement at ss_hot and ff_cold, and adds loop_gain_margin, and S repeats every value of Q except the settling runs' locked cycles and static phase error, which its 800 ns settling runs change, and adds the flow rows. A folder may hold several files when a bench was run again at some corners, and no row and corner may appear in two of them.

| Run | Files | Command | Commit | Wire load |
|---|---|---|---|---|
| N | `values.csv` | `.ci/run` on a clean clone with an empty HOME, which runs `signoff run signoff/rxpll.toml` | 4ce987f | 0.15 fF |
| P | `values.csv` | `.ci/run` on a clean clone with an empty HOME, with the loop bench at N = 14 and N = 18 | 55ca04b | 0.15 fF |
| Q | `values.csv` | `.ci/run` on a clean clone with an empty HOME on two cores (`taskset -c 0,1`), with loop_gain_margin and the pump run shared by both N | 4556b6c | 0.15 fF |
| S | `values.csv` | `.ci/run` on a clean clone with an empty HOME on four cores (`taskset -c 0-3`), with the flow bench and 800 ns settling runs | be1aeaf | 0.15 fF |
| U | `values.csv` | `.ci/run` on a clean clone with an empty HOME on two cores (`taskset -c 0,1`), nothing else on the machine, written by signoff at the end of the spec check | ee26b86 | 0.15 fF |
| X | `values.csv` | `.ci/run` on a clean clone with an empty HOME on two cores (`taskset -c 0,1`), written by signoff at the end of the spec check; the loop, pump and tuning benches ran at the crossings on the machine's other six cores during its first 25 minutes | 9af22ab | 0.15 fF |
| W4 | `values.csv` | `signoff sim` of every bench at tt, ss_hot and ff_cold with `--at cwire=3e-16 -j 4`, as `make wireload` runs it, beside run T on the other cores | e45beb5 | 0.30 fF |
| W4 | `phases.csv` | the phases bench again at the three corners with 0.30 fF (`signoff sim ... phases --at cwire=3e-16 -j 3`), on the circuits of e45beb5 with the node rows read on the controller's code drive and a code swing run; the run at ff_cold in the first passed the bench's 45-minute limit on a loaded machine, so that signoff wrote no phases row there, and the file of the run again on e45beb5 is in the history | 5b91a5a | 0.30 fF |
| W3 | `values.csv` | `make wireload` on a clean clone, every bench at tt, ss_hot and ff_cold | b1fcd16 | 0.30 fF |
| W3 | `loop_tt.csv` | `make wireload-again BENCH=loop CORNER=tt`, after the check run at tt stopped in the first run | 7c4792c | 0.30 fF |
| W3 | `loop_ss_hot.csv`, `loop_ff_cold.csv` | `make wireload-again BENCH=loop` at ss_hot and ff_cold, with the loop bench's one step control | e8b30ed | 0.30 fF |

In the first `make wireload` run the loop bench stopped at tt, and signoff then wrote no loop row at any corner, so every loop row of W3 comes from the runs again. The circuits are the same in all four commits.
