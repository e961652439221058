# gontile

gontile is a Magic Tcl library of SKY130 layout primitives. Leaf cells are drawn by hand in Magic, and Tcl generators tile them into current mirrors, device arrays, common-centroid pairs, MiM capacitor arrays, poly-resistor strings, pnp clusters and guard rings. Every primitive is written as a Magic layout, a SPICE subcircuit written from its parameters and a LEF abstract, so each copy can be signed off against its schematic. The library is proved on a charge-sensitive preamplifier for gaseous-detector pads.

| folder | contents |
|---|---|
| leaf/ | hand-drawn leaf cells |
| lib/ | generator procs, lib/instances.tcl lists every instance built |
| blocks/ | schematics of the blocks: blocks/csa/csa.spice for the pad CSA and blocks/csa/bias.spice for its bias generator csa_bias, and blocks/csa/sizing.tcl, which sizes the input device and writes its leaf count into blocks/csa/pad.tcl |
| bench/ | ngspice decks; bench/quiescent.py, which takes the CSA's checked quiescent point (a power-up that seeds an .op which must agree with it) and runs the supply, pulse, linearity and decay decks from it; and bench/noise.py, the noise bench, which restores the res_xhigh_po body noise |
| signoff/ | sign-off configurations, locked limits and the pending list |
| views/ | committed SPICE and LEF views of every instance |
| tests/ | unit and calibration tests, tests/cases/ for inputs written here, tests/faults/ for the planted faults that `signoff run` applies to a copy |
| doc/ | primitive manual, datasheets of csa and csa_bias, and design review |
| rules/ | layout rule scripts, the guard ring check |
| study/ | configurations of runs made by hand outside CI, such as the passive corners, the loop and saturation of csa_bias, the saturation, operating point, noise shares, loop margins and baseline terms of csa, and one input leaf, with study/enc_cdet.py, which plots ENC against Cdet into doc/csa_enc_cdet.svg, study/charge_plots.py, which draws the pulse, linearity and decay plots of doc/csa.rst, and study/area.py, which sums the LEF boxes of csa's instances |

## Tools

The build needs Magic, netgen, ngspice, KLayout, tclsh, Python 3 with KLayout's module (`$PYTHON_EXE`, else `python3`) and the sky130A kit under `$PDK_ROOT`. Sign-off needs the machine's `signoff` command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on signoff/pending.

## Use

`make` builds every leaf check view and every primitive of lib/instances.tcl into build/lib/.

`make test` builds, runs the unit and calibration tests (`make unit`), checks every ring instance with rules/guard_ring.py (`make rings`), runs `signoff run` on every configuration (primitives and csa_pad), and prints signoff/pending last. The rings and the primitives' run go beside the four heavy test modules, and their output follows those modules' own. Every row of csa_bias and csa stands in signoff/csa_pad.toml. Until a cell is laid out, `signoff run` judges its rows on the schematic as the items ROW/schematic (spec:ib_rs_mc/schematic, for example), and the layout items wait on signoff/pending. The csa_pad run also plants the faults feedback_doubled, divider_missized and startup_filter_removed of tests/faults/ in a copy of the project, and each must make its row fail. CI runs `.ci/run`, which installs what is missing and calls `make test`.

`make unit` runs the test modules side by side, `UNIT_JOBS` (4) at a time, keeps each module's output together and ends it with the module's time in seconds. The four modules that run several simulations of the whole CSA at once, of 2.2 to 3.2 GB each, go `HEAVY_JOBS` (2) at a time beside the others: test_csa_copies and test_csa_sat three, test_csa_loops and test_noise_shares two.

After a change to a generator or an instance, copy the rebuilt views into views/ (`cp build/lib/*.spice build/lib/*.lef views/`) so that the rebuilt check holds.
