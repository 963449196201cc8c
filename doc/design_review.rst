Design review
=============

The plan, "FIDRA architecture", was given with the specification to three
reviewers who had no part in it. Each hunted one kind of failure across the
whole design (ordinary operation, limits and errors, and budgets), worked
concrete cases through it and reported only faults it could show. Ten distinct
faults came back, several of them found by two or three reviewers. They are
set out in "FIDRA design review of the plan", and the plan was fixed for each.

A second reading of the plan brought five more cases, R11 to R15, which were
found by reading and not simulated. A simulation of the first cells after
extraction brought R16, and a reading of the fixes brought R17 to R21. The
plan carries the fix of each. Writing the keeper bench and the characteriser
brought R22 and R23, both found in simulation. A simulation of the first
release at corners that signoff did not run brought R24, and a reading of
its fix brought R28 to R31. R25 to R27 came from the same review, from a
routed block of our own cells, mutations of our own checks and a first run
of the benches by hand. R32 to R39 came from a review of the hardening QA
script and the redrawn pins.

The table keeps one row for each of R1 to R39. Each row names
the test or run that must cover its fix and says whether that test or run
exists yet. At present the project has the template, the rule tables
``rules/sg13g2.yaml`` (generated from the kit) and ``rules/fidra.yaml``,
whose hardening rules ``python -m fidra.rules`` checks on the template, six
drawn cells (fidra_maj3_1, fidra_celem_1, fidra_dly_1, fidra_dtmr_1,
fidra_fill_1 and fidra_fill_2), and Liberty at three corners from our own
ngspice runs. Each cell passes signoff's drc, abutment, lvs, pex and lef
checks, alone and abutted in flipped rows, the four with devices pass its
original check, and their Liberty passes its logic, liberty and arcs checks
at every corner. The hardening QA script measures node spacing, the guard
strips and the row wells on every cell's GDS. The strike bench is not built,
so the cases that need it could not be simulated yet. Each is held open by the
pending rows named in its status. Where a row is open, its status names the
part of the plan that brings the test. Eq. (1) is the strike current of "An
Area/Delay Efficient Dual-Modular Flip-Flop with Higher SEU/SET Immunity"
(Section 3.1).

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 18 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Status
   * - R1
     - In fidra_dtmr_1 with tau = 150 ps, a setup found by bisection on Q is
       the middle copy's tau + ts. A path that meets it leaves copy c stale
       for a cycle, so one strike on copy a or b flips Q. With the right
       setup of 2 tau + ts stated, signoff's test 30 % short sees no
       disturbance, because the voter masks copy c.
     - high
     - Setup and hold are taken with every copy probed, and
       ``[models] differs`` lists them with that reason, so signoff checks
       only that the cell stores at the stated values. Our ``window`` bench
       checks every copy at the Liberty values and the late copy (the early
       one for hold) wrong 30 % short of them.
     - The ``window`` bench rows at every corner, and a unit test that a
       bisection on Q alone gives fidra_dtmr_1 a smaller setup than the
       per-copy one.
     - Covered. ``fidra.char`` bisects setup and hold with every copy
       probed, and ``signoff/fidra.toml`` lists both under
       ``[models] differs`` with this reason. The rows
       ``dtmr_window_held`` and ``dtmr_window_tight`` pass at all three
       corners.
       ``tests/test_constraints.py`` bisects the setup of the extracted
       fidra_dtmr_1 (D rising, fastest slews, typical corner) on Q alone
       and on every copy. With the delay element re-sized for R24, the same
       searches run by hand gave 335.7 ps on Q alone and 717.0 ps on every
       copy, and at the slow corner 542.0 and 1148.2 ps.
   * - R2
     - A strike on the slave node of copy a in fidra_dtmr_1 flips copy a
       while Q stays right. Counting any wrong stored node as a flip fails
       21 of about 47 nodes (55 % against 90 %), and the clean cell already
       fails the row that the voter fault must turn from pass to fail.
     - high
     - Each strike records a local flip, used for Qcrit and invariant (a),
       and a cell flip, used for the pass figure. A cell flip is Q or Y off
       by a pulse wider than tau_min, or Q wrong after the next edge, and
       masked single-copy upsets are counted as ``copy_upsets``.
     - The strike bench passing fidra_dtmr_1 at 90 % or more, and the voter
       fault failing ``spec:dtmr_strike_pass``.
     - Open. It comes with the strike bench ("FIDRA architecture", section
       "Strike bench", ``brief:part:strike_bench``).
   * - R3
     - fidra_ed2mr_1 with Q = D = 0 and CLK low takes 100 fC on a clock net.
       The slaves reload 0 and the node looks hardened, but with D = 1 the
       same strike loads 1 early and the shift register loses a bit.
     - high
     - Strike states include D opposite to the stored value in both clock
       phases. The full sweep moves the strike time across each clock edge
       in five steps.
     - A strike case in ``tests/cases/`` on a clock net with D opposite,
       which shows the early load on an unhardened latch.
     - Open. It comes with the strike bench ("FIDRA architecture", section
       "Strike bench", ``brief:part:strike_bench``).
   * - R4
     - In the DDMR C-element bench, a 100 fC strike with T = 30 ps on Y while
       both masters are 1 is over after about 130 ps. Y recovers and the
       transparent slaves follow it back, so a correct DDMR fails its own
       row and the merged C-element fault in ED2MR may go unseen.
     - high
     - The strike lands 50 to 100 ps before the slaves close, and the end
       states are judged.
     - ``spec:ddmr_cstrike`` passing at both corners, and the merged
       C-element fault failing ``spec:ed2mr_cstrike``.
     - Open. It comes with the C-element bench, which is part of the strike
       bench ("FIDRA architecture", section "Strike bench",
       ``brief:part:strike_bench``).
   * - R5
     - PMOS Activ top 3.80 + pSD.i 0.30 + pSD.d1 0.03 puts the ntap1 strip
       at 4.13 um. With a 0.36 um strip and guard_enclosure (0.31 um) as the
       NWell enclosure, the NWell top would be at 4.80 um, 0.48 um from the
       mirrored row's well and below NW.b (0.62 um).
     - medium
     - The NWell enclosure of the strip is the kit's NW.e (0.24 um), which
       puts the NWell top at 4.73 um. guard_enclosure (0.31 um) is the
       strip's distance to the MOS Activ of its own well.
     - ``make qa`` clean on every cell, and the abutment check.
     - Exists. signoff's drc and abutment checks pass on every drawn cell.
       ``make qa`` measures on every cell's GDS a guard enclosure of 0.33 um
       to the NMOS Activ and 0.44 um or more to the PMOS Activ, strips 0.36 um
       wide, and an NWell 0.31 um inside the row's top edge, half of NW.b
       (``make qa`` on commit abba6f7).
   * - R6
     - A strip and an NWell of the same full cell width end together, and
       the deck reports NW.e errors on a cell alone.
     - high
     - The NWell overhangs both cell sides by 0.24 um, as the kit's cells
       do.
     - signoff drc on every cell alone.
     - Exists. signoff's drc check passes on each drawn cell alone, and the
       abutment check passes with the cells in flipped rows.
   * - R7
     - A first release without fill leaves a two-site gap in a row. The two
       NWells are then 0.48 um apart, below NW.b, and the routed block fails
       DRC.
     - medium
     - fidra_fill_1 and fidra_fill_2 join the first release, and the block
       is always filled.
     - signoff ``routed`` DRC on the block.
     - Half exists. fidra_fill_1 and fidra_fill_2 are drawn and pass drc and
       abutment. The routed-block DRC is open and comes with the sr8 block
       (``brief:part:block_sr8``).
   * - R8
     - This machine sets PDK=sky130A. The kit's ``.spiceinit`` copied into a
       run folder then loads the OSDI models from the sky130A tree, fails,
       and ngspice goes on without PSP models.
     - high
     - Every run sets PDK=ihp-sg13g2 and writes its own ``.spiceinit``. A run
       whose log says that an OSDI library could not be loaded fails.
     - A test that runs one characterisation point with PDK=sky130A in the
       environment and gets the same delay.
     - Exists. ``fidra.spice`` writes each run folder's ``.spiceinit`` and
       sets PDK=ihp-sg13g2, and its log check fails a run that lost its
       models. ``tests/test_char.py`` runs one characterisation point of
       fidra_dly_1 with PDK=sky130A and gets the same delays, slews and
       energies as with PDK=ihp-sg13g2, and a test runs the ``keeper_skew``
       bench the same way.
   * - R9
     - The kit's sg13g2_dfrbp_1 labels only its ports, so a QA script that
       names nets from labels cannot find its storage nodes. Our own cells
       would need a label on every storage net.
     - medium
     - The QA script names nets by matching the layout's netlist against the
       CDL with ``NetlistComparer``.
     - ``make qa-kit`` reporting the master and slave nodes of
       sg13g2_dfrbp_1 by their CDL names.
     - Exists. ``make qa-kit`` matches every kit cell with devices against
       ``sg13g2_stdcell.cdl`` and names the master nodes of sg13g2_dfrbp_1
       ``net4`` and ``net6`` and its slave nodes ``net2`` and ``net5``
       (``doc/qa_sg13g2_stdcell.rst``). ``tests/test_qa.py`` holds the report
       equal to a new run.
   * - R10
     - Strikes inside signoff at 4 states, 3 values of T, 2 shapes and 2
       charges are about 7,400 transients, which take 17 to 61 min on 8
       cores and 68 to 244 min on 2. Characterisation with 10-step
       bisections and the kit flip-flop on every landing takes 9 to 23 min
       on 8 cores, and CI on 2 cores passes the 120 min stop.
     - high
     - Inside signoff the strike bench runs only Eq. (1) at T = 10 and 30 ps,
       in four states with D opposite, with several strikes per transient
       and one ngspice process per worker. Constraint bisection takes 7
       steps, and sg13g2_dfrbp_1 is characterised by ``make compare``, not
       on every landing. Budgets are stated for 8 and 2 cores, and the
       2-core figures are measured with ``taskset -c 0,1``.
     - CI wall time on 8 cores and a 2-core run of ``make test``, reported
       in the README with the run that made them.
     - Half exists. The characteriser keeps one ngspice process a worker,
       and its constraint searches bisect in 7 steps, a round of probes at a
       time. Its wall time for the four cells with devices at two corners
       on 8 cores and on 2, and at three corners on 8 cores, and the CI wall
       time on 8 cores are in the README with the runs that made them. The
       2-core time with three corners was not measured. The strike bench and
       ``make compare`` are not built (``brief:part:strike_bench``,
       ``brief:part:comparison_dfrbp_1``).

   * - R11
     - c's second delay element of fidra_dtmr_1 fed from b's delayed net.
       Stored 0, D = 1 and tau = 150 ps, a 100 fC strike with T = 30 ps on
       that net holds it low for about 250 ps. Input b is then low from 0 to
       250 ps and input c from 150 to 400 ps, and an edge at 200 ps stores 0
       in both copies.
     - high
     - Copy b has its own delay element and copy c its own chain of two, and
       the chains share no net but D.
     - A strike on b's delayed net in the strike bench of fidra_dtmr_1, with
       no cell flip.
     - Half exists. fidra_dtmr_1 is drawn with a chain of its own for copy
       b and one for copy c, which share no net but D. The strike bench is
       not built (``brief:part:strike_bench``).
   * - R12
     - The signoff strike rows strike only in four static states. A
       flip-flop of 60 nodes, of which 4 flip Q in any state and 5 only when
       struck just before the edge, reports 56/60 = 93 % against a true 51/60
       = 85 %. The strikes at 0.95 Qcrit have the same gap.
     - high
     - The signoff bench also strikes 60 ps before, at and 20 ps after the
       active edge (T = 30 ps, D opposite), and each 0.95 Qcrit strike is
       made in the state and at the time that gave that Qcrit.
     - The strike bench of every flip-flop at both corners, and a case in
       ``tests/cases/`` where a node flips Q only when struck before the
       edge.
     - Open. The strike bench is not built (``brief:part:strike_bench``,
       ``fidra:spec:dtmr_*``).
   * - R13
     - No bench puts a pulse on D. With delay elements that rise in 150 ps
       and fall in 190 ps, which passes ``dly_tau``, a 140 ps pulse on D
       reaches b from 150 to 330 ps and c from 300 to 520 ps, and an edge at
       315 ps stores it in both. A DTMR cell with almost no delay would pass
       every other row.
     - high
     - A D-pulse bench for every flip-flop puts pulses of both polarities,
       30 to 150 ps wide, across every copy's sampling time at every corner.
       The specification's rows ``dtmr_dpulse``, ``ed2mr_dpulse`` and
       ``ddmr_dpulse`` ask for 150 ps.
     - ``spec:*_dpulse`` at every corner.
     - Half exists. The ``dpulse_dtmr`` bench passes ``spec:dtmr_dpulse`` at
       all three corners (R24). fidra_ed2mr_1 and fidra_ddmr_1 are not
       drawn (``fidra:spec:ed2mr_*``, ``fidra:spec:ddmr_*``).
   * - R14
     - tau_min taken at the Liberty's middle load. With a 10 kohm output
       stage, 20 fF more adds about 140 ps, so tau_min would be 300 ps and a
       250 ps pulse on Q would pass, while the next DTMR stage has only about
       160 ps between its copies.
     - high
     - tau_min is 150 ps, fixed in ``rules/fidra.yaml`` and guaranteed by the
       D-pulse rows. ``dly_tau`` is taken at 50 ps and 5 fF.
     - The strike bench reading tau_min from ``rules/fidra.yaml``, and a unit
       test in which a Q pulse just wider than tau_min is a cell flip.
     - Half exists. ``rules/fidra.yaml`` holds tau_min = 150 ps. The strike
       bench and its test are not built (``brief:part:strike_bench``).
   * - R15
     - node_spacing held only between storage nodes. The first inverted
       clock nets of copies a and b lie 0.3 um apart; with CLK low and D
       opposite, one particle pulls both low, two copies load D early and
       outvote the third. Complementary storage nets of different copies are
       not checked either.
     - high
     - Each redundant cell lists its nets by copy in its YAML (``copies``),
       clock, delay and both storage polarities included, and node_spacing
       holds between every two nets of different copies.
     - ``make qa`` on every redundant cell, and the masters-too-close fault
       caught by it.
     - Exists. fidra_dtmr_1 lists its nets by copy, clock and delay nets
       included. ``make qa`` measures every two junctions of different
       copies on the GDS (R32) and finds 2.185 um at the least, between D at
       copy a's input and ``clockp_c`` (``make qa`` on commit abba6f7),
       which ``tests/test_qa.py`` compares with a hand calculation. The
       ``masters_too_close`` fault brings master_a and master_c 1.43 um apart,
       and ``make qa`` reports ``node spacing`` on it in signoff's faults
       check.
   * - R16
     - fidra_celem_1 as first drawn held Y with an NMOS feedback device of
       0.35/0.5 um against two 1.16 um PMOS in series. At fs devices, -40 C,
       1.08 V and 10 fF a rising Y took over a nanosecond, and at 1.04 V it
       stuck below the keeper's trip point, drawing about 60 uA. Y was also
       the storage node, so its slew at tt and 20 fF was about 400 ps.
     - high
     - Stacks drive an inner node ``store``, held by a gated keeper that the
       completing input turns off, and an output inverter wider than
       sg13g2_inv_1 drives Y. Every cell with a keeper has the skew bench,
       row ``celem_skew``, at most 600 ps at fs and sf devices, -40 and
       125 C and both supplies.
     - ``spec:celem_skew`` at every corner and both temperatures.
     - Exists. In the ``signoff run`` of ``.ci/run`` on commit f490571 the
       ``keeper_skew`` bench gave 482.84 ps at worst, at the slow corner's
       supply and -40 C, and 299.87 ps at worst at the fast corner's. The cell's notes measure the first drawing's faults again
       on both drawings.
   * - R17
     - With Y driven by an output stage, a keeper bench that kicks Y sees the
       stage restore Y within picoseconds, so an open keeper passes.
     - high
     - The keeper bench kicks and measures the inner storage node, which the
       cell's YAML names (``storage: store``).
     - The keeper fault failing ``spec:celem_keeper``.
     - Exists. The YAML names ``store``, and the ``keeper`` bench kicks it
       with 1 fC while A and B disagree. In the ``signoff run`` of
       ``.ci/run`` on commit f490571 the clean cell read 99.99 % at every
       corner, and the ``keeper_open`` fault read 86.19 %, 84.56 % and
       87.52 % at the typical, slow and fast corners, which signoff's faults
       check counts as caught.
   * - R18
     - A node in front of a delay element is most sensitive near the edge
       less that delay and the setup, about -210 ps at tt for copy c's first
       element. Strikes at -60, 0 and +20 ps come after copy c has closed,
       and the mid-phase strike needs about 18 fC where about 8 fC suffices
       near -210 ps. The datasheet Qcrit is then too high, and a 10 fC strike
       breaks invariant (a).
     - high
     - ``make strike`` steps the strike time through the whole cycle in
       20 ps, and signoff strikes at 0.95 Qcrit at the recorded time.
     - ``spec:*_below_qcrit`` on a ``strike.csv`` made by the full sweep,
       and a case in ``tests/cases/`` with a node before a delay.
     - Open. The strike bench is not built (``brief:part:strike_bench``,
       ``brief:invariant:qcrit``).
   * - R19
     - Strike times across the edge at 50 strikes a node and corner, and a
       D-pulse bench on a 10 ps grid, cost about 337 CPU-min and take CI to
       about 72 min on 8 cores. The voter fault repeats the DTMR strike run
       on two cores, and one DTMR strike corner on one core passes signoff's
       30 min bench time-out.
     - high
     - 24 strikes a node and corner, with the edge times only at T = 30 ps
       and D opposite, D pulses in five widths on a 20 ps grid around each
       copy's sampling time, the voter fault judged on the copy-masking row,
       ``minutes`` set on the long benches, and the budget restated.
     - The first DTMR strike run timed, and the CI wall time in the README.
     - Half exists. The D-pulse bench tries five widths in 5 ps steps
       around each midpoint between two copies' sampling times (R28, R31),
       has ``minutes`` set and took 176 to 296 s a corner inside the
       ``signoff run`` of ``.ci/run`` on commit d57ec49, on 8 cores. The strike bench is not built
       (``brief:part:strike_bench``). The README gives the CI time.
   * - R20
     - The master-to-slave C-elements of fidra_ed2mr_1 take both masters and
       so counted as shared nets, free of node_spacing. Drawn side by side
       with storage nodes 0.5 um apart, one particle leaves both slaves
       wrong and the QA script reports nothing.
     - medium
     - Each such C-element belongs to the copy of the slave it feeds, and
       only the output C-element is shared.
     - ``make qa`` on fidra_ed2mr_1, and a QA case with the two C-elements
       1.9 um apart that must be flagged.
     - Open. fidra_ed2mr_1 is not built (``brief:cell:fidra_ed2mr_1``). The
       QA script judges every net of a copy, so a C-element listed under its
       slave's copy is covered once the cell and its QA case exist.
   * - R21
     - tau_min taken as the least D-pulse width filtered over every
       flip-flop and corner can't be had inside one bench run, which sees
       its own corner and cell, and is undefined in a fault run that runs no
       D-pulse bench.
     - medium
     - tau_min is 150 ps, fixed in ``rules/fidra.yaml``, and the D-pulse rows
       guarantee it.
     - ``spec:*_dpulse``, and a unit test in which a Q pulse just wider than
       tau_min is a cell flip.
     - Half exists. ``rules/fidra.yaml`` holds tau_min. The D-pulse rows and
       the unit test come with the flip-flops and the strike bench.

   * - R22
     - The keeper row kicks ``store`` of fidra_celem_1 with 1 fC. The node
       carries about 7 to 9 fF, so with no keeper at all it moves by 13 to
       16 % of the rail and reads 84 to 86 % after 5 ns, only 4 to 6 points
       under the 90 % limit. A bench that reaches the disagreeing inputs
       through an input edge 2 ns before the kick lets that edge push
       ``store`` past its rail, and an open keeper passes. Run by hand on
       the extracted fidra_celem_1 of commit 903c61b with the
       ``keeper_open`` fault and 50 ps edges, such a bench read 90.24 % at
       the typical corner, 89.00 % at the slow and 90.75 % at the fast,
       with ``store`` still 49 to 78 mV past its rail at the kick. At the
       typical corner it read 92.92 % with 20 ps edges and 87.51 % with
       200 ps edges.
     - medium
     - The keeper bench sets the stored value with ``.ic`` and holds A and B
       still, so no input edge moves the node before the kick. A larger
       charge, or a figure taken as the recovered share of the dip, would
       give more margin, but the row is the locked specification's and we
       have not changed it.
     - ``spec:celem_keeper`` at every corner, and the ``keeper_open`` fault,
       which it must catch.
     - Exists. In the CI run of commit f490571 the clean cell read
       99.99 % at all three corners and the fault read 86.19 % at the
       typical, 84.56 % at the slow and 87.52 % at the fast corner. If ``store`` gained about half again its
       capacitance, the open keeper would read above 90 %, the fault would
       no longer be caught, and signoff's faults check would fail.
   * - R23
     - ngspice 45 stops a transient with "timestep too small" at some PWL
       breakpoints. In the first full characterisation run it stopped at
       one point of fidra_celem_1 at each corner, at the start of an input
       ramp, and a change of the maximum step from 5 to 2 ps let the same
       point pass.
     - medium
     - The characteriser marks each point in the log, runs a stopped point
       again with a maximum step 0.4 times as long, at most three times in
       all, and fails the run after that. Every other ngspice error still
       fails the run.
     - ``tests/test_char.py`` on the marked log, and the full
       characterisation, whose points all finish.
     - Exists. The rule that picks the stopped points is tested on written
       logs. No run of the current grid has stopped since the maximum step
       was tied to the load, so the second attempt has not run on the
       committed Liberty.

   * - R24
     - fidra_dtmr_1 at ff devices, -40 C and 1.32 V, with CLK rising at
       4.5 ns and D at 0, takes a 150 ps pulse to 1 from 4.225 to 4.375 ns.
       slave_b and slave_c end at 1, slave_a at 0, and Q stores 1. A pulse
       centred 50 ps before the edge is caught by copies a and b. The delay
       element took 158 ps rising and 168 ps falling there, less than the
       pulse and one copy's capture window. Neither signoff corner showed it.
     - high
     - The lock gains the corner ``fast_1p32V_m40C``, where Liberty, logic,
       arcs and every spec row but the strike rows run. fidra_dly_1 is
       re-sized at the fast corner, and the D-pulse bench goes past 150 ps
       to the first width that fails.
     - ``spec:dtmr_dpulse`` at all three corners, and the failing case as a
       D-pulse case in ``tests/cases/``.
     - Exists. The ``dpulse_dtmr`` bench on the first drawing's extracted
       fidra_dtmr_1 (commit 2eee763) at the fast corner gave 120 ps, and
       ``tests/test_dpulse.py`` runs it on that drawing's schematic
       (``tests/cases/dpulse/fidra_dtmr_1.spice``), which must give less
       than 150 ps and gives 120 ps. In the CI run of commit f490571 the
       re-sized cell gave 234.38 ps at the fast corner and 300 ps, the
       bench's end, at the typical and slow corners.
   * - R25
     - In a block of 70 instances with 16 fidra_dtmr_1, routing ends with no
       violation, but 27 of 29 (60 % utilisation) and 53 of 55 (80 %)
       intermediate violations are Metal2 spacing or shorts at D and CLK. D
       is boxed in by its own Metal2 stub, the CLK bar on track 5 and copy
       c's slave wire on track 7, so every route lands at one via place on
       track 8. CLK lies between D's Metal2 and its own bar and must stack
       straight to Metal3. The LEF lists the pins' own Metal2 as
       obstructions.
     - medium
     - A pin's own Metal2 is part of the pin in the LEF, and every pin keeps
       at least two Via1 places from which Metal2 can leave on its track.
     - The routed block of the project with no more than a few intermediate
       violations at any one pin, and ``fidra.access`` counting the places
       from which Metal2 can leave, with a case of a pin boxed in on both
       sides.
     - Half exists. The LEF writer puts into a signal pin the Metal1 and
       Metal2 that its labelled pieces reach through Via1, within their
       sites and one site on each side (R34).
       ``python -m fidra.access`` counts a pin's exits, the via places from
       which a Metal2 wire runs on its track to the cell's top or bottom
       edge, and fails a pin with fewer than two. ``tests/test_access.py``
       has a pin boxed in above and below, which fails, one with two exits,
       and one whose own Metal2 crosses its column, which pass. The
       committed LEFs of commit 2e3d8c7 give D 7 exits, CLK 2 and Q 2 on
       fidra_dtmr_1, and at least 2 on every pin of the other cells, whose
       single-place pins (A of fidra_dly_1 and fidra_celem_1, B of
       fidra_celem_1, C of fidra_maj3_1) were redrawn too. The routed block
       is not built (``brief:part:block_sr8``), so the intermediate
       violations were not counted again.
   * - R26
     - Seven of eighteen fresh mutations of the project's own checks pass
       every test. A Liberty with a doubled pin is read, ``spice.run``
       with no ngspice returns an empty log, ``level_at`` reads without
       interpolation, tau's stall limit sits at 80 % instead of 90 %, the
       window's 10 % limit is strict, the hold stimulus moves D before CLK
       falls, and ngspice gets one attempt instead of three.
     - medium
     - Each is a missing case: a doubled pin, an empty PATH, a reading
       between two samples, a stall at 85 %, a level exactly at the limit,
       the hold stimulus's timeline, a stubbed first attempt that stalls.
     - Those seven cases, each failing on its mutation.
     - Exists. ``test_a_pin_stated_twice_fails`` (``tests/test_liberty.py``),
       ``test_ngspice_missing_from_path_fails_the_run``
       (``tests/test_skew.py``),
       ``test_a_level_halfway_between_two_samples_is_their_mean``
       (``tests/test_common.py``),
       ``test_y_stalling_at_85_percent_of_the_rail_fails``
       (``tests/test_tau.py``),
       ``test_a_copy_exactly_10_percent_off_its_rail_is_right``
       (``tests/test_window.py``),
       ``test_hold_sets_d_old_half_a_pause_after_clk_falls_and_moves_it_back_offset_after_clk_rises``
       (``tests/test_constraints.py``) and
       ``test_a_point_that_stalls_is_run_again_with_a_shorter_step``
       (``tests/test_char.py``). Each was run on a copy with its mutation
       applied and failed there, and passes on the code as it is. None of
       the seven found a fault in the code.
   * - R27
     - The README's bench commands (``python -m fidra.bench.tau
       fidra_dly_1`` and the others) exit 1 on their own, because they
       expect signoff's environment, and nothing says so.
     - low
     - Each bench runs on its own with the cell's extracted netlist and a
       named corner, and the README shows that command.
     - A test that runs one bench outside signoff at the typical corner.
     - Exists. Each bench takes ``--corner`` with a corner of the locked
       specification and then finds the extracted netlist, writes the
       corner's header and takes its supply and Liberty. Signoff's
       environment wins where it is set. ``tests/test_alone.py`` runs the
       tau bench on its own and through ``signoff sim`` at the typical
       corner and compares the printed figures, which agree to the last
       digit.
   * - R28
     - Elements of 200 ps at the fast corner leave a 150 ps pulse about
       13 ps of offsets at which two copies catch it, given a 50 ps capture
       window and a fall-to-rise skew of about 13 ps. Offsets in 20 ps steps
       pass or fail by where the grid falls.
     - high
     - The element is sized against the bench, not against tau: the first
       failing width at the fast corner is at least 180 ps, and its rise and
       fall are balanced. The bench slides every width in 5 ps steps around
       the midpoints between neighbouring copies' sampling times.
     - ``spec:dtmr_dpulse`` at the fast corner with 180 ps or more, and a
       bench case with a failing span under 20 ps that the midpoint steps
       find.
     - Exists. fidra_dly_1's second and third stages have 0.5 um gates. In
       the CI run of commit f490571 its A to Y delay at the fast corner was
       274.29 ps rising and 266.67 ps falling (``dly_tau``), and
       ``spec:dtmr_dpulse`` gave 234.38 ps there. A copy samples D between the clock edge and the
       fall of its inverted clock, so the bench takes each midpoint at both
       ends of that span and steps 20 ps past both. At the fast corner the
       failing pulses of 239 to 263 ps in that run lay between the two
       midpoints of each pair of copies. ``tests/test_dpulse.py`` has a
       13 ps failing span between two sweep offsets, which only the
       midpoint steps find.
   * - R29
     - fidra_ddmr_1 and fidra_ed2mr_1 feed master b through one element,
       the a-b geometry of R24. With a 158 ps element a 150 ps pulse 50 ps
       before the edge reaches both masters, the C-element passes it and Q
       flips. fidra_setf_1 on that element keeps 8 ps of margin.
     - high
     - fidra_dly_1 itself is sized at the fast corner, and every flip-flop
       and the SET filter use it.
     - ``spec:*_dpulse`` and ``spec:setf_filter`` at the fast corner.
     - Half exists. fidra_dly_1 is re-sized, its least delay at the fast
       corner was 266.67 ps in the CI run of commit f490571, and
       fidra_dtmr_1 is built on it. fidra_ddmr_1,
       fidra_ed2mr_1 and fidra_setf_1 are not drawn
       (``brief:cell:fidra_ddmr_1``, ``brief:cell:fidra_ed2mr_1``,
       ``brief:cell:fidra_setf_1``).
   * - R30
     - The characteriser waited a fixed 1 ns after a D move for D to reach
       copy c. With elements of about 560 ps at the slow corner copy c needs
       about 1.2 ns, every hold and pulse-width probe fails at both ends of
       its bracket, the search widens twice and ``make`` stops. The window
       bench uses the same stimulus.
     - high
     - The cell's YAML states the chain's slow-corner delay
       (``chain_ps``). The characteriser and the window bench wait 1.1 times
       that and 0.3 ns after each D move, and the setup brackets are centred
       on the chain's delay measured at each corner. A run first measures
       the chain at every corner and refuses one more than 1.1 times slower
       than stated.
     - A characteriser test with a chain 30 % slower than the YAML states,
       which must fail clearly, and one at the stated delay, which must
       pass.
     - Exists. ``tests/test_chain.py`` runs the chain of the extracted
       fidra_dtmr_1 at the slow corner with its stated 1225 ps, which
       passes, and stated 30 % faster than it is, which fails with the
       measured and stated delays in the message. It also compares the
       measured delay with a plain deck of ngspice measures. fidra_dtmr_1
       waits 1.65 ns after each D move. The second via place on each delay
       element's A pad (R25) made the chain 1221 ps at the slow corner in
       the CI run of commit 2e3d8c7, past the 1215 ps stated then, and this
       test failed there. The YAML now states 1225 ps.
   * - R31
     - Three corners make the first release's characterisation about 610 s
       on 8 cores by scaling, and fidra_ed2mr_1 and fidra_ddmr_1 add
       searches of the same kind with every copy probed, 20 to 24 min in
       all against the plan's 12. A D-pulse sweep of every width in 20 ps
       steps up to the first failure is about 7,000 points (110 CPU-min),
       which takes signoff to 35 to 40 min and CI to 60 to 69 min.
     - high
     - D-pulse offsets only around the midpoints, and widths past 150 ps
       found by bisection. The characteriser gets fewer and shorter
       constraint simulations before fidra_ed2mr_1 and fidra_ddmr_1 are
       characterised in CI, and every budget is measured again with three
       corners.
     - The wall time of ``make`` and of ``.ci/run`` on 8 cores with three
       corners, in the README.
     - Half exists. The D-pulse bench tries the midpoint offsets and one
       sweep of 150 ps pulses, and bisects past 150 ps: 578, 748 and 846
       pulses at the typical, slow and fast corners in the CI run of commit
       f490571. ``.ci/run`` on a fresh clone of that commit took 1182 s on
       8 cores, of which the characterisation took 555 s, within the plan's
       45 and 12 min. On d57ec49 they took 1343 s and 693 s. The
       faster constraint searches are not written, so fidra_ed2mr_1 and
       fidra_ddmr_1 would put the characterisation over its budget. No
       2-core figure was measured with three corners.
   * - R32
     - fidra_dtmr_1 on 054540c: D's junction at copy a's input transmission
       gate is 1.705 um from copy c's ``clockp_c`` junction. D is a shared
       net, so the QA script never measured it.
     - high
     - Node spacing is measured between junctions of different groups, and
       a junction on a shared net takes the groups of the nets across the
       devices it serves. fidra_dtmr_1 has a gap of four sites between
       copies a and c instead of three.
     - ``make qa`` on fidra_dtmr_1, and the drawn cases ``shared_1p9``
       (flagged) and ``shared_2p1`` (passes) of
       ``test_drawn_junctions_are_measured_by_the_rule``.
     - Exists
   * - R33
     - On 054540c, ``make qa`` measured no node spacing on a flip-flop whose
       YAML says ``copies: {}`` and reported it clean. A cell drawn without
       NWell gave no finding.
     - medium
     - A cell with a clock pin lists at least two groups, and a cell
       without NWell is a finding.
     - ``test_a_flip_flop_yaml_without_copies_is_a_finding``,
       ``test_a_drawn_cell_without_nwell_is_a_finding``
     - Exists
   * - R34
     - With D's Metal2 bus across the whole cell in its pin, OpenROAD's pin
       access of a block with 16 fidra_dtmr_1 took 190 to 320 s instead of
       4 s.
     - medium
     - A pin holds the metal its labelled pieces reach within their sites
       and one site on each side. The rest of its wiring is an obstruction.
     - The sr8 block's pin access time in ``make block``'s log, and
       ``fidra.access`` finding two exits per pin. The case
       ``tests/cases/pin_access/chain.tcl`` and the column cases of
       ``tests/test_lef.py`` stand in until the block is routed.
     - Half
   * - R35
     - Three mutations of our checks passed every test: the QA summary
       dropping the ptap strip, the kit report failing on a list with no
       flip-flop, and decks with a maximum step 1000 times too small.
     - low
     - Each is a missing case.
     - ``test_the_summary_gives_both_strips``,
       ``test_a_kit_report_without_a_flip_flop_lists_the_cell_and_no_flip_flop``,
       ``test_the_deck_steps_10_ps_at_most_and_cuts_the_step_on_each_attempt``,
       ``test_the_deck_steps_5_ps_at_most``
     - Exists
   * - R36
     - fidra_ed2mr_1 or fidra_ddmr_1 with the output C-element's ``store``
       junction 0.5 um from slave_a's drain. A rule of copies alone
       measures no net of the output C-element.
     - high
     - The output C-element with its keeper is a group of its own.
     - ``make qa`` on both cells, and a QA case with the output C-element
       1.9 um from a slave.
     - Open until both cells are drawn (``brief:cell:fidra_ed2mr_1``,
       ``brief:cell:fidra_ddmr_1``)
   * - R37
     - fidra_ed2mr_1 with C-element a's storage junction 0.5 um from D's
       junction at master a, D opposite, struck just before CLK rises.
     - high
     - Each master, each slave with the C-element that feeds only it, and
       the output C-element are groups of their own.
     - ``make qa`` on fidra_ed2mr_1, and a QA case with a C-element 1.9 um
       from its own master's input.
     - Open until fidra_ed2mr_1 is drawn (``brief:cell:fidra_ed2mr_1``)
   * - R38
     - The two junctions of one transmission gate between two groups stand
       one gate length apart, which no layout can fix, and two pieces of one
       net would be measured against each other.
     - medium
     - The two sides of one device, and junctions of one net, are never
       measured against each other.
     - The drawn cases ``transmission_gate`` and ``two_pieces``, and the
       kit report's closest master and slave pair.
     - Exists
   * - R39
     - A rail junction would take the group of the device across it, so a
       VSS diffusion shared by two copies would be in two groups at 0 um.
     - low
     - Junctions on VDD and VSS, and tap and well Activ, belong to no group.
     - The drawn case ``shared_vss``, and
       ``test_a_rail_junction_belongs_to_no_group``.
     - Exists

One point was read and left as it is. The output node of a _1 cell (Q of
fidra_dtmr_1, Y of the voter) cannot be held by any _1 driver against a
100 fC strike. We judge these nodes by the width of their pulse against
tau_min, so a narrow pulse passes, and a keeper-held or long-channel output
whose pulse is wider is a listed miss.
