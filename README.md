# Kupole

Kupole produces reference data on how ASAP7 cells drive RC and RLC wire trees, for developers who test a delay calculator. It writes RC and RLC nets as SPICE subcircuits and SPEF (`tests/cases`), models each net exactly in the frequency domain, characterises ASAP7 cells in ngspice into NLDM Liberty and ECSM waveform tables (and, as it grows, sink delays), and every delivered number is held to a stated bound against ngspice. The reference manual is in `doc/manual.rst`; the review of the design is in `doc/design_review.rst`; what is not built or not met yet is listed in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make` | sets up a virtual environment, characterises the CI sample at TT on the committed index (INVx8 and NAND2x1p5 in the R flavour, XOR2xp5 in L, AOI22xp5 in SL), writes `build/lib/tt/kupole_R_tt.lib`, `kupole_L_tt.lib` and `kupole_SL_tt.lib` and the ECSM files beside them (`kupole_R_tt.ecsm.lib` and so on), with the driver models of INVx8 and NAND2x1p5 in the R flavour in the ECSM file, plays the ECSM waveforms back in ngspice at the unseen points of `tests/cases/unseen.toml` (`kupole check ecsm`, which leaves out a cell that misses), solves each driver model into every table load at the table slews and slew midpoints against the transistor-level cell (`kupole check driver`, which leaves out a model that misses), runs `signoff run signoff/ci.toml` and prints the error histograms of each cell |
| `make test` | sets up the same environment and runs everything CI runs, each stage timed: the unit tests, the sample characterisation with its ECSM playback, driver gate and signoff run, `make check-read`, `make check-nets`, and the pending list |

Other targets: `make nets` writes every net of `tests/cases/nets.toml` as `tests/cases/NAME.sp` and `NAME.spef`, each RLC net also as its RC view `NAME.rc.spef` with the inductors shorted, and `tests/cases/drive.toml`; `make check-read` has OpenSTA read every SPEF with the sample's Liberty and a zero-capacitance receiver, and the routed gcd design of `tests/fixtures/gcd` (its SPEF from OpenROAD's extractor, with its routed Verilog and the kit's Liberty), and fails on any warning, unannotated sink or missing capacitance that no pending row excuses; a row excuses only the failure its reason states; `make check-nets` holds the exact models of every net (ABCD chaining, the MNA pole-residue response, and Gaver-Stehfest inversion on RC nets and the Euler method on RLC nets and the distributed form, all read from the SPEF) against ngspice and each other, and the reduced model of every sink and driving-point admittance against the exact response at the order committed in `tests/cases/orders.csv`, on the nets of the case list and on the routed nets listed in `tests/cases/gcd_nets.csv` (`kupole nets --gcd-list` writes that list); `make book-report` also writes `reports/book_ttree.md`, the book's T-tree beside its printed figures and each model against ngspice's LTRA lines; `make reduction-report` writes `reports/reduction.md`, the chosen orders, the metrics of the book's Table 1.2 with the 50% delay and overshoot of every sink, and the Chapter 1 example beside the book's figures; `make orders` rewrites `tests/cases/orders.csv` from the orders chosen now; `make study` runs the studies of the Gaver-Stehfest and Euler parameters whose tables stand in the manual; `make library` refines the index of all eighteen cells of `signoff/kupole.toml` (six cells in the R, L and SL flavours), each load axis reaching the nets that the cell drives in `tests/cases/drive.toml`, and the slews of their driver models into `tests/cases/index.toml`, characterises them with their driver models, draws the unseen points again, plays back their ECSM waveforms and writes `reports/ecsm.md`, gates the driver models (`kupole check driver --levels-study`, which also prints each model's error on fewer held levels), runs `signoff run signoff/kupole.toml` and writes `reports/library.md`, with each cell's histograms as PNG files under `build/reports/`, then runs the bench and writes `reports/bench.md`; `make unseen` draws the unseen points of `tests/cases/unseen.toml` from the committed index (after a refinement that moves a grid line, the check asks for it); `kupole excerpt --cell CELL --output FILE` writes one cell of the written ECSM file with its header, as `doc/samples/INVx8_ASAP7_75t_R.ecsm.lib` was written; `make bench` compares CPU seconds a table point and worst error of our step policy and CharLib's on the first table of each of the six R cells, with a fresh `ngspice -b` process per point as its own row; it is a measurement, not a CI stage; `make pending` prints the pending list. `KUPOLE_JOBS` sets the number of ngspice worker processes (default: the CPUs this process may run on, so `taskset -c 6,7` gives two); `KUPOLE_LIBNGSPICE` names the libngspice to load instead of the one the system finds.

## Required tools

| tool | use |
|---|---|
| `signoff` | the project's sign-off of the written Liberty; its last line is the verdict, and only `SIGNOFF PASS` is signed off |
| ngspice 45 with `libngspice.so` | every simulation, loaded through ctypes |
| the ASAP7 kit under `$PDK_ROOT/asap7` and its platform under `$FLOW_HOME/platforms/asap7` | cell netlists, BSIM-CMG models and their OSDI build, Verilog models, LEF, shipped Liberty headers |
| OpenSTA (`sta`) and Yosys | read the written Liberty in signoff and the ECSM files in `kupole check ecsm`; OpenSTA reads every SPEF in `make check-read`, and later times the nets and the mapped design |
| Python 3.11 | the package and its tests; numpy, scipy, liberty-parser, matplotlib and pytest come from PyPI into `build/venv` |

`.ci/run` checks that these are present, then runs `make test`; it fails when any stage fails, a signoff verdict of FAIL among them. It passes with an empty HOME: the environment lives in `build/venv` and pip keeps no cache.
