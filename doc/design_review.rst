Design review
=============

The plan, "FIDRA architecture", was given with the specification to three
reviewers who had no part in it. Each hunted one kind of failure across the
whole design (ordinary operation, limits and errors, and budgets), worked
concrete cases through it and reported only faults it could show. Ten distinct
faults came back, several of them found by two or three reviewers. They are
set out in "FIDRA design review of the plan", and the plan was fixed for each.

The table keeps one row for each fault, R1 to R10. Each row names the test or
run that must cover its fix and says whether that test or run exists yet. At
present the project has the template, the rule tables ``rules/sg13g2.yaml`` and
``rules/fidra.yaml`` checked by ``python -m fidra.rules``, and four drawn cells
(fidra_maj3_1, fidra_celem_1, fidra_fill_1 and fidra_fill_2). Each of the four
passes signoff's drc, abutment, lvs, pex, lef and original checks, alone and
abutted in flipped rows. Where a row is open, its status names the part of the
plan that brings the test. Eq. (1) is the strike current of "An Area/Delay
Efficient Dual-Modular Flip-Flop with Higher SEU/SET Immunity" (Section 3.1).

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
     - The ``window`` bench rows at both corners, and a unit test that a
       bisection on Q alone gives fidra_dtmr_1 a smaller setup than the
       per-copy one.
     - Open. Both come with the sequential characterisation and the
       ``window`` bench (issue 3 of 5).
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
     - Open. It comes with the strike bench in a later issue ("FIDRA
       architecture", section "Strike bench").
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
     - Open. It comes with the strike bench in a later issue ("FIDRA
       architecture", section "Strike bench").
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
       bench in a later issue ("FIDRA architecture", section "Strike
       bench").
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
     - Half exists. The top stack is covered now by signoff's drc and
       abutment checks on every drawn cell. The ``make qa`` half is open and
       comes with the hardening QA script (issue 4 of 5).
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
       (issue 5 of 5).
   * - R8
     - This machine sets PDK=sky130A. The kit's ``.spiceinit`` copied into a
       run folder then loads the OSDI models from the sky130A tree, fails,
       and ngspice goes on without PSP models.
     - high
     - Every run sets PDK=ihp-sg13g2 and writes its own ``.spiceinit``. A run
       whose log says that an OSDI library could not be loaded fails.
     - A test that runs one characterisation point with PDK=sky130A in the
       environment and gets the same delay.
     - Open. It comes with the characteriser (issue 2 of 5).
   * - R9
     - The kit's sg13g2_dfrbp_1 labels only its ports, so a QA script that
       names nets from labels cannot find its storage nodes. Our own cells
       would need a label on every storage net.
     - medium
     - The QA script names nets by matching the layout's netlist against the
       CDL with ``NetlistComparer``.
     - ``make qa-kit`` reporting the master and slave nodes of
       sg13g2_dfrbp_1 by their CDL names.
     - Open. It comes with the QA script (issue 4 of 5).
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
     - Open. It comes with the characteriser (issue 2 of 5) and the CI
       budget measurements (issue 3 of 5), and the figures go in the
       README's budget table.

One point was read and left as it is. The output node of a _1 cell (Q of
fidra_dtmr_1, Y of the voter) cannot be held by any _1 driver against a
100 fC strike. We judge these nodes by the width of their pulse against
tau_min, so a narrow pulse passes, and a keeper-held or long-channel output
whose pulse is wider is a listed miss.
