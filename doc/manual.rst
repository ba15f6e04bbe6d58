Kupole reference manual
=======================

Design
------

Kupole characterises ASAP7 cells in ngspice and delivers models and nets that a delay-calculator developer can trust to a stated bound: NLDM Liberty, RC and RLC nets as SPICE and SPEF, exact and reduced models of each net and ECSM waveform tables now, and sink delays as the later parts are built. Every number comes from the project's own ngspice runs of the kit's own netlists; nothing is copied from a shipped table. The methods follow the book Interconnect Technologies for Integrated Circuits and Flexible Electronics (Chapters 1, 2 and 5). Parts of the specification that are not built yet, and every figure not met yet, stand in ``signoff/pending``; the sections below describe what is built and, in short, the rules that the unbuilt parts must follow.

The method packages compute: ``kupole.char`` characterises and writes Liberty and ECSM, ``kupole.nets`` writes and reads the nets, ``kupole.tline`` and ``kupole.reduce`` give their exact and reduced responses, and ``kupole.sta`` runs OpenSTA on one net. The checks judge: ``kupole check read``, ``kupole check nets`` and ``kupole check ecsm`` live in ``kupole/check/`` (``read.py``, ``nets.py``, ``ecsm.py``), each holding its items to their bounds and to the pending list, and the checks of the driver-plus-wire evaluator will join them there.

Characterisation
----------------

``kupole char --config signoff/ci.toml`` characterises the cells that a signoff configuration lists, at the corners it lists (TT only so far), and writes one Liberty per flavour, ``build/lib/tt/kupole_FLAVOUR_tt.lib``. Its stages are these.

Flavours. A cell's flavour is its name's suffix: ``_R``, ``_L`` or ``_SL``. Its netlist comes from the kit's ``asap7sc7p5t_28_R.sp``, ``_L.sp`` or ``_SL.sp``, whose devices are the RVT, LVT or SLVT models of the corner's model file; its Liberty header from the shipped RVT, LVT or SLVT library of the corner that holds the cell; its area from the flavour's LEF. The function is taken from the RVT Verilog model, since the flavours share it. A test reads the header of an L cell from a copy of the platform whose LVT library alone states another voltage.

Arcs. The function of each cell comes from the platform's Verilog model (gate primitives, evaluated for every input state). Every input is switched under every side state that sensitises it; each such (pin, side state, output edge) is one measured table. A pin whose side states share one sense gets one timing group without ``when``, holding at each table point the delay of the slowest side state and the largest transition of its side states; its internal energy is that of the slowest state's run. The slowest state's own transition jumps where another state becomes the slowest: on AOI22xp5_L and _SL the B1 and B2 fall tables jumped by up to 5% between neighbouring loads below 1.4 fF, and refinement could not hold them with 13 points on each axis (``make library`` at commit 78ddaec). A pin with both senses (XOR2xp5) gets one group per sense with the ``when`` that selects it.

Deck. ``decks/arc.sp`` holds the kit's cell subcircuit (from ``asap7sc7p5t_28_FLAVOUR.sp``, devices renamed to start with N and without W, as the OSDI build of BSIM-CMG needs), the corner's model file, a straight input ramp from time 0 whose 0-100% time is the table slew over the header's slew share (slew / 0.8 with 10/90 thresholds and a derate of 1), side inputs tied to the rails, and the load capacitor. Temperature and supply are the shipped header's nominal values. The ramp starts at once because ngspice's step control stalled on a flat lead-in before it: with the input held for 10 ps, NAND2x1p5 with A rising and B high at 40 ps and 2.88 fF took 185186 time points, near 1e-17 s apart before the edge, at the step limit that its corners gave. In a scan in batch ngspice of decks written at commit 78ddaec, 41 step limits from 0.2 to 3 ps at eight points of NAND2x1p5, AOI22xp5 and BUFx4_SL, with the workers' operating point, 10 of the 328 runs stalled with the lead-in (at three NAND2x1p5 points and BUFx4_SL's rise at 5 ps and 0.36 fF) and none of 328 without it.

One transient a point. For each table, coarse runs of 200 steps, each at most a tenth of the input ramp, at its four corners find the output's 10-90% transition and the time from the input's middle until the output reaches 0.999 of its swing (doubling the stop time up to eight times, then failing). Each point then gets one measured transient: its step limit is a twentieth of the transition interpolated linearly in slew and in load from the corners (design review T2), and at most a tenth of the input ramp, through which the supply and input currents flow; its stop time is a quarter beyond the settling time interpolated linearly in slew and in the logarithm of load. A run that stops before the output reaches 0.999 and a quarter of its settling time beyond is run once more with its stop doubled, and is an error after that; a corner transition more than 1.5 times a point's measured one is an error, since its step was too coarse. The energies and the input charge are integrated up to that quarter beyond the output's 0.999 crossing, whatever the run's length, since some cells draw a slow tail of current long after their output has settled (NAND2x1p5 with A rising: 0.01 fJ a nanosecond). ``kupole char`` prints each cell's transients a table point, the corner runs and reruns counted; with ``--step-check`` (in ``make library``) it also runs every table at a quarter of the step and prints the policy's worst delay and slew error. CI's sample leaves it out for time: on INVx8_R it took 99 of the 129 s of the cell's characterisation on two cores (the CI run at commit e0b0a36, against a run of the same cell without it). In the run at commit f227d6c (six workers) the CI sample took 1.056 (INVx8) and 1.071 (NAND2x1p5) transients a point, against two before, and the policy was within 0.10% of delay and 0.43% of slew of the finer runs on all six tables.

Measurements. From the measured run: delay from the input's 50% crossing to the output's, slew between the header's thresholds times its derate, the crossing times of the ECSM fractions 0.02 to 0.999 and the time constant of the tail beyond the last (section ECSM), the supply energy, and the charge drawn through the switching input. The internal energy of a table point is the supply energy less the leakage of the state before and after the input's 50% crossing, and less C V² of the load on a rising output. Pin capacitance (rise and fall) is the median of charge over swing over the table points of the pin's own arcs; ``capacitance`` is the larger of the two. Leakage is the supply power at the operating point of each input state; the leakage deck loads the output with 1 fF, without which the operating point of NAND2x1p5 with A low and B high is not found.

Index. Each cell starts from the shipped library's index for that cell (slews 5 to 320 ps, the cell's own loads). Its load axis is then extended to the nets that the cell drives in ``tests/cases/drive.toml`` (section Nets): at the bottom to 0.36 fF (design review R10) and, where a driven net's near-end capacitance lies lower, to the smallest of them rounded down to three digits, and at the top to the largest total capacitance of its nets rounded up to three digits (design review R6). So INVx8 starts at 0.184 fF, XOR2xp5 at 0.23 fF and NAND2x1p5 ends at 47.9 fF; the other ends were already reached. ``kupole char`` refuses a committed index that falls short of the drive matrix before any run, with one line that names the cell, the net and its capacitance. ``kupole char --refine`` (run by ``make library``) measures every grid cell's centre, compares it with OpenSTA's bilinear interpolation of the corners, and where a centre misses 2.5% or 1 ps, whichever is larger, measures the two edge midpoints of that cell and inserts the slew or the load midpoint whose edge misses more, until every centre holds or an axis holds 13 points. A cell that still misses is left out of the library and printed with its worst centre. The refined index is committed in ``tests/cases/index.toml``; CI measures it as it is. Points outside the kit's own index stay out of the kit comparison: signoff's reference check takes only the entries within the kit's range of slews and loads. In the run of ``make library`` at commit 6a75e56 (``signoff run signoff/kupole.toml`` on its Liberty files), the reference check compared 10556 of the 11528 delay and slew entries of the eighteen cells, exactly those within the kit's loads; the 972 others lie at INVx8's 0.184, 0.36 and 3.06 fF, BUFx4's 0.36 fF, NAND2x1p5's 47.9 fF and XOR2xp5's 0.23 fF, and the kit median error was 2.26%.

Inputs. Every input is checked before the first run: the configuration and the files it includes (valid TOML, ``[library] cells`` a list of cell names that is not empty and names no cell twice, and one kit named among them, ``--kit`` included, that is on this machine), the whole index (each entry holds ``slew_ps`` and ``load_ff`` and may hold ``driver_slew_ps``, the driver models' slews, and nothing else, and each axis two to 13 values that strictly increase, slews from 1 to 2000 ps and loads from 0.01 to 10000 fF, so that a slew or load written in another unit is refused), every cell against the kit's netlist, each cell's load axis against the drive matrix ``tests/cases/drive.toml`` (which must name the cell and give each of its nets' total and near-end capacitances, and its largest and smallest of them), the cells that ``--driver`` names against those of the run, and the kit's model and OSDI files; ``--cells``, where given, must name at least one cell and none twice. A bad input ends the command with status 2 and one line that starts with ``kupole:`` and names the file, key or variable. The Liberty files and ``build/lib/summary.json`` that a run would replace are removed before its first run, and each is written under a temporary name and renamed when whole, so a run that fails or is stopped leaves nothing that a later stage could take for its output. The same holds for every report: the folder of ``--output``, ``--report``, ``--book-report`` and ``--reduction-report`` must exist and ``--figures`` must not be a file, both checked before any run; the earlier report and figures are removed first, and the new ones are written once the whole report is built. ``kupole bench`` checks every cell against the kit before it runs and removes the earlier ``build/bench.json``, and ``kupole study`` reads every SPEF before its workers start. A cell whose characterisation fails on an ngspice or kit error is left out, the other cells are written, and the exit status is 1.

Nets
----

``kupole nets`` writes every net of the case list ``tests/cases/nets.toml`` as ``tests/cases/NAME.sp`` and ``tests/cases/NAME.spef``, each RLC net also as its RC view ``tests/cases/NAME.rc.spef``, the same net with each section's inductor a short, for tools that drop ``*INDUC``, and writes the drive matrix ``tests/cases/drive.toml``. A net is a line, or a 1:2 T-tree: an input line, then two branch lines of different length from one junction. Each line is cut into N equal pi sections, with half of a section's capacitance at each end and the section's resistance between them; on an RLC net the resistance is followed by the section's inductance through an inner node. Each sink carries its load capacitance. Both files are written from one net object, and each names its generator in its first line.

.. list-table::
   :header-rows: 1

   * - family
     - per-unit-length values
     - nets
     - loads
     - wire-only source
   * - book
     - Chapter 2, Table 2.1, read per centimetre: input line 88.29 Ω, 15.38 nH, 1.8 pF; output lines 100 Ω, 16.15 nH, 1.8 pF
     - the T-tree with input line 0.2, 0.3, 0.4, 0.5, 0.6 and 1 cm and branches 0.2 and 0.3 cm, RLC and RC, 20 sections a line
     - 50 fF
     - 0.1 ns ramp through 50 Ω
   * - asap7
     - R and C of M2, M4 and M6 from the platform's ``setRC.tcl``, scaled by the units of the shipped Liberty header (OpenROAD reads them per micron in those units); RLC nets add 1 pH/µm
     - 28 lines and T-trees of 2 µm to 1000 µm, 1 to 50 sections a line, 22 RC and 6 RLC
     - 0.5 fF to 50 fF
     - 20 ps ramp through 500 Ω

The per-centimetre reading of Table 2.1 is the one that reproduces the book's own SPICE figures: ``tests/test_nets_spice.py`` runs ``ttree_rlc_book_in0p2cm`` in ngspice through 50 Ω under the 0.1 ns ramp, and its sinks cross 50% at 139.2 ps and 159.6 ps from the start of the ramp, where Tables 2.2 and 2.4 give 139.74 ps and 159.86 ps; the test holds both within 1%. It holds no bound on the peaks of Tables 2.3 and 2.5, which section Book T-tree compares: in the ngspice run of ``make book-report`` at commit c55cbcd the same net peaks at 1.0873 V and 1.0829 V, overshoots of 87.3 mV and 82.9 mV above the final 1 V, 10.3 mV and 21.9 mV more than the book's 77 mV and 61 mV.

.. list-table::
   :header-rows: 1

   * - item
     - subcircuit
     - SPEF
   * - root
     - first port, ``root``
     - ``drv:Y``, in ``*CONN`` as ``*I drv:Y O``
   * - sink K
     - port K + 1, ``snkK``
     - ``snkK:A``, in ``*CONN`` as ``*I snkK:A I``
   * - inner node N
     - ``nN``
     - ``NAME:N``
   * - sink load
     - ``cloadK`` inside the subcircuit
     - the last ``*CAP`` entries, at the sink nodes
   * - units
     - SI with engineering suffixes
     - ``*T_UNIT 1 PS``, ``*C_UNIT 1 FF``, ``*R_UNIT 1 OHM``, ``*L_UNIT 1 HENRY``

Names carry the topology, element kind, family or layer, lengths and section count: ``line_rc_m4_200um_n20``, ``ttree_rc_m4_150x60x100um_n15`` (input line, then the first and second branch), ``ttree_rlc_book_in0p5cm``. The SPEF holds the whole sink load, so a delay calculator must give each receiver pin zero capacitance; ``kupole_sink`` (below) is such a receiver.

``kupole.nets.spef.read`` reads these files back as a delay calculator does, and ``kupole.nets.spef.read_all`` reads every net of a file from an extractor; both apply the header's units once and return SI values. Other tools write numbers to fewer digits, and the rounding of many equal entries adds up in one direction, so a ``*D_NET`` total may differ from the sum of its ``*CAP`` entries by half a unit in the total's last written digit plus half a unit in the last written digit of each entry: a total of 10.3691 fF over entries of 0.184542 and 10.1845 fF may differ by 0.0001005 fF, and differs by 0.000058 fF. A bare ``0`` is exact and adds nothing, since half a unit in its ones place would be half the unit itself. Numbers are read in SPEF's own form, a sign, digits with one decimal point and an exponent, so ``1.422_71``, ``1e5_0``, ``inf`` and ``nan``, which Python's float takes, are refused. Names given through a ``*NAME_MAP`` (entries ``*1 NAME``, referred to as ``*1`` or ``*1:2``) are read in the ``*D_NET`` line and in the ``*CONN``, ``*CAP``, ``*RES`` and ``*INDUC`` sections and in ``*PORTS``. A unit it does not know, a unit line given twice, a line it cannot parse, a negative value, a resistance or inductance of zero, a sink listed twice, a driver listed as a sink, two entries of one section with one ID, a node that no resistor or inductor connects to the driver, a total that differs from the sum of its entries by more than the rounding allows, an index that the name map does not hold, and a file that ends without ``*END`` are errors that name the file and line. A test rewrites the total and every ``*CAP`` entry of each committed net with six significant digits (``%.6g``) and with four decimals (``%.4f``) and reads every file. ``kupole nets --check`` regenerates every file into a temporary folder and compares it byte for byte with the committed one, flags a committed net that the case list no longer names, and reads every SPEF and subcircuit back and compares it element by element with its net to 1e-9. A test runs the subcircuit of ``ttree_rlc_m4_150x60x100um_n15`` in ngspice: the DC resistance from the root to each sink equals the sum of the series resistances on its path and 20.3083 Ω/µm times its length, and the capacitance at 1 kHz equals its wire and load capacitance, each to 1e-6.

The reader also takes the SPEF of a routed design as OpenROAD's extractor OpenRCX writes it. ``*CONN`` holds ``*I`` pins and ``*P`` ports of direction I or O: a cell's output pin and a design's input port drive the net, and a cell's input pin and a design's output port are its sinks. The ``*C`` coordinates, ``*L`` load, ``*S`` slews and ``*D`` driving cell of a connection are checked and left out of the net, because a delay calculator takes pin loads, slews and driving cells from its Liberty. ``*PORTS``, ``*POWER_NETS`` and ``*GROUND_NETS`` are read, and a ``*P`` port must stand in ``*PORTS`` with the same direction; name-map entries that no net uses are allowed, capacitances may be zero, and escaped names are read unescaped, so ``ctrl\.state\.out\[0\]`` is the node name ``ctrl.state.out[0]``. A coupling capacitance, a ``*CAP`` entry between a node of the net and a node of another net, is grounded at its full value on the net's own node, which treats every aggressor as quiet, as OpenSTA does. The own node is the one that the net's connections, resistors, inductors or ground capacitances name, whichever of the two places it takes in the entry; an entry with both nodes or neither on the net is an error. Grounded entries stand among the net's capacitors and again in ``Parasitics.couplings`` as (own node, other node, value), and ``Parasitics.grounded()`` states their count and sum for a report. The ``*D_NET`` total is held against ground plus coupling with the rounding rule above. What IEEE 1481 allows beyond this, such as reduced and physical nets, hierarchy, min:typ:max triplets and bidirectional connections, is refused and stands on ``signoff/pending``.

The fixture ``tests/fixtures/gcd`` is the ASAP7 ``gcd`` design taken through the installed OpenROAD flow (OpenROAD 26Q2, Yosys 0.69) by ``tests/fixtures/gcd/run_flow.sh``: synthesis to routing, then the final report step, whose OpenRCX extraction writes the SPEF. CI never reruns the flow. The fixture was committed at d7a50c3 and the figures below are the reader's at 0d77c50; a test checks the net and coupling counts, the net ``_232_`` and an unescaped name.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - ``*D_NET`` groups read
     - 431, of which 36 are driven by an input port
   * - sinks
     - 796, of which 18 are output ports and 380 hold no capacitance (``PIN_CAP NONE``)
   * - ``*NAME_MAP`` entries and ``*PORTS``
     - 1135 and 54
   * - coupling entries grounded
     - 5572 in 426 nets, each of OpenRCX's 2786 pairs once in each of its nets
   * - zero-valued ``*CAP`` entries
     - 1503
   * - nets whose total holds only with coupling
     - 418
   * - largest gap between a total and its entries
     - 0.86 of the rounding allowed (``_029_``)
   * - net ``_232_``
     - driver ``_451_:Y``, 6 sinks, 59 coupling entries of 0.5296 fF in its total of 1.1371 fF

Every number of the case list must lie within its range, and every list must have its shape; otherwise ``kupole nets`` and every check that reads the list stop with one line naming the file, the table and the key. The ranges are wide enough for any net of the project and narrow enough that a value written in the wrong unit, or an infinite one, is refused:

.. list-table::
   :header-rows: 1

   * - keys
     - range
   * - ``input_cm``, ``branch_cm`` (book lines)
     - 0.001 to 10 cm
   * - ``length_um`` (asap7 lines)
     - 0.1 to 10000 µm
   * - ``ohm_per_cm``, ``nh_per_cm``, ``pf_per_cm``
     - 0.01 to 1e6 Ω/cm, 0.01 to 1000 nH/cm, 0.01 to 100 pF/cm
   * - ``ph_per_um``
     - 0.01 to 100 pH/µm
   * - ``load_ff``
     - 0.01 to 10000 fF
   * - ``source_ohm``
     - 0.01 to 1e6 Ω
   * - ``ramp_ps``
     - 0.1 to 1e5 ps
   * - ``segments``
     - a whole number from 1 to 1000

The drive matrix names, for each cell in every flavour, the asap7 nets it drives; small cells drive short nets. ``drive.toml`` records each pair's total capacitance (wire and loads) and near-end capacitance (at the root node), which the cell's load axis must cover.

.. list-table::
   :header-rows: 1

   * - cell
     - nets
     - largest total
     - smallest near-end
     - kit load axis
   * - INVx8
     - 15
     - 324.15 fF (``ttree_rc_m4_1000x300x200um_n50``)
     - 0.185 fF
     - 5.76 to 368.64 fF
   * - BUFx4
     - 7
     - 135.69 fF
     - 0.881 fF
     - 2.88 to 184.32 fF
   * - NAND2x1p5
     - 7
     - 47.89 fF
     - 0.379 fF
     - 0.36 to 23.04 fF
   * - AOI22xp5
     - 3
     - 11.23 fF
     - 0.461 fF
     - 0.36 to 23.04 fF
   * - XOR2xp5
     - 3
     - 16.37 fF
     - 0.231 fF
     - 0.36 to 23.04 fF
   * - MAJIxp5
     - 3
     - 19.61 fF
     - 0.379 fF
     - 0.36 to 23.04 fF

Every characterised load axis covers these figures (section Characterisation, Index).

Reading by OpenSTA
------------------

``kupole check read`` (``make check-read``) reads every SPEF of ``tests/cases`` into OpenSTA, one ``sta`` process a file, through ``sta/read_spef.tcl``. Each net gets a Verilog wrapper whose driver ``drv`` is INVx8_ASAP7_75t_R from the written R library and whose sinks ``snkK`` are instances of ``kupole_sink``, a receiver cell with one input pin of zero capacitance, written with the shipped header's units and thresholds. A net passes when OpenSTA prints nothing but the reports asked for, leaves only the top-level input unannotated, reports no pin capacitance, one driver and every sink on the net, and sees the net's whole capacitance as wire capacitance to 1e-6 (OpenSTA holds parasitics in single precision). Before OpenSTA reads a SPEF, the project's reader reads it and it must hold its net element by element; a SPEF that is missing, cut short or not text fails its net. An RC net is the item ``NAME``, its SPEF. An RLC net's RC view is the item ``NAME.rc`` and must be read whole like an RC net; the SPEF files of all RLC nets together are the one item ``inductors``. An item that fails stands on ``signoff/pending`` as ``kupole-check:read:ITEM`` or fails the check, and a row whose item passes fails it too.

A row excuses only the failure that its reason states, in this check and in every other that reads the pending list: each kind of miss that a row may excuse has its own words, which the row must hold, and an item that fails in any other way, or for a reason that its row does not state, fails the check. The kinds are these:

.. list-table::
   :header-rows: 1

   * - check
     - item
     - the row must state
     - and its figures
   * - ``check read``
     - ``inductors``, the RLC nets' own SPEF
     - ``drops the *INDUC entries``
     - none
   * - ``check nets``
     - a reduced model or admittance
     - ``no order from 1 to 8 meets``
     - ``delay``, ``slew``, ``overshoot``, ``undershoot`` and ``dip`` of the closest order
   * - ``check nets``
     - ``NAME/admittance`` of a routed net whose driver pin holds no capacitance
     - ``holds no capacitance, so its root voltage behind the source has a direct term``
     - none
   * - ``check ecsm``
     - ``CELL/playback``
     - ``misses 5% or 2 ps``
     - ``delay`` and ``slew`` of the worst point
   * - ``check ecsm``
     - ``CELL/interpolation``
     - ``grid-cell centres miss the 1% or 0.4 ps share``
     - ``N of M grid-cell centres miss``, and ``delay`` and ``slew`` of the worst centre
   * - ``check ecsm``
     - ``CELL/present``
     - ``is not in the ECSM file``
     - none

A row excuses a measured miss only at the size it states. It states each figure of its kind in the words the check prints, such as ``50 of 128 grid-cell centres miss``, ``delay -1.983%`` or ``overshoot -42.17 mV``, and the check reads the figure's value from the row as written. A figure is excused up to its written magnitude, plus half a unit of its last written digit, plus a rerun margin of 1% of itself, so an identical rerun that moves it in its last digit passes (``-1.98321%`` under ``-1.983%``) and a larger miss of either sign fails (``delay -1.983%`` allows 2.00333% in magnitude). A count names its total, which must be the check's, and grows only by items that miss their bound by more than 1% of it: at most 50 centres of 128 may miss by more than that under ``50 of 128``, so a centre at 0.9976 of its share that moves to 1.002 still passes. A row that leaves out a figure of its kind, states one twice or writes one that is not a number fails the item, as does a figure beyond its allowance, with a line that names the figure, the measured value, the written one and what it allows. ``inductors`` and ``present`` carry no figures: ``inductors`` is of its kind only when OpenSTA sees exactly the capacitance that each net's resistors reach, and ``present`` has no size.

OpenSTA 3.1 reads the ``*INDUC`` section without a warning but drops the inductors, and with them the series path of every RLC section: on each RLC net it sees only the root node's capacitance (45 fF of the 2800 fF of ``ttree_rlc_book_in1cm``) and leaves the sinks unannotated. The SPEF files themselves are correct SPEF, so the item ``inductors`` is one listed miss, with each net's figures, and each RLC net's RC view stands in for it in OpenSTA: all 12 RC views are read whole. The item is of the listed kind only when, on every RLC net, OpenSTA sees exactly the capacitance that the net's resistors reach from the driver, leaves the driver and every sink partially annotated, and reports nothing else amiss; a broken Liberty or a damaged SPEF of any RLC net fails it like any other item. The OpenSTA peer comparison of step 5 will read the RC view of each RLC net, and say so beside it.

The routed gcd design of ``tests/fixtures/gcd`` is the item ``gcd``, read whole by one ``sta`` process through ``sta/read_design.tcl``. OpenSTA reads the shipped Liberty files of the TT corner that hold the design's cells, as they are shipped, gzipped or not: the INVBUF, SIMPLE, AO and OA files of the R flavour, which the kit reads for characterisation, and the SEQ file for DFFHQx4. It then reads ``6_final.v``, links ``gcd``, reads ``6_final.spef`` and reports the annotation; the project's reader reads the SPEF first. The item passes when OpenSTA prints nothing while it reads the Verilog and the SPEF, leaves no driver partially annotated, and every unannotated driver is of one of the two kinds below; a driver of neither kind fails it, as does a Verilog that names a net the SPEF does not hold (OpenSTA warns of the SPEF's net, and the net's driver is left unannotated while its net reaches other pins). While it reads the shipped SIMPLE file OpenSTA prints warning 1212, ``timing group from output port``, ten times, for the seven timing groups of FAx1 and the three of HAxp5 whose related pin is their output CON; OpenSTA drops these arcs. They are the kit's, and the check allows them and no other message from a shipped Liberty file.

.. list-table::
   :header-rows: 1

   * - unannotated driver
     - kind
     - why
   * - ``clkload0/Y``, ``clkload1/Y``, ``clkload2/Y``
     - an output connected to no net
     - dummy loads (BUFx4f, INVx5, BUFx24) that clock-tree synthesis hangs on three leaf clock nets to balance them; only their input is connected
   * - ``_502_/SN``, ``_504_/SN``, ``_506_/SN``, ``_508_/SN``, ``_510_/SN``, ``_512_/SN``, ``_515_/SN``, ``_521_/SN``, ``_524_/SN``, ``_526_/SN``
     - an output whose net reaches no other pin and has no ``*D_NET``
     - half adders of which only the carry is used; each sum net (``_260_`` of ``_502_``) is declared in the Verilog and named in the ``*NAME_MAP``, but joins one pin, and OpenRCX writes no ``*D_NET`` for it

In the run of ``kupole check read`` at commit 18413d7, OpenSTA read the 431 nets of the design's 376 instances with the ten warnings 1212 and nothing else, left 13 drivers unannotated, the 3 and the 10 of the table, and none partially annotated. The item took 7 s of the check's 13 s on one core.

Exact models of a net
---------------------

``kupole.tline`` models each net of ``tests/cases`` from its SPEF file, as a delay calculator reads it, and holds the models against ngspice and against each other. The source is the net's ramp (0 to 1 V over the case list's ramp time, from t = 0) behind its source resistance; delays are counted from the input's 50% crossing, slews are 10-90% times, the overshoot is the peak above the swing, the undershoot the lowest point below the swing after that peak, and the dip the lowest point below zero before the 10% crossing.

ABCD chaining (``abcd.py``). The SPEF's resistors and inductors form a tree rooted at ``drv:Y``. Each edge is a two-port: a series impedance R + sL for the lumped net, or, in the distributed form, a line of equations 2.1, 2.2, 2.5 and 2.6 of Chapter 2 with the totals of one uniform run of sections between branch nodes (its capacitance is N times that of an inner node, and what is left at a branch node beyond the lines' half sections is a lumped load; a run of one section or of unequal sections is an error). The path to sink k is series Rs, then at each node a shunt of the node's own capacitance and of every branch that leaves the path there, folded into its input admittance (equation 2.9, with the branch's own chain), then the next edge; H_k = 1/A11 (equation 2.12). The product is evaluated from the sink back as the product of V_parent / V_child = A + B Y_child, in logarithms, so that a hundred sections at a large real s do not overflow float64; a test holds it to 1e-12 of the explicitly multiplied matrices.

Pole-residue response (``mna.py``). The MNA pencil (G, C) has node voltages and inductor currents as unknowns and a Norton source at the root. Nodes without capacitance (the middle node of each RLC section, and pins and inner nodes of a SPEF written without pin capacitance) are eliminated by the Schur complement of their block of G, the poles are the eigenvalues of the remaining state matrix (for RC nets, of the symmetric C^-1/2 G C^-1/2, by ``eigh``), and the residues of each sink come from the eigenvectors. The ramp response is their closed-form sum, r t² φ₂(p t) / T with φ₂(x) = (eˣ - 1 - x)/x², taken by its series for small |x|, differenced at t and t - T. It needs neither ngspice nor an inversion and is the reference for the rest. A sink without capacitance is an exact linear function of the states that the elimination leaves, so a sink behind a resistor, which carries no current, takes the response of the node it hangs from. A net with no capacitance at all, a node without capacitance that no resistor joins to the source or to a node with capacitance (one reached by inductors alone), and a sink without capacitance joined to the source through such nodes only, whose response would hold a direct term, are errors that name the net and the node; the timing moments refuse the same nets. On the routed gcd fixture every one of the 431 nets is modelled, 380 of its 796 sinks without capacitance, and a test holds the first moment of every sink's exact response behind 1 kΩ to the sum of path resistance times downstream capacitance within 1e-6; on ``_232_`` these Elmore delays run from 1.2573 ps to 1.3891 ps over its six sinks.

Gaver-Stehfest (``stehfest.py``). The weights of equation 2.15 are summed exactly as integers over the common denominator M! and rounded once to float64. The ramp response is v(t) = g(t) - g(t - T) with g = L⁻¹[H(s)/(T s²)] (design review R1). The number of terms is M = 7, the measured best of the study below. Its abscissae are real, so it cannot follow a ringing response (design review R2); RLC nets and the distributed form are inverted by the Euler method.

Euler method (``euler.py``), after Abate and Whitt. f(t) = e^A / t · Σ η_k Re F((A + iπk)/t) over k = 0 … 2M: the trapezoidal rule on a Bromwich contour shifted by A, whose alternating tail is summed by binomial (Euler) averaging of the partial sums M … 2M. The weights are dyadic rationals, exact in float64, and the shift is A = c · M ln(10)/3, where c = 1 is Abate and Whitt's unified choice. The ramp response is formed from g as for Gaver-Stehfest. The same evaluations give an error estimate: the Euler average of the partial sums one term earlier differs from the result by about the tail left out. Where that estimate exceeds 5 mV of the unit swing (half the bound on the extremes), the inversion has not converged and is an error, never a value. M = 20 and c = 0.375 are the set chosen by the study below.

``kupole check nets`` (``make check-nets``, a CI stage) measures every net; an item that misses and is not a gate stands on ``signoff/pending`` as ``kupole-check:nets:NAME/KIND``, and a listed gate or a listed item that passes fails the check.

.. list-table::
   :header-rows: 1

   * - item
     - model
     - reference
     - bound
     - kind
   * - ``single-pole/step|ramp/tau-RT``
     - Gaver-Stehfest on 1/(1 + sτ), τ/T of 0.016, 0.16 and 2
     - closed form
     - 0.5% of the swing at every point from 10% to 90%
     - gate
   * - ``NAME/ngspice``
     - pole-residue response of the SPEF
     - ngspice transient of ``NAME.sp``, same ramp and Rs
     - delay and slew within 1% at each sink, overshoot, undershoot and dip within 10 mV
     - gate
   * - ``NAME/gaver-stehfest`` (RC nets)
     - Gaver-Stehfest on the ABCD chain of the SPEF
     - pole-residue response
     - delay and slew within 1% (the specification's bound), overshoot, undershoot and dip within 10 mV
     - gate
   * - ``NAME/euler`` (RLC nets)
     - the Euler method on the ABCD chain of the SPEF
     - pole-residue response
     - as ``NAME/gaver-stehfest``
     - gate
   * - ``NAME/ltra`` (book nets)
     - the Euler method on the distributed form
     - ngspice LTRA lines of the case list's values
     - as ``NAME/ngspice``
     - gate

The ngspice runs last until every sink of the exact response stays within 0.1% of the swing, and a quarter longer; their time step is at most a two-hundredth of the fastest sink's slew and a twentieth of the ramp. A SPEF that is missing or garbled fails each item of its net with the file named, and an ngspice run that fails stops the check with ngspice's message. In the run of ``make reduction-report`` at commit e52aa78, ngspice, Gaver-Stehfest and the Euler method came within 0.01 mV of the pole-residue response's dip at every sink, and the distributed form within 0.41 mV of LTRA's (``ttree_rlc_book_in1cm``).

Routed nets. ``kupole check nets`` also models twelve nets of the routed gcd fixture: the ten of most sinks and the ten of largest total capacitance, with coupling grounded as the reader grounds it, a tie broken by the other figure and then by name. ``kupole nets --gcd-list`` writes them to ``tests/cases/gcd_nets.csv``, whose first line names that command; a missing or garbled list, or one that names a net the fixture lacks, stops the check. Each net is read from the fixture's SPEF and driven as the asap7 family of the case list is, by a 20 ps ramp through 500 Ω. ngspice runs a subcircuit written from the read Parasitics (``kupole/nets/subckt.py``): ports ``root`` and ``s1`` to ``sK`` in the order of the sinks, inner nodes ``n1`` on, a comment naming the SPEF node of each, every capacitance, coupling included, to ground. The receivers' pins are left out, since the file is written with ``PIN_CAP NONE``. A test reads each subcircuit back and holds it equal to its Parasitics element by element. The items are those of every RC net: ``NAME/ngspice``, ``NAME/gaver-stehfest``, each sink's reduced model and the admittance, whose orders are committed in ``tests/cases/orders.csv`` like the others.

.. list-table::
   :header-rows: 1

   * - net
     - sinks
     - capacitance
     - chosen for
   * - ``net36``
     - 44
     - 5.822 fF
     - both
   * - ``_163_``
     - 21
     - 3.777 fF
     - both
   * - ``ctrl.state.out[2]``
     - 19
     - 3.475 fF
     - both
   * - ``net98``
     - 16
     - 2.468 fF
     - both
   * - ``_152_``
     - 13
     - 2.904 fF
     - both
   * - ``clknet_2_0__leaf_clk``
     - 12
     - 1.900 fF
     - most sinks
   * - ``clknet_2_1__leaf_clk``
     - 11
     - 1.641 fF
     - most sinks
   * - ``net123``
     - 8
     - 2.311 fF
     - both
   * - ``net84``
     - 8
     - 2.171 fF
     - both
   * - ``net124``
     - 8
     - 1.948 fF
     - both
   * - ``net122``
     - 5
     - 2.310 fF
     - largest capacitance
   * - ``_194_``
     - 5
     - 1.995 fF
     - largest capacitance

A driver pin that holds no capacitance (47 of the fixture's 431 nets) makes the root voltage behind the source a resistive divider of the source at t = 0, a direct term that the reduced Y(s)/s, whose direct term is the root's capacitance, cannot hold. The admittance of such a net is not reduced: its item fails as a listed miss of its own kind, which names the driver pin, and its order is committed as ``none``. Five of the twelve are of this kind: ``net36``, ``ctrl.state.out[2]``, ``clknet_2_0__leaf_clk``, ``net84`` and ``net124``.

In the run of ``kupole check nets --write-orders`` at commit 66049a8, ngspice and Gaver-Stehfest came within 0.0055% of the pole-residue response's delay and 0.0027% of its slew at every sink of the twelve nets, with no overshoot, undershoot or dip. Every one of their 170 sinks meets its bounds, 7 at order 1, 146 at order 2 and 17 at order 3; the seven admittances with a root capacitance meet them at order 1, and the five others stand on the pending list. No order of the case list's nets moved. A run of the check on the twelve nets alone took 47 s on three cores, most of it the order search of their 170 sinks.

Number of Stehfest terms
~~~~~~~~~~~~~~~~~~~~~~~~

``kupole study stehfest`` (``make study``) inverts, for M from 4 to 14, the single-pole RC (step and ramp, τ/T of 0.016, 0.16 and 2) and the step and ramp responses of every sink of the 40 nets, and compares them with the closed form and the pole-residue response. The step and ramp columns give the largest error over the run as a share of the swing; the delay, slew and extreme columns give the worst error of any sink's ramp response. The best M is the one whose largest error over the single-pole cases and the ramp responses of the RC nets is least; the book's M = 10 is one row.

The study ran at commit b78226a (``kupole study stehfest``, six workers); the measured best is M = 7.

.. list-table::
   :header-rows: 1

   * - M
     - single-pole
     - RC step
     - RC ramp
     - RC delay
     - RC slew
     - RLC step
     - RLC ramp
     - RLC delay
     - RLC slew
     - RLC overshoot
     - RLC undershoot
   * - 4
     - 0.24%
     - 0.26%
     - 0.31%
     - 0.33%
     - 0.68%
     - 30%
     - 8.6%
     - 5.7%
     - 18%
     - 60.3 mV
     - 23.1 mV
   * - 5
     - 0.055%
     - 0.068%
     - 0.072%
     - 0.064%
     - 0.16%
     - 28%
     - 7.4%
     - 5.7%
     - 18%
     - 49.1 mV
     - 22.3 mV
   * - 6
     - 0.011%
     - 0.023%
     - 0.019%
     - 0.012%
     - 0.031%
     - 26%
     - 6.4%
     - 4.3%
     - 17%
     - 39.5 mV
     - 21.6 mV
   * - 7 (best)
     - 0.002%
     - 0.0067%
     - 0.0054%
     - 0.0036%
     - 0.0058%
     - 26%
     - 5.3%
     - 3.4%
     - 15%
     - 36.5 mV
     - 21.2 mV
   * - 8
     - 0.00034%
     - 0.0023%
     - 0.023%
     - 0.001%
     - 0.0016%
     - 25%
     - 4.6%
     - 3.1%
     - 13%
     - 33.5 mV
     - 20.8 mV
   * - 9
     - 0.00014%
     - 0.0018%
     - 0.37%
     - 0.0022%
     - 0.051%
     - 24%
     - 3.9%
     - 2.8%
     - 11%
     - 30.2 mV
     - 20.1 mV
   * - 10
     - 0.003%
     - 0.024%
     - 6.1%
     - 0.059%
     - 1.9%
     - 22%
     - 3.7%
     - 2.5%
     - 12%
     - 28.3 mV
     - 19.2 mV
   * - 11
     - 0.049%
     - 0.49%
     - 1e+02%
     - 0.56%
     - 16%
     - 21%
     - 26%
     - 2.2%
     - 13%
     - 264 mV
     - 239 mV
   * - 12, 1 nets not measurable
     - 1%
     - 13%
     - 2.2e+03%
     - 11%
     - 59%
     - 19%
     - 4.9e+02%
     - 2.4%
     - 39%
     - 4.95e+03 mV
     - 4.83e+03 mV
   * - 13, 4 nets not measurable
     - 20%
     - 2.3e+02%
     - 3.7e+04%
     - 42%
     - 82%
     - 1.7e+02%
     - 8.2e+03%
     - 25%
     - 71%
     - 7.82e+04 mV
     - 8.17e+04 mV
   * - 14, 8 nets not measurable
     - 3.8e+02%
     - 4.3e+03%
     - 6.7e+05%
     - 60%
     - 93%
     - 3.5e+03%
     - 1.5e+05%
     - 55%
     - 90%
     - 1.46e+06 mV
     - 1.42e+06 mV

Rounding sets the upper limit: the largest weight is 1.6e12 at M = 10, so g(t) is held only to about 1e-4 of its size, and g grows as t/T. On a slow net under a fast ramp the difference g(t) - g(t - T) then cancels (design review B2): at M = 10, ``ttree_rc_m4_1000x300x200um_n50`` under its 20 ps ramp shows a false overshoot of 61 mV and a slew 1.9% off the pole-residue response (the check's measurement at commit b78226a, run with M = 10). Below M = 7 the truncation error of the inversion itself grows. On the ringing RLC nets no M holds 1% and 10 mV (design review R2): the RLC columns are Gaver-Stehfest's errors there, a result of this study and not a delivered figure, and those nets are inverted by the Euler method instead.

Euler parameters
~~~~~~~~~~~~~~~~

``kupole study euler`` (``make study``) inverts the same cases as the Gaver-Stehfest study with the Euler method, for M of 8 to 32 and contour shifts c of 0.375 to 1, with the same columns. A row marked with nets not measurable failed to converge on them by its own estimate. More terms and a smaller shift keep lowering the errors on the ringing nets at a cost in evaluations, so the chosen set is the one of fewest terms whose every column stays within a tenth of its gate's bound (0.05% on the single-pole cases and the RC ramp pointwise, 0.1% of delay and slew, 1 mV of the extremes), and of those the one of least pointwise error. At M = 16 no shift does: a smaller shift raises the RC errors (0.34% of delay at c = 0.375) and a larger one the RLC slew (0.25% at c = 0.5). At M = 20 only c = 0.375 does, which is the chosen set: 41 evaluations of the transform for each time inverted, RLC delay within 0.014%, slew within 0.085%, the extremes within 0.36 mV. The Gaver-Stehfest table above shows what real abscissae give on the same RLC nets: 3.4% of delay, 15% of slew and 36 mV at its best M.

The study ran at commit e16956f (``kupole study euler``, six workers); ``euler.py`` takes its chosen set from commit c7e0ce6.

.. list-table::
   :header-rows: 1

   * - parameters
     - single-pole
     - RC step
     - RC ramp
     - RC delay
     - RC slew
     - RLC step
     - RLC ramp
     - RLC delay
     - RLC slew
     - RLC overshoot
     - RLC undershoot
   * - M = 8, shift 0.375
     - 3%
     - 1%
     - 3.1%
     - 34%
     - 12%
     - 6%
     - 3.5%
     - 6.9%
     - 12%
     - 32 mV
     - 23.4 mV
   * - M = 8, shift 0.5
     - 0.65%
     - 0.22%
     - 0.65%
     - 7.3%
     - 2.8%
     - 5.4%
     - 1.2%
     - 1.5%
     - 2.8%
     - 8.08 mV
     - 7.12 mV
   * - M = 8, shift 0.625
     - 0.14%
     - 0.046%
     - 0.14%
     - 1.6%
     - 0.62%
     - 5.5%
     - 0.67%
     - 0.43%
     - 1.3%
     - 3.07 mV
     - 2.04 mV
   * - M = 8, shift 0.75
     - 0.03%
     - 0.01%
     - 0.03%
     - 0.34%
     - 0.13%
     - 5.7%
     - 0.59%
     - 0.23%
     - 1%
     - 2.35 mV
     - 1.37 mV
   * - M = 8, shift 1, 3 nets not measurable
     - 0.0014%
     - 0.00068%
     - 0.0014%
     - 0.016%
     - 0.0061%
     - 6.4%
     - 0.61%
     - 0.098%
     - 0.63%
     - 3.33 mV
     - 1.8 mV
   * - M = 12, shift 0.375
     - 0.3%
     - 0.1%
     - 0.3%
     - 3.4%
     - 1.3%
     - 3.5%
     - 0.49%
     - 0.71%
     - 1.3%
     - 3.63 mV
     - 3.43 mV
   * - M = 12, shift 0.5
     - 0.03%
     - 0.01%
     - 0.03%
     - 0.34%
     - 0.13%
     - 3.5%
     - 0.25%
     - 0.071%
     - 0.24%
     - 1.38 mV
     - 0.808 mV
   * - M = 12, shift 0.625
     - 0.003%
     - 0.001%
     - 0.003%
     - 0.034%
     - 0.013%
     - 3.7%
     - 0.25%
     - 0.1%
     - 0.35%
     - 1.86 mV
     - 0.728 mV
   * - M = 12, shift 0.75
     - 0.0003%
     - 0.0001%
     - 0.0003%
     - 0.0034%
     - 0.0013%
     - 4%
     - 0.29%
     - 0.11%
     - 0.41%
     - 2.14 mV
     - 0.903 mV
   * - M = 12, shift 1
     - 3e-06%
     - 2e-06%
     - 3.1e-06%
     - 3.4e-05%
     - 1.3e-05%
     - 5.1%
     - 0.43%
     - 0.085%
     - 0.62%
     - 2.85 mV
     - 1.4 mV
   * - M = 16, shift 0.375
     - 0.03%
     - 0.01%
     - 0.03%
     - 0.34%
     - 0.13%
     - 2.1%
     - 0.12%
     - 0.071%
     - 0.23%
     - 0.56 mV
     - 0.692 mV
   * - M = 16, shift 0.5
     - 0.0014%
     - 0.00046%
     - 0.0014%
     - 0.016%
     - 0.0062%
     - 2.3%
     - 0.11%
     - 0.028%
     - 0.25%
     - 0.405 mV
     - 0.466 mV
   * - M = 16, shift 0.625
     - 6.5e-05%
     - 2.2e-05%
     - 6.5e-05%
     - 0.00074%
     - 0.00029%
     - 2.6%
     - 0.12%
     - 0.033%
     - 0.32%
     - 0.459 mV
     - 0.55 mV
   * - M = 16, shift 0.75
     - 3e-06%
     - 1e-06%
     - 3e-06%
     - 3.4e-05%
     - 1.3e-05%
     - 3.1%
     - 0.15%
     - 0.039%
     - 0.41%
     - 0.551 mV
     - 0.7 mV
   * - M = 16, shift 1
     - 6.6e-09%
     - 7.3e-09%
     - 3.6e-07%
     - 7.6e-08%
     - 3.2e-08%
     - 4.9%
     - 0.34%
     - 0.056%
     - 0.71%
     - 1.07 mV
     - 1.25 mV
   * - M = 20, shift 0.375 (best)
     - 0.003%
     - 0.001%
     - 0.003%
     - 0.034%
     - 0.013%
     - 1.4%
     - 0.056%
     - 0.014%
     - 0.085%
     - 0.36 mV
     - 0.214 mV
   * - M = 20, shift 0.5
     - 6.5e-05%
     - 2.2e-05%
     - 6.5e-05%
     - 0.00074%
     - 0.00029%
     - 1.5%
     - 0.061%
     - 0.014%
     - 0.11%
     - 0.433 mV
     - 0.225 mV
   * - M = 20, shift 0.625
     - 1.4e-06%
     - 4.6e-07%
     - 1.4e-06%
     - 1.6e-05%
     - 6.2e-06%
     - 1.7%
     - 0.071%
     - 0.017%
     - 0.13%
     - 0.506 mV
     - 0.277 mV
   * - M = 20, shift 0.75
     - 3e-08%
     - 1.1e-08%
     - 2.3e-07%
     - 3.4e-07%
     - 1.4e-07%
     - 2%
     - 0.098%
     - 0.022%
     - 0.18%
     - 0.595 mV
     - 0.442 mV
   * - M = 20, shift 1
     - 2.1e-09%
     - 3.9e-08%
     - 4.7e-06%
     - 1.6e-08%
     - 1.1e-07%
     - 3.8%
     - 0.23%
     - 0.05%
     - 0.41%
     - 0.753 mV
     - 1.46 mV
   * - M = 24, shift 0.375
     - 0.0003%
     - 0.0001%
     - 0.0003%
     - 0.0034%
     - 0.0013%
     - 1.2%
     - 0.044%
     - 0.004%
     - 0.034%
     - 0.194 mV
     - 0.218 mV
   * - M = 24, shift 0.5
     - 3e-06%
     - 1e-06%
     - 3e-06%
     - 3.4e-05%
     - 1.3e-05%
     - 1.3%
     - 0.049%
     - 0.003%
     - 0.043%
     - 0.253 mV
     - 0.228 mV
   * - M = 24, shift 0.625
     - 3e-08%
     - 1.1e-08%
     - 2.3e-07%
     - 3.4e-07%
     - 1.3e-07%
     - 1.4%
     - 0.057%
     - 0.0042%
     - 0.055%
     - 0.352 mV
     - 0.246 mV
   * - M = 24, shift 0.75
     - 5.7e-10%
     - 1e-08%
     - 1.5e-06%
     - 2.3e-09%
     - 6.1e-08%
     - 1.7%
     - 0.07%
     - 0.0077%
     - 0.078%
     - 0.522 mV
     - 0.278 mV
   * - M = 24, shift 1
     - 4.7e-08%
     - 5.1e-07%
     - 5.9e-05%
     - 4.9e-08%
     - 4.4e-06%
     - 3.8%
     - 0.18%
     - 0.04%
     - 0.23%
     - 1.44 mV
     - 1.18 mV
   * - M = 28, shift 0.375
     - 3e-05%
     - 1e-05%
     - 3e-05%
     - 0.00034%
     - 0.00013%
     - 0.96%
     - 0.033%
     - 0.0055%
     - 0.041%
     - 0.214 mV
     - 0.246 mV
   * - M = 28, shift 0.5
     - 1.4e-07%
     - 4.7e-08%
     - 2.2e-07%
     - 1.6e-06%
     - 6.2e-07%
     - 1.1%
     - 0.039%
     - 0.0066%
     - 0.052%
     - 0.257 mV
     - 0.258 mV
   * - M = 28, shift 0.625
     - 7.8e-10%
     - 7.2e-09%
     - 8.8e-07%
     - 5.6e-09%
     - 8.7e-08%
     - 1.3%
     - 0.052%
     - 0.0082%
     - 0.066%
     - 0.318 mV
     - 0.272 mV
   * - M = 28, shift 0.75
     - 4.6e-09%
     - 7.6e-08%
     - 8.6e-06%
     - 9.9e-09%
     - 4.6e-07%
     - 1.6%
     - 0.073%
     - 0.01%
     - 0.086%
     - 0.402 mV
     - 0.389 mV
   * - M = 28, shift 1
     - 6.4e-07%
     - 1.3e-05%
     - 0.001%
     - 5.9e-07%
     - 4.2e-05%
     - 3.9%
     - 0.19%
     - 0.013%
     - 0.23%
     - 1.15 mV
     - 0.702 mV
   * - M = 32, shift 0.375
     - 3e-06%
     - 1e-06%
     - 3e-06%
     - 3.4e-05%
     - 1.3e-05%
     - 0.72%
     - 0.026%
     - 3.2e-05%
     - 0.0095%
     - 0.146 mV
     - 0.185 mV
   * - M = 32, shift 0.5
     - 6.5e-09%
     - 4.2e-09%
     - 3.6e-07%
     - 7.1e-08%
     - 3.5e-08%
     - 0.83%
     - 0.029%
     - 0.00048%
     - 0.01%
     - 0.19 mV
     - 0.216 mV
   * - M = 32, shift 0.625
     - 2.2e-09%
     - 3.9e-08%
     - 4.7e-06%
     - 4.3e-09%
     - 1.7e-07%
     - 0.99%
     - 0.037%
     - 0.001%
     - 0.012%
     - 0.266 mV
     - 0.29 mV
   * - M = 32, shift 0.75
     - 4.8e-08%
     - 5.2e-07%
     - 5.9e-05%
     - 8.8e-08%
     - 3e-06%
     - 1.3%
     - 0.06%
     - 0.0014%
     - 0.018%
     - 0.405 mV
     - 0.46 mV
   * - M = 32, shift 1
     - 1.3e-05%
     - 0.00018%
     - 0.015%
     - 4.3e-06%
     - 0.00046%
     - 4.8%
     - 0.22%
     - 8e-05%
     - 0.086%
     - 0.863 mV
     - 1.37 mV

Book T-tree
~~~~~~~~~~~

``make book-report`` writes ``reports/book_ttree.md``: the Table 2.2 to 2.5 cases (RLC, input line 0.2 to 1 cm) through the pole-residue response and ngspice of the 20-section nets, the distributed form by Gaver-Stehfest and by the Euler method, and ngspice's LTRA lines, beside the book's printed LTspice and model figures; then each model's largest error against the LTRA lines on the six RLC and the six RC book nets. Beside the book, delays are counted from the start of the ramp, as in its tables, and each peak is given with its overshoot above the final 1 V in mV, since the peak's share hides the overshoot's difference. Between our models, delays are counted from the input's 50% crossing, 50 ps later, as ``kupole check nets`` counts them, so a difference in ps is a larger share of delay there; the figures against the LTRA lines below are of that kind.

In the run at commit c55cbcd (``make book-report``) the pole-residue response and ngspice of the 20-section nets agree to 0.1 ps and 0.2 mV, and both lie within 1.7% of the book's SPICE delays for input lines up to 0.6 cm and within 2.1% of its peaks. Their overshoots lie 3.6 mV below to 21.9 mV above the book's; the largest difference is the second line at 0.2 cm, 82.9 mV against 61 mV, a peak 2.1% high. At 1 cm they are 2.7% and 4.7% early on the two output lines; ngspice's LTRA lines of the same values are 0.3% and 5.3% early, so the 20 sections explain part of the first and none of the second. The distributed form by Gaver-Stehfest (M = 7) misses the LTRA lines by up to 2.95% of delay (3.82 ps, second line at 0.3 cm; the report's delay tables, counted from the start of the ramp, show the same 3.82 ps as 2.13%), 15.4% of slew and 36.3 mV of overshoot, the ringing of design review R2; on the six RC book nets it is within 0.03% of delay and 0.10% of slew of LTRA. The distributed form by the Euler method, the delivered one, is within 0.09% of delay, 0.09% of slew and 0.37 mV of the extremes of the LTRA lines on the six RLC book nets, and within 0.02% of delay and 0.11% of slew on the RC ones.

Reduced models
--------------

``kupole.reduce`` reduces the transfer of every sink, and the driving-point admittance of every net, to a few poles by the method of Chapter 1: the poles are clustered, and a Pade numerator matches the moments. The reduced model is held as poles and residues, like the exact one, so its ramp response is the same closed-form sum.

.. list-table::
   :header-rows: 1

   * - module
     - contents
   * - ``moments.py``
     - timing moments by the MNA recursion G m₀ = b, G mᵢ₊₁ = -C mᵢ; Markov parameters Mᵢ = Σ r pⁱ from the pole-residue form; both by long division for a ratio of polynomials (the Chapter 1 example)
   * - ``cluster.py``
     - modes, their ranking, the two partitions, cluster centres (equations 1.4 and 1.5)
   * - ``pade.py``
     - the numerator (equations 1.12 and 1.13), the reduced poles and residues, the conditioning guard
   * - ``admittance.py``
     - Y(s)/s of the net seen from its root, its moments, and the root voltage behind a resistive source
   * - ``metrics.py``
     - the step-response metrics of Table 1.2 with the 50% delay, overshoot and dip beside them, and the integral square error
   * - ``order.py``, ``report.py``
     - the search for each model's least order; ``reports/reduction.md``. The items of ``kupole check nets`` and the committed orders are read and judged in ``kupole/check/nets.py``

Poles. The poles are those of the pole-residue response, eigenvalues of the MNA pencil, never roots of an expanded polynomial. A mode is a real pole or a conjugate pair. Modes are ranked per sink by their weight in the sink's step response, the sum of |r/p| over their poles, with the smaller |p| first on a tie.

Partition. The default keeps the most dominant modes as clusters of one and gathers all the others into one tail cluster, so that the clusters give exactly k poles; a tail of pairs only gives a pair and any other tail one real pole. An order that no such split reaches (order 2 when the most dominant mode is a pair) is skipped. The book's equal split, by the option ``rule="equal"``, sorts the modes by |p| and splits them into k groups of equal size; it serves the Chapter 1 example and is reported beside the default. A cluster's centre is equation 1.4 on its values sorted by magnitude, followed by r applications of equation 1.5 for a cluster of r values; a single pole is its own centre, and coincident poles in one cluster are an error. A cluster of pairs is centred on the real parts and on the imaginary parts apart and returned as a pair; a mixed tail is centred on its real parts.

Numerator. Equation 1.12 gives c_j = Σ dᵢ t_{j-i} for j below k, with the denominator d₀ … d_k from the centres. With Markov parameters (equation 1.13) the lower k - ⌊k/2⌋ coefficients come from timing moments and the upper ⌊k/2⌋ from M₀, M₁, …. Both are solved in time scaled by the magnitude of the most dominant pole, where the coefficients of a net lie near 1. The residues are N(q)/Π(q - q') at each centre q. A model whose Σ|r/p| / |Σ r/p| exceeds 1e6 is rejected (design review R9): on ``line_rc_m4_200um_n20`` the equal split reaches 1.1e8 at order 5 and 5e15 at order 8 (a one-off run of the order search at commit e4d12ae). A model whose moment-matching system is conditioned beyond 1e8 is rejected too (design review B6). The numerator and the residues at fixed centres q solve, in another form, a linear system whose rows are -q^-(i+1) for i below k; its condition number, each column scaled to unit length, carries the moments' rounding into the residues. The Markov rows of equation 1.13 are powers of q too, so the same number holds for both numerators. At order 8 the admittance of ``line_rlc_m6_1000um_n50`` has a condition of 4.1e15, and under four OpenBLAS and numpy SIMD settings of one machine its root delay came out -8.5%, -0.42% and +5.24%. Up to a condition of 9.2e7, no figure of any model of ``kupole check nets`` moved by more than 0.0026 of its bound across the four settings, about 6e-11 of a bound per unit of condition, so at 1e8 the rounding moves a figure by less than the pending list's rerun margin (a one-off run of the order search at commit b534153). The guard refuses orders 7 and 8 of six admittances, those of the three 1000 µm asap7 RC lines, ``line_rlc_m6_1000um_n50``, ``ttree_rc_m4_1000x300x200um_n50`` and ``ttree_rlc_m6_500x200x300um_n25``, and the orders 6 and 7 that the equal split had found on four sinks of the report; no sink transfer of the default rule reaches 1e6.

Order. The order of each sink is the least k from 1 to 8 whose ramp response, under the net's own ramp and source resistance, is within 0.5% of the exact delay and 10-90% slew and within 10 mV of its overshoot, undershoot and dip. The dip is held because a reduced model may first swing below zero where the exact response does not, with its delay and slew within their bounds. The chosen order of every sink and every admittance is committed in ``tests/cases/orders.csv`` (``make orders`` rewrites it), and the check fails when an order changes, so that a fault in the reducer cannot hide behind a higher order (design review R5).

Admittance. Y(0) = 0, so equation 1.12 on Y gives a zero model (design review R4). With the source removed and the root held at v, the current into the root is (s c_root + g_root - F(s)) v, where F(s) couples the root to the rest of the pencil; then Y(s)/s = c_root + Σ (-ρ/p)/(s - p) over the poles p and residues ρ of F. Its value at s = 0 is the net's total capacitance, and a test holds it there. The root's own capacitance is kept as the direct term and the rest is reduced like a transfer, with its moments from the same recursion on the grounded pencil. The root voltage behind the source resistance is solved from the reduced Y(s)/s as a state-space model of k + 1 states; a pole of it in the right half plane rejects the order. Its order is the least whose root voltage meets the sink bounds against the exact root voltage of the whole MNA pencil.

.. list-table::
   :header-rows: 1

   * - item
     - model
     - reference
     - bound
     - kind
   * - ``NAME/reduced/snkK``
     - reduced transfer of sink K at its least order
     - pole-residue response
     - delay and slew within 0.5%, overshoot, undershoot and dip within 10 mV; order as committed
     - gate; a sink that no order up to 8 meets is listed with its closest errors
   * - ``NAME/admittance``
     - root voltage from the reduced Y(s)/s
     - root voltage from the pole-residue response
     - as ``NAME/reduced/snkK``
     - as ``NAME/reduced/snkK``
   * - ``orders``
     - ``tests/cases/orders.csv``
     - the models checked
     - no row names a model that is not checked
     - gate

A missing or garbled ``orders.csv`` is one error, naming the file and line, before any run. A row of it that names no checked model fails the check whenever the whole case list is checked, as ``kupole check nets`` always does. The fault ``dropped_cluster`` (``tests/faults/dropped_cluster.patch``) drops the most dominant cluster from the denominator; ``signoff run`` requires it to fail the reduced item of every model whose committed order is 2 or more.

Metrics. For each sink, ``reports/reduction.md`` gives on the unit step response of the exact and the reduced model the figures that Table 1.2 holds: 10-90% rise, peak time, settling, the frequency 3 dB below the DC gain, and the integral square error of the reduced step response, summed in closed form over the poles of both (a test holds it to a quadrature). Beside them it gives three that Table 1.2 does not hold: the 50% delay, the overshoot above the final value, and the dip below zero before the 10% crossing. Settling has two definitions, both computed in ``metrics.py``: the last time the error |y - y_final| exceeds 2% of the final value, the definition of the sink tables, and the last time it exceeds 2% of the error's own largest value, the definition that gives the book's figures. They differ only where the largest error exceeds the final value, on a response that first dips below zero or overshoots by more than its final value. In the run below they differ on 44 of the 62 sinks, by up to 1.26% of the settling time. The step responses of 42 reduced models dip below zero before their 10% crossing, by 0.03% to 5.65% of their final value, and no exact one does. The gate holds the dip of the response to the net's own ramp, not to a step: the step response of ``line_rc_m2_50um_n10``'s model dips by 2.24% of its final value, the most of a model that meets its bounds, and its response to the net's ramp by 1.79 mV.

Chapter 1 example. The fixture ``tests/fixtures/book_chapter1_example.toml`` holds equation 1.6 with the denominator (s+1)(s+2)…(s+8) that its text describes, in place of the printed one with two faulty coefficients. The equal split gives the book's centres -1.0186 and -4.5606 and, from those centres rounded to four decimals, its numerators 14.3557 s + 4.6454 and 18 s + 4.6454. Of Table 1.2, the rise times and bandwidths are reproduced, the bandwidths in rad/s where the book labels them Hz, and the peak times lie 0.94% to 1.08% later than the book's. The settling times are reproduced to four decimals, 4.8201, 4.5992 and 4.5781 s, by 2% of the largest error, and ``tests/test_reduce.py`` holds them; by 2% of the final value they are 5.0063, 4.8393 and 5.1499 s. These three responses overshoot their final value by 120% to 179%, so their largest error is the overshoot. Our integral square errors are 0.0095 for the model of equation 1.12 and 0.299 with Markov parameters, the book's two figures in the other order (``make reduction-report`` at commit e52aa78).

Results. In the run of ``make reduction-report`` at commit 57795b2 (``reports/reduction.md``), every sink of the RC nets and of the six asap7 RLC nets meets its bounds at order 2, 3 or 4 (50 sinks: 26 at order 2, 22 at 3 and 2 at 4). Holding the dip moved nine of them up one order: from 2 to 3 the far ends of ``line_rc_m4_300um_n30`` and ``line_rlc_m4_300um_n30`` and sink 2 of ``ttree_rc_m4_150x60x100um_n15``, ``ttree_rlc_m4_150x60x100um_n15``, ``ttree_rc_m4_1000x300x200um_n50``, ``ttree_rc_m6_300x100x200um_n20`` and ``ttree_rlc_m6_500x200x300um_n25``; from 3 to 4 sink 1 of the last two. At their former orders these nine dipped 14.33 to 20.54 mV deeper than the exact response, with delay and slew within their bounds (a one-off run of the order search at commit a199c2c). The largest dip error of a model that meets its bounds is now 8.08 mV, at sink 1 of ``ttree_rlc_m4_150x60x100um_n15``. With the numerator of equation 1.13 the same 50 sinks need orders 2 to 5, median 3; the equal split meets the bounds on 15 of them. The 12 sinks of the ringing book RLC nets meet no order up to 8: their closest models miss delay by 0.1% to 9%, overshoot by up to 42 mV and, on 7 of them, the dip by 10.28 to 66.02 mV, and they stand on the pending list with those errors. The admittance meets its bounds at orders 1 to 6 on 28 of the 40 nets. It misses on the six book RLC nets and on six long asap7 nets (the three 1000 µm RC lines, ``line_rlc_m6_1000um_n50``, ``ttree_rc_m4_1000x300x200um_n50`` and ``ttree_rlc_m6_500x200x300um_n25``), by up to 15.0% of delay and 18.6% of slew at the root at their closest orders; every reduced root voltage is within 0.01 mV of the exact one's dip. Moment matching at s = 0 keeps the slow modes, while the root's edge under a 20 ps ramp is set by the fast ones; on ``line_rc_m4_1000um_n50``, a one-off run at commit e4d12ae tried orders 9 to 20: 9 and 10 give an unstable root, and 11 to 20 exceed the conditioning limit. These 12 admittances stand on the pending list with their closest errors.

ngspice
-------

``kupole/spice.py`` loads libngspice through ctypes, one instance per worker process of a ``concurrent.futures`` pool (``KUPOLE_JOBS`` workers, by default as many as the CPUs the process may run on), each in its own folder ``build/runs/worker-N``. A worker starts with ``num_threads=1`` and loads ``bsimcmg.osdi`` once. A deck is loaded once per worker and swept with ``alterparam`` and ``reset``; each run's vectors are freed with ``destroy all`` and only the measured nodes are saved.

Every analysis finds its operating point by a fixed list of methods, each from a reset circuit, and takes the first that converges to a DC solve: Newton, with ngspice's dynamic and true gmin stepping after it in the same solve (``optran 1 1 0 0 0 0``); gmin stepping alone, with no Newton iteration before it (``optran 0 1 0 0 0 0``); source stepping alone (``optran 0 0 1 0 0 0``). ``optran``'s first field turns the first Newton iteration on, so the workers' former ``optran 1 1 1 0 0 0`` was Newton first, then gmin and source stepping in one solve, not gmin stepping first as the code's comment and the fourth review read it; the first method keeps each point that solve found. A deck that none of the methods solves is an error. No tolerance is loosened for it, and ngspice's pseudo-transient operating point is not used: it ends with no DC solve, and on the two cases below a Newton solve seeded from its state (every node set by ``.nodeset``) failed in the same way as the methods, in a one-off run that is not kept as a test. What found a point is recorded with its result, from ngspice's note of the stepping that completed: Newton alone, dynamic or true gmin stepping after Newton, dynamic or true gmin stepping alone, or source stepping; a stepping method that converges with no such note, or with two, is an error. The characterisation summary (``build/lib/summary.json``) counts them cell by cell. Separate methods from a reset circuit matter: BUFx4_L with A low fails under Newton and the gmin stepping after it, and is found by gmin stepping alone, while BUFx4_SL with A low is found by the gmin stepping after a failed Newton and not by gmin stepping alone. Since each method starts from a reset circuit, the point a deck gets does not depend on what the worker ran before. ``tests/test_operating_point.py`` surveys BUFx4 in R, L and SL, with A low and high, its output free and held at 0 V, 0.35 V and 0.7 V by a voltage source: first in a fresh worker and again after decks of other cells, every method that converges agrees with the others within 1 µV on every node, and the same methods converge both times. Two held outputs have no operating point by any method and stand on the pending list: BUFx4_L with A low held at 0 V and BUFx4_SL with A low held at 0.7 V, each an output held at the level it drives. In both, the last two iterates of the supply's current stay a few picoamperes apart on some 2.5 nA, where ``reltol=1e-4`` and ngspice's ``abstol`` of 1 pA allow about 1.25 pA. The characterisation never holds an output; the forced-output sweep of step 5 will.

The library is checked in the parent before any worker starts (the file exists, loads, and has ``ngSpice_Init``), and a worker that cannot start reports its reason from its first task. The workers end with their parent: each asks the kernel for SIGKILL at the parent's death (``PR_SET_PDEATHSIG``), workers ignore SIGINT, and on SIGINT or SIGTERM the parent terminates them and exits with one line, ``kupole: interrupted`` or ``kupole: stopped by SIGTERM``. An error inside a pool drops the work still queued rather than waiting for it. A worker that dies during a run is an error that stops the command, since no later run could be served. A cache entry that is not the JSON object of a measured point, or lacks a key that the other points of its procedure give, is an error that names the file.

Every stderr line of ngspice is an error, apart from notes, warnings, and the model lines and ignored model parameters that a warning names. An error names the deck, the point and ngspice's message, and nothing is defaulted in its place. Results are cached in ``build/cache`` under the SHA-256 of the deck text, the point, the model and OSDI file contents, the ngspice version, the worker's set-up commands, the operating-point methods and the source of the measuring procedure; an unreadable entry is an error.

Liberty
-------

The header (units, thresholds, slew derate, nominal process, voltage and temperature, operating conditions, voltage map, input and output voltage groups) is read from the shipped ASAP7 Liberty of the same flavour and corner that holds the cell; no ``normalized_driver_waveform`` is written, so readers drive a straight ramp. Each cell has its area from the LEF, ``pg_pin`` groups, ``leakage_power`` per input state and ``cell_leakage_power`` (their mean), input pins with ``capacitance``, ``rise_capacitance`` and ``fall_capacitance``, and on its output the function, ``max_capacitance`` (the top of its load axis), one ``timing`` group per pin and sense with ``related_pin``, ``timing_sense`` and ``timing_type : combinational``, and ``internal_power`` tables in the header's energy unit (capacitance unit times voltage unit squared). ``doc/samples/kupole_R_tt.lib``, ``kupole_L_tt.lib`` and ``kupole_SL_tt.lib`` are the files that ``make`` writes for the CI sample; signoff's ``rebuilt`` check holds them equal, within 1% or 0.5 ps, to the ones each CI run builds.

ECSM
----

Beside each NLDM Liberty, ``kupole char`` writes ``build/lib/tt/kupole_FLAVOUR_tt.ecsm.lib``: the same library (header, cells, pins and NLDM tables, written by the same code) with one ``ecsm_waveform_set`` group closing each ``rise_transition`` and ``fall_transition`` table of every timing group, so a timing group carries the ``related_pin``, ``timing_sense``, ``timing_type`` and ``when`` of the NLDM file and its waveform sets are indexed by the slews and loads of its transition table. A set's ``index_1`` holds the 16 fractions 0.02 to 0.999 of the swing that the output has travelled: fraction f lies at f VDD on a rising output and at (1 - f) VDD on a falling one, so the 0.1 entry of a fall is its crossing of 0.63 V at 0.7 V. Its ``values`` hold one row for each point of the table, slews outer and loads inner, of the times in the library's time unit from the input's delay threshold to the output's crossing of each fraction, so the 0.5 entry of a row is the ``cell_rise`` or ``cell_fall`` value of that point. At each point the waveform is the run of the side state whose delay the table holds, the slowest; the transition table holds the largest transition of the side states, so on a group of several side states the waveform's 10-90% time may be shorter than the table's transition. The times are measured in the characterisation run itself (section Characterisation), and none is interpolated or extrapolated when the file is written.

Format. The ECSM timing extensions to Liberty declare their groups and attributes as Liberty user groups and attributes (Effective Current Source Model, section ECSM Timing Extensions; Liberty User Guide, sections C.1 and C.2), and the file does the same: it declares ``ecsm_waveform_set`` with ``define_group`` in both transition groups and its attributes ``index_1``, ``values`` and ``kupole_holding_resistance`` with ``define``, so any Liberty reader parses it. The specification's own text on the waveform set and its template could not be read here: Si2 keeps it for the members of its ECSM group, and searches of the stored public documentation, web pages and code for ``ecsm_waveform_set``, ``ecsm_waveform``, ``ecsm_capacitance``, ECSM templates and the Liberate reference found none of it. The form followed is that of a characteriser's published output: the Cadence Community thread Liberate - ECSM - ecsm_template_13 shows a set written by Liberate in its 25.1 training course that names its template, ``ecsm_waveform_set (ecsm_template_13)``, and holds the fractions 0.02 to 0.98 in a string ``index_1`` and one row of crossing times for each table point in a string ``values``. The table gives each part of the file and where its form comes from.

.. list-table::
   :header-rows: 1

   * - part
     - in the file
     - form
   * - waveform set
     - ``ecsm_waveform_set`` closing each ``rise_transition`` and ``fall_transition`` table
     - published
   * - template name
     - ``ecsm_waveform_set (ecsm_template_16)``, the number counting the fractions as in ``ecsm_template_13``
     - published
   * - fractions and times
     - ``index_1`` and ``values`` as string attributes, one row of ``values`` a table point
     - published
   * - order of the rows
     - slews outer and loads inner, as in Liberty's ``values`` tables
     - own; the published output does not state it
   * - template declaration
     - ``lu_table_template (ecsm_template_16)`` with ``variable_1 : normalized_voltage``, the axis variable of Liberty's normalized driver waveforms, and the fractions as ``index_1``
     - own; the published declaration was not found
   * - fractions beyond 0.98
     - 0.99, 0.995 and 0.999
     - own; the published output ends at 0.98
   * - holding resistance
     - ``kupole_holding_resistance``, one value a table point
     - own
   * - version
     - no ``ecsm_version``; the version of the extensions that introduced ``ecsm_waveform_set`` was not found
     - own

OpenSTA 3.1 and Yosys read the template and the sets without a line. The reader (``kupole.char.ecsm.read``), which ``kupole check ecsm`` and ``kupole excerpt`` use, refuses a file that does not parse; a header unit or threshold that is missing, given twice or not a number; a cell named twice or with no name; an attribute of a timing group or waveform set given twice; a set that names no template, or one that the library does not declare or that holds other fractions; an axis, fraction or time that is not finite or out of order; an NLDM table beside the sets (``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``) whose values are not finite or not one a point of its index, which OpenSTA and Yosys read without a line; and a holding resistance that is not above zero, each with one line that names the file and, where they apply, the cell, the pin, the group and the attribute. ``kupole excerpt --cell CELL --output FILE`` checks the folder of ``--output`` first, then reads the whole ECSM file of the cell's flavour, and only then writes the cell's group with the header as a sample; ``doc/samples/INVx8_ASAP7_75t_R.ecsm.lib`` is INVx8_ASAP7_75t_R's, written by the command in its first line, its comment explaining the groups; that characterisation builds no driver model, whose groups are bulk data (INVx8_R's, 18 groups of 31 levels by about 50 times, take 355 kB of the 399 kB of its cell), so the sample holds none.

Driver model. Beside the set of each transition whose timing group has a driver model, the file holds one ``kupole_driver`` group a slew of that model, named ``slew_1``, ``slew_2`` and so on in increasing slew and declared like the set, with ``define_group`` in both transition groups and its attributes with ``define`` as strings. The model is the current that the cell delivers into its output held at a level during the input edge, less an output capacitance C_o(v) times dv/dt. Every number is written to eight significant digits, so a model read back lies within 1e-6 of the one written; a group of 31 levels and about 50 stored times takes about 20 kB (INVx8_R's 18 groups, in the CI sample, 355 kB). The group and its attributes are our own.

.. list-table::
   :header-rows: 1

   * - attribute
     - holds
     - unit
   * - ``input_edge``, ``output_edge``
     - the arc's edges, ``rise`` or ``fall``
     -
   * - ``supply_voltage``
     - VDD
     - voltage unit
   * - ``ramp_share``
     - the slew's share of the input's ramp
     -
   * - ``input_slew``, ``input_ramp``
     - the input's slew and ramp
     - time unit
   * - ``output_levels``
     - the held levels, increasing
     - voltage unit
   * - ``sample_times``
     - the times from the start of the input's ramp, increasing
     - time unit
   * - ``output_current``
     - the current into the output, a row a level and a value a time
     - current unit
   * - ``output_capacitance``
     - the coefficients of C_o, a polynomial in v / ``supply_voltage``, lowest power first, held at its values at 0 and VDD beyond them
     - capacitance unit

The reader gives each timing group's models as ``Arc.drivers``, a ``Driver`` an output edge in SI units, or None for an edge without one. It refuses, naming the file, cell, pin, transition, driver group and attribute: a driver group with no name or a name given twice; an edge that is neither rise nor fall, an output edge other than its transition's, an input edge other than the one the timing group's sense gives, and a driver in a timing group that is not unate; a supply voltage or ramp share that differs between the slews of one model; a slew, ramp, supply voltage or ramp share not above zero; a slew given twice; a level or time axis that does not increase or has one point; a count of currents other than the levels times the times; a value that is not finite; and a table whose current at mid-swing does not switch. The writer refuses a model whose edges are not those of its timing group and transition. OpenSTA 3.1 and Yosys read a file with such groups, two slews of 31 levels and 200 times and of 25 levels and 180 times, without a line. Neither prints anything for a user group or attribute that is not declared, so they do not hold the declarations to the groups.

Holding resistance. Beyond the last fraction the driver holds the output to its rail through a resistance, stored with the waveform as ``kupole_holding_resistance``, one value a point in the pulling resistance unit. It is the output's small-signal resistance at the rail that the edge ends on, found by ngspice's ``tf`` at the operating point of the cell's inputs after the edge, with the output free, once for each table (timing group, side state and output edge). ``decks/holding.sp`` holds the cell with its inputs at parameter levels and nothing on its output; ``holding_point`` (``kupole/char/points.py``) finds the operating point by the workers' fixed list of methods, requires the output within a tenth of VDD of the rail that the function gives, then runs ``tf v(y) vdd`` by the same list and takes ``output_impedance_at_V(y)``. A state with no operating point, a missing vector, or a resistance that is not finite and above zero is an error. The output is free because BUFx4_L with A low has no operating point with its output held near 0 V (design review U5, V1). ngspice's ``tf`` goes on after an operating point that failed, but the failure it prints is an error line, so the next method is tried as for any analysis. The node is written in lower case, since ``tf v(Y) vdd`` names a node that is not the netlist's and gives 1 Ω, and the deck has no ``.save``, under which ngspice keeps no ``tf`` data. Each point of a table stores the resistance of the side state whose run it holds, the side state whose delay the table takes there, so on AOI22xp5 and MAJIxp5 the value changes where another side state becomes the slowest. The 156 tables of the 18 cells took 8.8 s on two workers in a one-off run.

The resistance replaces the time constant of the run's tail over the load, which is not a resistance: at a light load the tail is set by the cell's own output capacitance and internal nodes, and on NAND2x1p5_R pin A rising it gave 142.5 kΩ at 5 ps and 0.36 fF and 2086 Ω at 320 ps and 23.04 fF, where the output resistance is 1677 Ω (design review W2). The tail's time constant is still measured at every point, as ``tail_constant``, and no file holds it: the distance to the rail is fitted as an exponential, by least squares on its logarithm, over the samples from the 0.999 crossing until the distance has fallen by a factor e. The fit begins at the last record, not at the input's end: on XOR2xp5_L at 160 ps and 0.36 fF with B low, the falling output passes 0.999 at 153 ps while the input ramps until 200 ps, lies 2.6 µV beyond the rail when the input ends and 5.2 µV beyond it 42 ps later, and drifts back over hundreds of picoseconds, no exponential to fit (a one-off run at commit ce20f15). A run that ends within the first time constant is run again with its stop doubled, and one with no sample within that time constant is run again at a sixteenth of its step, since there the output meets the rail within a picosecond of the input's end (INVx8_SL at 160 ps and 0.36 fF, whose first time constant lay between two samples 1.7 ps apart in ``make library``'s characterisation at commit 488dd2b); a point that still has none is an error. It sets these reruns and the tail column of the playback below.

Side states differ: AOI22xp5_R's A1 rising gives 4044 Ω with B1 and B2 low and 5375 Ω with one of them high, and XOR2xp5_R's two ``when`` groups give 3951 Ω and 1976 Ω on the fall. A test holds ``tf`` within 1% of a second simulation, the output pulled 0.25 µA towards the other rail by a current source at two operating points of the leakage deck, dV/dI over 0.08 to 1.4 mV. The two came within 0.11% in every case, while the other edge's value lies 2.6% (AOI22xp5_R's A1 with B1 and B2 low) to 27% (INVx8_R) away, so a swapped edge or a doubled value fails the test. The figures of its decks, in one run at commit 1b5702a:

.. list-table::
   :header-rows: 1

   * - cell, pin and side state
     - output edge
     - ``tf``, Ω
     - 0.25 µA pull, Ω
     - difference
   * - INVx8_R, A
     - rise
     - 394.56
     - 394.58
     - -0.006%
   * - INVx8_R, A
     - fall
     - 309.87
     - 309.87
     - -0.003%
   * - NAND2x1p5_R, A with B high
     - rise
     - 1676.67
     - 1677.18
     - -0.031%
   * - NAND2x1p5_R, A with B high
     - fall
     - 1397.95
     - 1398.19
     - -0.017%
   * - AOI22xp5_R, A1 with A2 high, B1 and B2 low
     - rise
     - 4044.49
     - 4047.68
     - -0.079%
   * - AOI22xp5_R, A1 with A2 and B2 high
     - rise
     - 5374.54
     - 5380.22
     - -0.106%
   * - BUFx4_R, A
     - fall
     - 533.51
     - 533.54
     - -0.006%
   * - BUFx4_L, A
     - fall
     - 486.26
     - 486.28
     - -0.004%
   * - XOR2xp5_R, A with B high
     - fall
     - 3951.47
     - 3953.53
     - -0.052%
   * - XOR2xp5_R, A with B low
     - fall
     - 1976.29
     - 1976.81
     - -0.026%

Other tests run ``tf`` on every table of the 18 cells; hold the stored resistance of NAND2x1p5_R's pin A to the pulled figure at 5 and 320 ps and 0.36 and 23.04 fF, where the tail over the load was 85 times off; check on a synthetic cell that each point takes the resistance of its own slowest side state, with two side states that trade the slowest between two loads, in either order; and at INVx8_R's 368.64 fF, where the cell's own output capacitance adds under 0.5% to the tail, hold the tail's time constant over the load, the resistance with the output held 0.5 mV from the rail (``decks/forced_dc.sp``) and ``tf`` within 1% of each other.

Playback. ``kupole check ecsm`` (in ``make`` for the CI sample and in ``make library`` for every cell) first has OpenSTA and Yosys read each ECSM file; a file passes when neither prints anything, so any warning fails it. OpenSTA 3.1 parses the waveform sets and discards them, so this proves the syntax only; the content is proved by the playback and by the reader's own tests. It then reads each file back from disk, as a delay calculator would, and holds each waveform set's slew and load axes to the committed index of its cell, each value within one part in a million of its own size and with no absolute tolerance, since an absolute one in seconds or farads passes any index: a last slew of 321 ps for 320, or a file whose load unit is pF, ends the check with one line that names the file, the cell, the timing group and edge, the axis and the first value that differs. At each unseen point of ``tests/cases/unseen.toml`` it interpolates every waveform set bilinearly in slew and load at each fraction, as OpenSTA interpolates a table. The interpolated waveform is played back in ngspice (``decks/playback.sp``) as a piecewise-linear voltage source into the same load, with the input ramp of the characterisation deck beside it, continued beyond 0.999 by the holding resistance for one and five time constants, and ngspice's own ``meas`` gives its delay, its slew and the crossing time of every fraction. The reference is the transistor-level cell run at the same point in the same deck and step policy as the tables, taken from the side state with the slowest delay there. Delay and slew must lie within 5% or 2 ps, whichever is larger, and so must the crossing of every fraction from 0.1 to 0.9 of the swing, each against the cell's crossing of that fraction, both timed from the input's threshold. The played waveform is timed from the instant the input passes its threshold, and ``meas`` triggers there: every threshold of the header is read, here as in the characterisation, as the share of the swing travelled, which on ASAP7's 50% thresholds is also Liberty's level; a test plays a waveform written by hand at 40% thresholds on both input edges. The other fractions, 0.02, 0.05 and 0.95 to 0.999, may instead lie within 10 mV, whichever bound is looser, because 10 mV alone is a fraction of a picosecond where a fast edge passes 0.95 (design review W4):

.. list-table::
   :header-rows: 1

   * - what
     - bound
   * - delay and slew
     - 5% or 2 ps, the larger
   * - crossings of 0.1 to 0.9
     - 5% or 2 ps, the larger
   * - crossings of 0.02, 0.05 and 0.95 to 0.999
     - 5% or 2 ps, the larger, or 10 mV, whichever is looser

The voltage error of a crossing is its time error times the rate at which the cell's own output passes that fraction: the swing between the neighbouring fractions over the time between the cell's crossings of them, taken on one side at 0.02 and 0.999. It is signed like the time error, positive where the played waveform lags. It is the cell's rate, not the played waveform's, so a model cannot loosen its own bound by flattening its edge. The played waveform's voltage at the cell's crossing time would not serve: near the rail it cannot stray beyond the next fraction, so a 0.999 crossing made ten times late lies within 2.8 mV of 0.999 there. On BUFx4_R's falling output at 240.4 ps and 1.547 fF, the cell passes 0.95 at 11.4 mV/ps, so its own waveform moved 1.4 ps early is 16.0 mV off there and passes on its time, while its 0.999 crossing made ten times late is 176 mV off and fails; ``tests/test_playback.py`` holds both, on the cell's run at that point. A crossing that misses is a playback miss like a delay miss. The check prints, for each cell, the point of greatest error against its bound, with its delay, slew and worst crossing (its fraction, time error, the cell's crossing time and the voltage error), and the report's crossing column names the worst crossing of each flavour in the same words. The error of the first time constant beyond 0.999 (the interpolated holding resistance) is reported. A cell whose playback misses is removed from its ECSM file and must stand on ``signoff/pending`` as ``kupole-check:ecsm:CELL/playback`` with its error; a cell that is not in its file (one that ``kupole char`` left out) stands there as ``CELL/present``.

Holding check. At each unseen point the check interpolates the file's holding resistance bilinearly, as it does the waveform, and holds it within the least and greatest ``tf`` value of the side states that the four corners of its grid cell hold, widened by 1% each way. A correct file always lies within that range, since each corner stores one side state's value and the bilinear weights are positive and sum to one. The values come from the check's own runs, never from the file: its runs at the unseen points give each table's ``tf`` value, and in a group of several side states the side state that each corner holds comes from the slowest delay in a measure of the whole index, which costs nothing after a characterisation on the same cache and a characterisation's runs without one. The 1% stands far above the file's six written digits (within 1e-6 of the value in the run below) and below the nearest wrong value that a writer could take: the other edge's (2.6% away at the nearest, on AOI22xp5_R's A1 with B1 and B2 low), another side state's (33% on AOI22xp5_R's A1 rising) or a pulling resistance unit of 1 Ω for 1 kΩ, which a test plants in a file's header and the check fails. Side states closer than 1% (AOI22xp5_SL's A1 falls, 0.02% apart) are not told apart, and need not be. A miss fails the item ``kupole-check:ecsm:CELL/holding`` and removes the cell from its ECSM file, as a playback miss does; a pending row excuses it only with the words ``unseen points hold a resistance beyond the tf values of their grid cell`` and its count and worst excess, as ``3 of 64 unseen points hold a resistance beyond the tf values of their grid cell; … excess +2.500%``.

Unseen points. ``kupole unseen`` (``make unseen``) draws for every cell of ``tests/cases/index.toml``, with the fixed seed stated in the file, nine points: one in the last slew interval, one in the last load interval, one in both, one in the first load interval (where the load axis now reaches below 0.36 fF, design review R10), and five in grid cells drawn at random, each point at random within the middle three fifths of its grid cell in both axes. No refinement, fit or table reads the file. The check refuses a file whose points do not lie within the middle of a grid cell of the committed index, or that has fewer than nine points a cell or no point in a last interval or in the first load interval, and then any file that is not, as written, what ``kupole unseen`` draws from the committed index with the project's seed: another seed, a missing or extra cell, or a point that differs fails on the first such cell and point and asks for ``make unseen``, so a refinement that moves a grid line asks for new points. The draw runs over all cells in one generator, so the whole file is compared with a whole draw. Every reader of the index, ``kupole unseen`` among them, refuses an index with no cell, a cell that is not in the kit's netlists, or an axis outside 1 to 2000 ps or 0.01 to 10000 fF; ``kupole unseen`` then leaves the file as it was.

Interpolation share. The 5% drive bound was split before anything was measured, and interpolation between table points has 1% of it (design review R8). At every grid-cell centre of each cell's index the same check measures the cell again and compares the delay and slew of the waveform interpolated there with the run's; the share is 1% or 0.4 ps, whichever is larger, the floor taking the same part of 2 ps. Refinement holds the NLDM tables to 2.5% or 1 ps at those centres, so a cell may miss the share and still pass the playback; such a cell stays in the file and stands on ``signoff/pending`` as ``kupole-check:ecsm:CELL/interpolation`` with its count of missing centres and its worst one.

Results. In the run of ``make library`` at commit 6a75e56 (``kupole check ecsm --config signoff/kupole.toml``, ``reports/ecsm.md``, on the index whose load axes reach the drive matrix), the check read the three ECSM files with no line from OpenSTA or Yosys. 16 of the 18 cells pass the playback at their nine unseen points, one of them now in the first load interval, and all 18 pass the holding check, the file's resistance within 1e-6 of the ``tf`` value its grid cell holds at every unseen point. XOR2xp5_R and XOR2xp5_SL miss in that first interval, from 0.23 to 0.36 fF: at 27.3 ps and 0.3189 fF XOR2xp5_R's B falling with A low crosses 0.02 of its swing 12.35 ps early on 17.96 ps, and at 7.436 ps and 0.3056 fF XOR2xp5_SL's A falling with B low 3.61 ps early on 7.67 ps, where the crossings of the two loads differ most; both cells are left out of their ECSM files and stand on the pending list with their worst points. Every other worst crossing lies within its bound, the largest MAJIxp5_R's 0.02 crossing, 2.95 ps late but 7.7 mV at the cell's rate, within 10 mV. The tail column, the first time constant beyond 0.999 played with the holding resistance against the run's own tail, lies 85% to 98% short, and once 97% long; it is reported, not gated. 863 of 4412 grid-cell centres miss the interpolation share of 1% or 0.4 ps, each cell standing on the pending list with its count and worst centre. The check took 101 s on six workers, with the points already measured by the characterisation.

.. list-table::
   :header-rows: 1

   * - cell
     - worst playback delay, R, L, SL
     - worst playback slew, R, L, SL
     - centres missing the share, R, L, SL
   * - INVx8
     - -0.47, -1.74, -0.48 ps
     - -0.53, -1.09, +0.81 ps
     - 50 of 128, 33 of 128, 39 of 112
   * - BUFx4
     - -1.23, left out, -0.68 ps
     - +0.17, left out, +0.55 ps
     - 19 of 84, left out, 15 of 84
   * - NAND2x1p5
     - -1.29, -0.76, -0.84 ps
     - -1.16, -0.54, +0.64 ps
     - 60, 49, 31 of 192
   * - AOI22xp5
     - -2.00, -0.78, -0.66 ps
     - -1.00, +1.76, +1.64 ps
     - 81 of 384, 67 of 384, 60 of 336
   * - XOR2xp5
     - -2.02, -1.93, -1.06 ps
     - +1.04, -0.37, +1.06 ps
     - 58, 32, 25 of 336
   * - MAJIxp5
     - -1.29, -2.24, -1.14 ps
     - -1.17, -0.68, +0.32 ps
     - 82 of 252, 65 of 288, 52 of 252

Holding results. ``kupole char --config signoff/ci.toml --cells INVx8_ASAP7_75t_R XOR2xp5_ASAP7_75t_L`` and ``kupole check ecsm`` on the same cells at commit 1b5702a, on two workers from an empty cache (29 s and 39 s of characterisation, 52 s of check), stored one resistance a table, since every timing group of these cells has one side state. Beside each stands the tail's time constant over the load of the same runs, the quantity that the file held before, at the index's slew and load corners (the lightest load 0.36 fF, the heaviest 368.64 fF on INVx8_R and 23.04 fF on XOR2xp5_L):

.. list-table::
   :header-rows: 1

   * - cell and timing group
     - output edge
     - stored, Ω
     - tail over load, 5 ps and lightest, Ω
     - 320 ps and lightest, Ω
     - 5 ps and heaviest, Ω
     - 320 ps and heaviest, Ω
   * - INVx8_R, A
     - rise
     - 394.6
     - 2392.1
     - 2675.1
     - 396.3
     - 395.5
   * - INVx8_R, A
     - fall
     - 309.9
     - 1879.0
     - 2235.1
     - 311.0
     - 310.3
   * - XOR2xp5_L, A when B
     - rise
     - 4779.5
     - 36450.0
     - 34072.5
     - 5077.5
     - 5061.7
   * - XOR2xp5_L, A when B
     - fall
     - 3573.5
     - 63146.7
     - 174081.4
     - 3842.6
     - 3837.2
   * - XOR2xp5_L, A when !B
     - rise
     - 4779.5
     - 13266.2
     - 17287.3
     - 4935.7
     - 4928.2
   * - XOR2xp5_L, A when !B
     - fall
     - 1787.3
     - 11015.9
     - 26484.5
     - 1811.5
     - 1811.0

The holding check passed on both cells, at 16 and 64 unseen points, each within 1e-6 of its corners' value. The tail column, the holding resistance times the load against the run's own tail constant, is -53.74% on INVx8_R (A rising at 131.1 ps and 1.256 fF) and -90.57% on XOR2xp5_L (A when B falling at 278.3 ps and 0.5515 fF), and within 0.3% and 1.8% at the heaviest unseen loads: at a light load the run's tail is slower than the output resistance and the load alone make it, because the cell's own output capacitance and internal nodes discharge through the same devices. Within 0.7 mV of the rail this moves no reported figure, and the tail has no bound.

Fault. ``tests/faults/xor_ecsm_swap.patch`` makes the ECSM writer put XOR2xp5's rising-output waveforms into its ``fall_transition`` groups and the falling ones into its ``rise_transition`` groups. It is the ``[[fault]]`` entry ``xor_ecsm_swap`` of ``signoff/ci.toml`` and ``signoff/kupole.toml``: signoff plants it in a copy, rewrites the L Liberty files there with ``kupole char --cells XOR2xp5_ASAP7_75t_L`` and runs ``kupole check ecsm --cells XOR2xp5_ASAP7_75t_L``, which must print ``FAIL XOR2xp5_ASAP7_75t_L/playback``. It fails ``XOR2xp5_ASAP7_75t_L/holding`` too: all 64 unseen points, the worst 167% beyond its range (the check at commit 1b5702a with the patch planted).

Driver model
------------

The driver model of an arc is the current that the cell delivers into its output while the output is held at a fixed level during the input edge, I_F(t, v), less an output capacitance C_o(v) times dv/dt: into a capacitive load C_L the output obeys (C_L + C_o(v)) dv/dt = I_F(t, v). Because I_F is defined at every held level, from 0.25 VDD below ground to 0.25 VDD above the supply, a root that lags the slowest capacitive-load waveform or rings beyond a rail stays inside the model; a solution that leaves the levels is an error, never an extrapolation. ``kupole char --driver`` builds the model of every timing group and output edge of the cells it names (every cell of the run when it names none) and writes it into the ECSM file (section ECSM, Driver model); ``kupole check driver`` reads it back from disk and gates it.

Sweep. ``decks/forced.sp`` is the arc's deck (``decks/arc.sp``) with the load replaced by a voltage source ``vforce`` behind a switch. The operating point is that of the free output, at its own level before the edge. The switch closes at 4.5 ps while ``vforce`` stands at that level until 9 ps; ``vforce`` then moves 0.1 VDD toward mid-rail by 19.5 ps and on to the held level by 30 ps, and holds it until the input edge starts at 60 ps. Holding the output from the start fails: no method finds BUFx4_L's operating point with A low and the output held at its own level (``kupole-test:operating-point`` rows), while with it free gmin stepping does. A source held flat from the operating point stalled ngspice's step control as the flat input lead-in of section Characterisation did: NAND2x1p5_R with A falling at 5 ps and the output held at VDD ran for more than 600 s, hence the move toward mid-rail. The side state is the one that the timing group's tables hold at the most points, the slowest there, each ``when`` group of XOR2xp5 on its own. The current of ``vforce`` is recorded from the input edge's start on 161 equal steps of the input ramp and then at times growing by 1.25 from 0.1 ps past its end, until it moves by less than 0.2% of its swing over the last fifth of the run; the stop time starts at the ramp plus 60 ps or a second ramp, whichever is longer, and doubles up to three times. The step limit is a fortieth of the ramp or of the lead-in, whichever is shorter; a run of more than 20000 samples is a stall and an error, and a run whose step control fails at its last time point (BUFx4_SL A falling, held at 1.05 VDD, at 192.5 ps) is run again with the next stop time. The stored times are then thinned, greedily, to those at which I_F, linear between them, stays within 0.1% of its largest magnitude at every level.

Levels. The held levels are 31, 0.05 VDD apart, from -0.25 VDD to 1.25 VDD. The plan's -0.15 to 1.15 VDD is short: NAND2x1p5_R at 5 ps into 0.184 fF, the transistor-level cell itself, dips to -0.112 V with B falling and rises to 0.811 V with B rising (a one-off run of the table's own deck, ``decks/arc.sp``, for each edge of B at 5 and 10 ps), and the model of B-A1-rise at 0.36 fF left that range. I_F is cubic in v between levels.

Output capacitance. C_o(v) is a quadratic in v / VDD, held at its end values beyond the swing, fitted by least squares on (C_L + C_o(v)) dv/dt = I_F(t, v) over the capacitive-load runs of the same arc, side state and slew at the six lightest loads of the index, where C_o is a large part of the charge. dv/dt is the swing between neighbouring ECSM fractions over the time between their crossings, at the midpoint of both; the crossings are the table runs' own at index slews and new runs' at inserted slews. Fitted on every load, BUFx4_R's falling delay at 320 ps and 0.36 fF came 2.48% late against 2.34% on the six lightest, and weighting each equation by its current moved the worst point to a slew midpoint, 3.02% early (one-off runs of the gate on BUFx4_R while the fit was chosen). A test holds the fitted C_o at mid-swing of INVx8_R at 20 ps within 25% of the mean small-signal capacitance of the output held at mid-swing under both input states, from an AC run of ``decks/output_ac.sp``, which tells a factor of 2 in either sense.

Between slews. The scaled time axis of the plan, (t - t_start) / ramp time with I_F linear in 1/slew (design review T1), holds INVx8 but not BUFx4, whose output stage switches after its first stage's delay, a time that does not scale with the input ramp: on BUFx4_R it missed the gate at every slew midpoint, by up to 16% of delay at 10 ps (a one-off run before the model's first commit). Each slew's table instead carries the switch of its current at mid-swing: its anchor, the time at which that current has gone half the way from its value before the edge to its settled value, and its width, the time from a fifth to four fifths of the way. Between the two slews that bracket a query, the anchor and the width are linear in slew, I_F of each is read at the same share of its own width from its own anchor, and the two are weighted linearly in 1/slew, as is C_o. At a stored slew the model is that slew's table. With the anchor linear in 1/slew too, BUFx4_R's midpoints missed by up to 29% of delay; linear in slew, they hold (the runs of that one-off study). A slew outside the model's is an error.

Solution. The output is solved from its level before the edge by scipy's LSODA with the analytic slope in v, relative tolerance 1e-7 and absolute 1e-7 VDD, until it passes 0.95 of its swing, beyond the slew's upper threshold. The settled current is held only to 0.2% of its swing, a few millivolts of output near the rail, and MAJIxp5_R's model stopped short of 0.999 in a library run, so the model's tail beyond 0.95 is not delivered; delay and slew are measured by the header's thresholds from the input's threshold crossing. A test holds a driver that is a conductance to VDD against the closed form, delay ln 2 (C_L + C_o)/G less half the ramp and slew ln 9 (C_L + C_o)/G, within 1e-5 at three loads, and another that doubling C_o adds its whole value to the load.

Gate. ``kupole check driver`` solves each arc's model, read from the ECSM file, into every load of the index at every index slew and model slew and at the midpoint of every pair of neighbouring model slews, and holds its delay and slew within 2.5% or 1 ps, whichever is larger, of the transistor-level cell at the same point: the runs of the model's own side state, the table's own at table slews and new ones at the others. A timing group of several side states holds in its tables the delay of the slowest and the greatest slew of any at each point, and these differ from one state's by more than the share where states differ (design review B5); the gate measures the model, and the choice of state is the tables'. An arc whose model misses at any point is removed from the ECSM file and fails, or stands on ``signoff/pending`` as ``kupole-check:driver:CELL/PIN-SENSE[-when-WHEN]-EDGE`` with the words ``the driver model misses 2.5% or 1 ps`` and its worst point's delay and slew errors; an arc without a model, or one that cannot be solved, fails. ``kupole char --refine --driver`` (``make library``) refines the models' slew axis from the index slews: where a model misses at a slew midpoint, that midpoint is inserted, until every midpoint holds or the axis holds 13 slews; the axis is committed as ``driver_slew_ps`` in ``tests/cases/index.toml``, and CI builds the models on it.

Results. ``make library`` at commit 6a75e56 (characterisation on six workers, on the table runs of a stopped earlier run's cache, then ``kupole check driver --config signoff/kupole.toml --levels-study`` a flavour at a time on the files it wrote, after ``kupole check ecsm`` had left XOR2xp5_R and XOR2xp5_SL out of their ECSM files for a playback miss; ``make`` stopped at ``kupole check ecsm``, whose pending rows still counted the old index's centres, so the rows were restated from its output and the later steps run by hand) ran 65168 forced runs, those of inserted slews among them. Of the 70 models that the ECSM files then held, 51 hold the gate at every point and 19 miss, each removed from its ECSM file and standing on ``signoff/pending`` with its worst point; the 16 of XOR2xp5_R and XOR2xp5_SL went with their cells, and NAND2x1p5_SL has no model, since its forced run of A falling at 10 ps held at -0.25 VDD took 23984 samples, over the 20000 that mark a stall (a run at four fifths of the step takes 579, and since commit cad4486 a stalled run is run again so, which a test holds; the library run that builds the model is the next). The misses lie at slow input slews, from 130 to 320 ps, mostly into the lightest loads: there the model's slew is 2.5% to 4.6% long on every cell but BUFx4_SL, where it is 11% to 12% short. The refinement of the slew axis does not cure them, since they stand at the table slews too; ten of the eighteen cells reached 13 slews with misses left at their midpoints (AOI22xp5 in every flavour, BUFx4 and XOR2xp5 in L and SL, NAND2x1p5_L, INVx8_SL and MAJIxp5_SL). Every model of INVx8_R and NAND2x1p5_R, the cells of the CI sample, holds, with the index slews as its axis. The levels column is the study of ``--levels-study``: each model rebuilt on every second, third and fifth of the 31 levels and solved at the ends and middle of its slew and load axes. Fewer levels do not hold the share wherever 31 do (INVx8_L reaches 1.03 of its bound on 16 levels and 1.46 on 11), so all 31 are kept.

.. list-table::
   :header-rows: 1

   * - cell
     - flavour
     - arcs gated
     - arcs that miss
     - worst error over its bound
     - at
     - worst over its bound on 31, 16, 11 and 7 levels
   * - INVx8
     - R
     - 2
     - 0
     - 0.33 (delay -1.38%, slew +1.19%)
     - A-negative_unate-rise, 320 ps (table slew), 0.184 fF
     - 0.33, 0.28, 0.21, 2.36
   * - INVx8
     - L
     - 2
     - 0
     - 0.89 (delay -20.51%, slew +2.48%)
     - A-negative_unate-fall, 320 ps (table slew), 0.36 fF
     - 0.89, 1.03, 1.46, 6.78
   * - INVx8
     - SL
     - 2
     - 1
     - 1.10 (delay +50.33%, slew +2.75%)
     - A-negative_unate-fall, 200 ps (table slew), 0.36 fF
     - 0.86, 0.91, 1.21, 3.74
   * - BUFx4
     - R
     - 2
     - 0
     - 0.93 (delay +2.33%, slew -0.29%)
     - A-positive_unate-fall, 320 ps (table slew), 0.36 fF
     - 0.93, 0.93, 0.94, 0.97
   * - BUFx4
     - L
     - 2
     - 2
     - 1.39 (delay -0.26%, slew +3.48%)
     - A-positive_unate-rise, 320 ps (table slew), 23.04 fF
     - 1.39, 1.39, 1.37, 1.50
   * - BUFx4
     - SL
     - 2
     - 2
     - 2.67 (delay +0.66%, slew -12.00%)
     - A-positive_unate-rise, 320 ps (table slew), 0.36 fF
     - 2.67, 2.65, 2.63, 2.51
   * - NAND2x1p5
     - R
     - 4
     - 0
     - 0.94 (delay -0.03%, slew +2.38%)
     - A-negative_unate-fall, 320 ps (table slew), 0.72 fF
     - 0.91, 0.91, 0.97, 1.86
   * - NAND2x1p5
     - L
     - 4
     - 1
     - 1.56 (delay +6.20%, slew +3.89%)
     - A-negative_unate-fall, 320 ps (table slew), 0.36 fF
     - 1.56, 1.60, 1.74, 5.86
   * - NAND2x1p5
     - SL
     - 0
     - no model
     -
     -
     -
   * - AOI22xp5
     - R
     - 8
     - 2
     - 1.85 (delay -0.44%, slew +4.62%)
     - B1-negative_unate-fall, 240 ps (table slew), 0.36 fF
     - 1.67, 1.66, 1.64, 2.71
   * - AOI22xp5
     - L
     - 8
     - 1
     - 1.29 (delay -2.04%, slew +3.23%)
     - B1-negative_unate-fall, 220 ps (slew midpoint), 0.36 fF
     - 1.10, 1.12, 1.23, 3.94
   * - AOI22xp5
     - SL
     - 8
     - 4
     - 1.29 (delay -2.75%, slew +3.23%)
     - A2-negative_unate-rise, 320 ps (table slew), 0.36 fF
     - 1.29, 1.29, 1.44, 3.25
   * - XOR2xp5
     - R
     - 0
     - no model
     -
     -
     -
   * - XOR2xp5
     - L
     - 8
     - 2
     - 1.05 (delay -1.47%, slew +2.62%)
     - B-negative_unate-when-A-rise, 300 ps (table slew), 0.23 fF
     - 1.01, 1.11, 1.30, 4.23
   * - XOR2xp5
     - SL
     - 0
     - no model
     -
     -
     -
   * - MAJIxp5
     - R
     - 6
     - 0
     - 0.55 (delay -1.37%, slew -0.05%)
     - B-negative_unate-fall, 7.5 ps (slew midpoint), 5.76 fF
     - 0.45, 0.44, 0.44, 1.29
   * - MAJIxp5
     - L
     - 6
     - 0
     - 0.92 (delay -0.49%, slew +2.30%)
     - C-negative_unate-fall, 320 ps (table slew), 0.36 fF
     - 0.92, 0.93, 0.98, 4.01
   * - MAJIxp5
     - SL
     - 6
     - 4
     - 1.27 (delay -7.48%, slew +3.17%)
     - C-negative_unate-fall, 320 ps (table slew), 0.36 fF
     - 1.27, 1.27, 1.41, 3.15

Cost. ``make bench`` runs the forced sweep of each bench cell's first table at the kit's slews and all 31 levels through the same in-process ngspice, and counts the runs that the gate adds at that table's slew midpoints: in the bench of ``make library`` at commit 6a75e56 (``reports/bench.md``), each of the six R cells' first tables took 217 runs at 7 slews (223 on BUFx4_R, whose stop times doubled), from 0.13 CPU s a run (AOI22xp5_R) to 0.33 (BUFx4_R), and the gate adds 42 runs at its slew midpoints, or 84 and 126 where two or three side states each run there (MAJIxp5_R, AOI22xp5_R). The same run's fresh-process column reads 5.1 to 18 CPU s a point on four cells, against 0.19 to 2.2 at commit 7e38794; that column was not looked into. ``build/lib/summary.json`` counts each cell's forced runs, those of inserted slews among them: 65168 in that library run, from 519 (BUFx4_R, 7 slews) to 10168 (XOR2xp5_L, 13 slews). In CI (the run at commit b6119e2 on two cores) the sample stage took 1207 s against 629 s at commit 5296d47: ``kupole char`` 384 s, of which INVx8_R took 93.9 s with its 558 forced runs and NAND2x1p5_R 143.2 s with its 1116; ``kupole check ecsm`` 175 s; ``kupole check driver`` 147 s for the six models; signoff the rest. The whole run took 2007 s, the unit tests 580 s against 139 s; among the new tests, ``tests/test_forced.py`` runs every held level of every side state of BUFx4, XOR2xp5 and MAJIxp5 in all three flavours at 5 ps.

Library
-------

``make library`` builds all eighteen cells: ``kupole char --config signoff/kupole.toml --refine --step-check --driver`` refines each cell's index from the shipped one, its load axis reaching the nets it drives, and its driver models' slews, commits both in ``tests/cases/index.toml`` and writes the three flavours' Liberty and ECSM files with every cell's driver models; ``kupole unseen`` draws the unseen points from the refined index; ``kupole check ecsm`` plays the waveforms back and writes ``reports/ecsm.md``; ``kupole check driver --levels-study`` gates every driver model and prints each model's error on fewer held levels; then ``signoff run signoff/kupole.toml`` judges the Liberty files, ``kupole report`` writes ``reports/library.md`` and ``kupole bench`` writes ``reports/bench.md``. A cell whose refinement misses or whose runs fail is left out of its Liberty and stands on ``signoff/pending`` by name with its error; signoff's ``liberty`` check then reports it absent under that row, and the verdict is SIGNOFF OPEN.

The CI sample, in ``signoff/ci.toml``, is INVx8 and NAND2x1p5 in the R flavour, XOR2xp5 (its ``when`` split) in L and AOI22xp5 (24 tables) in SL, measured on the committed index, with the driver models of INVx8_R and NAND2x1p5_R, the cells that the drive check will use, built on the committed driver slews and gated; BUFx4, MAJIxp5 and the other flavours of the four are built only by ``make library``, which also checks the step policy against a quarter of its step on every cell.

``reports/library.md`` names the characterisation command and commit, signoff's verdict and kit median, and for each cell and flavour the index size, the run time and two text histograms. The first holds signoff's arc items, the tables against its own ngspice runs at one grid point and one point between points a table: a delay against the slowest of the side states it simulated, as the table must hold, and a slew against the nearer of the least and greatest values over those states (signoff gives those two). The second holds every delay and slew entry within the kit's index against the shipped table of that flavour, from signoff's ``models/reference.tt.csv``. Errors are signed, (table - reference) / reference. The report names each cell's worst flavour on each, by the measure of that comparison's bound: against ngspice, where every arc item has its own bound, the flavour whose error of greatest magnitude is greatest; against the kit, whose bound is a median, the flavour of the greatest median error. A tie goes to the first flavour in R, L, SL order. The same histograms are drawn, one PNG a cell, under ``build/reports/``. A missing or unreadable part of signoff's output (the arcs check, an item's values or name, the reference file, its columns or a number in it), a summary without its commit, or a written cell without an arc item stops the report with an error.

Bounds
------

The limits are the specification's, in ``signoff/kupole.limits.toml``: each delay and slew within 5% or 2 ps of ngspice at and between grid points, and the median error against the kit's own tables at most 10%. That is the specification's bound for extracted netlists: the kit's ``.sp`` netlists are Calibre xACT 3D extractions (the L netlist holds 34,965 capacitors, and BUFx4_L has coupling capacitors and RC subcircuits). Signoff holds ASAP7's netlists to its bound for plain ones, 25%, so the limits file tightens ``reference_plain_pct`` to 10 (design review V2), and a unit test reads each netlist's header and the configured bound. No bound is widened for any cell, arc or class of arcs, and no configuration sets signoff's ``wider`` key: a cell, arc or corner that misses is left out of the written library and stands on ``signoff/pending`` by name with its measured error until it passes (design review S5). Signoff re-simulates capacitance, leakage and energy only roughly; the project's own tests hold the pin capacitance of INVx8, and of NAND2x1p5_R's pin A with B high, to 5% of a second simulation (the low-frequency small-signal capacitance integrated over the swing, 71 levels) and INVx8's internal energy at 368.64 fF to a tenth of the load's C V². For NAND2x1p5_R no method finds the operating point with A at 0.01 V or 0.04 V, 2 of the 71 levels, which stand on the pending list; its integral runs over the other 69.

Results
-------

``make library`` at commit a41932a, on seven workers with an empty cache (``reports/library.md``): the characterisation took 1975 s and wrote all 18 cells, with the grids of the committed index unchanged; BUFx4_L took 978 s, since each of its 169 points with A low at the start fails under Newton before gmin stepping alone finds it. ``kupole check ecsm`` passed the playback and the holding resistance of all 18 cells and listed their interpolation misses. ``signoff run signoff/kupole.toml`` passed all 479 arc items, 58 Liberty items and 18 logic items, caught its five planted faults, and gave SIGNOFF PASS. The kit median error is 2.26%, against the bound of 10%. The worst flavour of each cell is taken against ngspice by its worst arc item, and against the kit by its median, the measure of the kit's bound:

.. list-table::
   :header-rows: 1

   * - cell
     - index R, L, SL (slews x loads)
     - worst arc error against ngspice, R, L, SL
     - worst flavour against ngspice
     - kit median error, R, L, SL
     - worst flavour against the kit
   * - INVx8
     - 9 x 9, 9 x 9, 9 x 8
     - -1.04%, -1.85%, +1.16%
     - L
     - 2.62%, 2.03%, 1.78%
     - R
   * - BUFx4
     - 7 x 8, 7 x 8, 7 x 8
     - -0.80%, -1.14%, -0.89%
     - L
     - 2.75%, 2.04%, 1.72%
     - R
   * - NAND2x1p5
     - 9 x 7, 9 x 7, 9 x 7
     - -1.98%, +1.05%, -2.07%
     - SL
     - 3.07%, 3.16%, 3.55%
     - SL
   * - AOI22xp5
     - 9 x 7, 9 x 7, 8 x 7
     - -1.87%, -1.97%, -1.51%
     - L
     - 2.32%, 1.98%, 2.15%
     - R
   * - XOR2xp5
     - 8 x 7, 8 x 7, 8 x 7
     - -1.47%, -1.29%, -1.43%
     - R
     - 2.56%, 1.98%, 1.66%
     - R
   * - MAJIxp5
     - 8 x 7, 9 x 7, 8 x 7
     - -2.41%, -1.17%, -2.47%
     - SL
     - 2.48%, 2.00%, 2.17%
     - R

``.ci/run`` in a clean clone at commit e0b0a36, with an empty HOME and pinned to two cores, ended green in 1511 s: set-up 67 s; 1220 tests passed in 131 s; ``kupole char --config signoff/ci.toml --step-check`` took 651 s for the four sample cells (INVx8_R 129 s, NAND2x1p5_R 76 s, XOR2xp5_L 190 s, AOI22xp5_SL 253 s, the runs at a quarter of the step included, at 1.049 to 1.163 transients a table point); ``kupole check ecsm`` read the three ECSM files with no line from OpenSTA or Yosys, passed the playback, the crossings and the holding resistance of all four cells and listed their interpolation misses (121 s); and ``signoff run signoff/ci.toml`` gave SIGNOFF PASS with 116 of 116 arc items and the three sample Liberty files rebuilt within its bounds, and the five planted faults caught (379 s of the faults alone), the stage 1173 s in all; ``kupole check read`` passed 41 items, the 28 RC nets, the RC views of the 12 RLC nets and the routed design, with the RLC nets' own files the one listed miss ``inductors`` (13 s); and ``kupole check nets`` passed 379 items with 28 listed misses on the 40 nets of the case list and the 12 routed ones (127 s). The step policy was within 0.44% of slew of the finer runs on all 38 tables; its delay error was within 0.75% on all but five AOI22xp5_SL fall tables, at 1.3% to 6.3%, the worst ``B1-A11A20B21-fall``; in the run at commit cd48a15 the worst of these was 0.05 ps on a delay of -0.77 ps. The total passed 25 minutes, so the step policy's check moved to ``make library`` after this run (section Characterisation); the bench had left CI before it (design review W3). At commit cf1f412, with that move alone, ``.ci/run`` in a clean clone with an empty HOME on two cores ended green in 916 s: set-up 61 s; 1220 tests in 137 s; the sample stage 626 s (its characterisation 169 s, ``kupole check ecsm`` 137 s, ``signoff run`` SIGNOFF PASS with its five faults caught in 300 s); ``kupole check read`` 11 s and ``kupole check nets`` 81 s, with the same items and listed misses as above.

``make library`` runs the bench after its other steps, as ``kupole bench --report reports/bench.md``, on the first table of each of the six cells in the R flavour (INVx8, BUFx4, NAND2x1p5, AOI22xp5, XOR2xp5 and MAJIxp5; XOR2xp5's first table is A under its ``when`` side state B high) at the kit grid (7 x 7). Each cell runs in a process of its own that holds one in-process ngspice, up to ``KUPOLE_JOBS`` cells at a time, and its CPU seconds are that process's. Two step policies run on the table: ours (the corner runs charged to it) and CharLib's documented one (step slew/8, ``trtol=1``, an end time of 1000 slews cut at its last measurement). Both stop when the output reaches 0.999 of its swing, as found by a first reference run at a quarter of the smaller of our step and slew/8. Our policy is run and timed once. CharLib's step is halved from slew/8, to at most slew/512, and at each of its steps slew/n both policies' runs are held against references at a quarter of the smaller of our step and slew/n at each point, so the reference is finer than both policies wherever they are compared; a reference run is made once a point and step and used again where its step is unchanged. The bench prints a row for each CharLib step, with CharLib's worst delay and slew errors over the table and ours against the same references, and takes the CPU ratio at the first step where CharLib's worst delay and slew errors are both no larger than ours. If no step up to slew/512 gets there, the bench says so, and the ratio at slew/512 is a lower bound only. A fresh ``ngspice -b`` per point with our policy is its own row. The goal is CharLib's policy at three times our CPU seconds a point or more, at an equal or smaller worst error.

The bench is not a CI stage. Its CPU seconds move with the machine's load (INVx8_R's ratio from 5.07 to 9.42 and AOI22xp5_R's from 3.49 to 6.25 across runs), so its ratio is a measured figure, not a gate (design review W3). In CI a unit test runs one point of each policy, ours, CharLib's steps and the fresh ``ngspice -b`` process, through the bench's own deck and worker in a process of its own, and checks that every figure is present and finite, that CharLib's steps are halved from slew/8 as the search allows, that every reference is at a quarter of the smaller step, that our worst errors are under 1%, and that the fresh-process row is there. ``make bench`` runs the bench by hand without its report. The figures of the last run, with the command, commit and date that made them, are in the report Step policy bench.

Parts not built yet
-------------------

Each has a ``kupole-spec`` row in ``signoff/pending``. The second review fixed these rules for them.

- Driver-plus-wire evaluator (S1): the driver model of section Driver model drives each net's exact driving-point admittance, and the reduced forced-root transfers give the sinks, so that shielded RC nets and ringing RLC nets are delivered with overshoot within 10 mV.
- Library checks (S2): ``make library`` runs ``kupole check ecsm`` and ``kupole check driver`` on every cell it writes (sections ECSM and Driver model), and will run ``kupole check drive`` on every cell, flavour and corner as well, leaving out and listing any that fails or was not checked.
