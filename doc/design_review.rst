Design review
=============

The table holds the faults found in reviews of the plan, "FIDRA
architecture", R1 to R10 in "FIDRA design review of the plan" and R11 to R39
in later readings. The figures of each fix, with the runs that made them, are
in the README or in the cell notes.

.. csv-table::
   :header: "#", "Failing case", "Severity", "Fix", "Test or signoff check that covers it", "Status"
   :widths: 4, 28, 6, 28, 28, 6

   R1,"Bisected on Q alone, the setup of fidra_dtmr_1 is copy b's tau + ts, as the voter masks copy c. Meeting it leaves c stale, and one strike flips Q.",high,"Setup and hold are bisected with every copy probed and listed under ``[models] differs``. The window bench checks every copy at the Liberty values, and the late copy wrong 30 % short.","``tests/test_constraints.py::test_a_setup_judged_on_q_alone_is_shorter_than_one_judged_on_every_copy``, ``spec:dtmr_window_held``, ``spec:dtmr_window_tight``",covered
   R2,"Counting any wrong stored node as a flip fails fidra_dtmr_1 on 21 of about 47 nodes (55 % against 90 %), before any voter fault is planted.",high,"A strike records a local flip for Qcrit and invariant (a), a cell flip when Q or Y is wrong longer than tau_min or after the next edge, and masked ``copy_upsets``.","``spec:dtmr_strike_pass`` at 90 % or more, and the voter fault failing it (``brief:part:strike_bench``)",open
   R3,"fidra_ed2mr_1 with Q = D = 0 and CLK low looks hardened against 100 fC on a clock net, but with D = 1 it loads 1 early.",high,"Strike states include D opposite to the stored value in both clock phases, and the full sweep moves the strike time across each clock edge in five steps.","A strike case in ``tests/cases/`` on a clock net with D opposite, which shows the early load of an unhardened latch (``brief:part:strike_bench``)",open
   R4,"A 100 fC strike on Y of the DDMR C-element, both masters at 1, fades in about 130 ps as the open slaves follow, so a correct DDMR fails its row.",high,"The strike lands 50 to 100 ps before the slaves close, and the end states are judged.","``spec:ddmr_cstrike`` at both corners, and the merged C-element fault (``brief:fault:ed2mr_merged_celem``) failing ``spec:ed2mr_cstrike``",open
   R5,"Taking guard_enclosure (0.31 um) as the NWell's enclosure of the ntap1 strip puts the NWell top at 4.80 um, 0.48 um from the mirrored row's well, under NW.b.",medium,"The strip's NWell enclosure is the kit's NW.e (0.24 um), which puts the NWell top at 4.73 um. guard_enclosure is the strip's distance to its own well's MOS Activ.","signoff's ``drc`` and ``abutment`` on every cell, and ``make qa``",covered
   R6,"A strip and an NWell of the same full cell width end together, and the deck reports NW.e errors on a cell alone.",high,"The NWell overhangs both cell sides by 0.24 um, as the kit's cells do.","signoff's ``drc`` on each cell alone, and ``abutment`` in flipped rows",covered
   R7,"A first release without fill leaves two-site gaps in a row, whose NWells stand 0.48 um apart, below NW.b, so the routed block fails DRC.",medium,"fidra_fill_1 and fidra_fill_2 join the first release, and the block is always filled. The flow fills every gap of the sr8 block.","signoff's ``drc`` and ``abutment`` on both fill cells, ``routed`` on the sr8 block, and ``make qa`` on the block (wells of neighbouring rows 0.62 um apart)",covered
   R8,"This machine sets PDK=sky130A, so the kit's ``.spiceinit`` copied into a run folder loads no OSDI models, and ngspice goes on without PSP models.",high,"Every run sets PDK=ihp-sg13g2 and writes its own ``.spiceinit``, and a run whose log says an OSDI library could not be loaded fails.","``tests/test_char.py::test_another_pdk_in_the_environment_gives_the_same_point``, ``tests/test_skew.py::test_another_pdk_in_the_environment_gives_the_same_delays``, ``tests/test_skew.py::test_a_log_that_lost_its_osdi_models_fails``",covered
   R9,"sg13g2_dfrbp_1 labels only its ports, so a QA script that names nets from labels cannot find its storage nodes, and our cells would need a label on each.",medium,The QA script names nets by matching the layout's netlist against the CDL with ``NetlistComparer``.,"``tests/test_qa.py::test_the_kit_flip_flop_names_its_master_and_slave_by_the_cdl``, ``tests/test_qa.py::test_the_kit_report_is_the_committed_one``",covered
   R10,"About 7,400 strike transients (4 states, 3 T, 2 shapes, 2 charges), 10-step bisections and the kit flip-flop on every landing push CI on 2 cores past 120 min.",high,"Signoff strikes with Eq. (1) of ""An Area/Delay Efficient Dual-Modular Flip-Flop with Higher SEU/SET Immunity"" (Section 3.1) alone, at T = 10 and 30 ps. Bisections take 7 steps, and ``make compare`` takes sg13g2_dfrbp_1.","Wall times in the README (section ""Budgets""). The strike bench, ``make compare`` and a 2-core time at three corners are open (``brief:part:strike_bench``, ``brief:part:comparison_dfrbp_1``).",partial
   R11,"With copy c's chain fed from b's delayed net, one 100 fC strike there holds both late inputs low until an edge stores 0 in copies b and c.",high,"Copy b has its own delay element and copy c its own chain of two, and the chains share no net but D. fidra_dtmr_1 is drawn so.","A strike on b's delayed net in the strike bench of fidra_dtmr_1, with no cell flip, which is open (``brief:part:strike_bench``)",partial
   R12,"Strikes only in four static states miss nodes that flip Q only when struck just before the edge, so a true 85 % reads 93 %.",high,"Signoff also strikes 60 ps before, at and 20 ps after the edge (T = 30 ps, D opposite), each 0.95 Qcrit strike at the state and time of its Qcrit.","The strike rows of every flip-flop at both corners, and a case in ``tests/cases/`` of a node that flips Q only before the edge (``brief:part:strike_bench``)",open
   R13,"No bench pulses D, so elements that pass ``dly_tau`` but rise in 150 ps and fall in 190 ps let copies b and c store a 140 ps pulse.",high,"A D-pulse bench for every flip-flop puts pulses of both polarities across every copy's sampling time at every corner, and the ``*_dpulse`` rows ask for 150 ps.",``spec:dtmr_dpulse`` at all three corners. ``spec:ed2mr_dpulse`` and ``spec:ddmr_dpulse`` are open until their cells are drawn.,partial
   R14,"tau_min taken at the Liberty's middle load is near 300 ps, so a 250 ps pulse on Q passes, while the next DTMR stage has about 160 ps between copies.",high,"tau_min is 150 ps, fixed in ``rules/fidra.yaml`` and guaranteed by the D-pulse rows. ``dly_tau`` is taken at 50 ps and 5 fF.","``rules/fidra.yaml`` holds tau_min, which the D-pulse bench reads for its widths, and ``spec:dly_tau`` passes. The strike bench reading tau_min, and a unit test in which a Q pulse just wider is a cell flip, are open (``brief:part:strike_bench``).",partial
   R15,"With node_spacing held only between storage nodes, the inverted clocks of copies a and b lie 0.3 um apart, and one particle makes two copies load D early.",high,"Each redundant cell lists its nets by copy in its YAML (``copies``), clock, delay and both storage polarities included, and node_spacing holds between nets of different copies.","``make qa``, ``tests/test_qa.py::test_the_least_spacing_of_the_flip_flop_agrees_with_a_hand_calculation``, and signoff's ``faults`` catching ``masters_too_close``",covered
   R16,"The first fidra_celem_1 held Y with an NMOS feedback device against two series PMOS, and at fs, -40 C and 1.04 V a rising Y stuck, drawing about 60 uA.",high,"Stacks drive an inner node ``store``, held by a gated keeper that the completing input turns off, an output inverter drives Y, and ``celem_skew`` allows 600 ps.","``spec:celem_skew`` at every corner, at -40 and 125 C",covered
   R17,"With Y driven by an output stage, a keeper bench that kicks Y sees the stage restore Y within picoseconds, so an open keeper passes.",high,The keeper bench kicks the inner storage node that the cell's YAML names (``storage: store``) with 1 fC while A and B disagree.,"``spec:celem_keeper``, signoff's ``faults`` catching ``keeper_open``, and ``tests/test_keeper.py::test_the_bench_tells_an_open_keeper_from_a_working_one``",covered
   R18,"A node before a delay element is most sensitive about 210 ps before the edge, where about 8 fC upsets it against 18 fC mid-phase, so Qcrit reads too high.",high,"``make strike`` steps the strike time through the whole cycle in 20 ps, and signoff strikes at 0.95 Qcrit at the recorded time.","``spec:*_below_qcrit`` on a ``strike.csv`` of the full sweep, and a case in ``tests/cases/`` with a node before a delay (``brief:part:strike_bench``, ``brief:invariant:qcrit``)",open
   R19,"Strikes across the edge at 50 a node and corner and D pulses on a 10 ps grid cost about 337 CPU-min, taking CI to about 72 min on 8 cores.",high,"24 strikes a node and corner, five D-pulse widths around each sampling midpoint, the voter fault judged on the copy-masking row, and ``minutes`` set on long benches.","The D-pulse bench's time and the CI time in the README (section ""Budgets""). The strike run is open (``brief:part:strike_bench``).",partial
   R20,"The master-to-slave C-elements of fidra_ed2mr_1 count as shared nets, so two drawn 0.5 um apart leave both slaves wrong and the QA script reports nothing.",medium,"Each such C-element belongs to the copy of the slave it feeds, and only the output C-element is shared. The QA script then judges it with that copy.","``make qa`` on fidra_ed2mr_1, and a QA case with the two C-elements 1.9 um apart that is flagged (``brief:cell:fidra_ed2mr_1``)",open
   R21,"tau_min taken as the least filtered D-pulse width over every flip-flop and corner cannot be had inside one bench run, and is undefined in a fault run.",medium,"tau_min is 150 ps, fixed in ``rules/fidra.yaml``, and the D-pulse rows guarantee it.",``spec:dtmr_dpulse``. The other ``*_dpulse`` rows and the unit test of a Q pulse just wider than tau_min are open (``brief:part:strike_bench``).,partial
   R22,"1 fC leaves an open keeper 4 to 6 points under the 90 % limit, and an input edge before the kick pushes ``store`` past its rail, so it passes.",medium,"The keeper bench sets the stored value with ``.ic`` and holds A and B still. A larger charge would give margin, but the row is locked.","``spec:celem_keeper`` at every corner, and signoff's ``faults`` catching ``keeper_open``",covered
   R23,"ngspice 45 stops a transient with ""timestep too small"" at some PWL breakpoints, as at one point of fidra_celem_1 at each corner in the first full run.",medium,"The characteriser marks each point in the log and runs a stopped point again with a maximum step 0.4 times as long, three times in all, then fails.","``tests/test_char.py::test_only_the_stalled_point_is_run_again``, ``tests/test_char.py::test_a_point_that_stalls_is_run_again_with_a_shorter_step``",covered
   R24,"At ff, -40 C and 1.32 V, which signoff did not run, copies b and c store a 150 ps D pulse from 4.225 to 4.375 ns, CLK rising at 4.5 ns.",high,"The lock gains ``fast_1p32V_m40C``, fidra_dly_1 is re-sized there, and the D-pulse bench goes past 150 ps to the first width that fails.","``spec:dtmr_dpulse`` at all three corners, and ``tests/test_dpulse.py::test_the_first_drawing_filters_less_than_150_ps_at_the_fast_corner``",covered
   R25,"In a routed block with 16 fidra_dtmr_1, almost every intermediate violation is Metal2 spacing or a short at D and CLK, where every route lands at one via place.",medium,"A pin's own Metal2 is part of its LEF pin, and every pin keeps two Via1 places from which Metal2 leaves on its track. The sr8 block routes with no intermediate violation, on eight flip-flops, not sixteen.","``tests/test_access.py::test_every_signal_pin_has_two_exits``, ``tests/test_access.py::test_a_pin_boxed_in_above_and_below_fails``, and the sr8 block's detailed routing in ``make block``, with no intermediate violation at 60 % utilisation",covered
   R26,"Seven of eighteen fresh mutations of our checks passed every test, among them a Liberty pin stated twice, ngspice missing from PATH and a strict 10 % window limit.",medium,"Each mutation gets its missing case, which fails on the mutation.","``tests/test_liberty.py::test_a_pin_stated_twice_fails``, ``tests/test_skew.py::test_ngspice_missing_from_path_fails_the_run``, ``tests/test_reading.py::test_a_level_halfway_between_two_samples_is_their_mean``, ``tests/test_tau.py::test_y_stalling_at_85_percent_of_the_rail_fails``, ``tests/test_window.py::test_a_copy_exactly_10_percent_off_its_rail_is_right``, ``tests/test_constraints.py::test_hold_sets_d_old_half_a_pause_after_clk_falls_and_moves_it_back_offset_after_clk_rises``, ``tests/test_char.py::test_a_point_that_stalls_is_run_again_with_a_shorter_step``",covered
   R27,"The README's bench commands exit 1 on their own, because they expect signoff's environment, and nothing says so.",low,"Each bench runs on its own with the cell's extracted netlist and a named ``--corner``, and the README shows that command.",``tests/test_alone.py::test_the_bench_alone_gives_the_figures_of_signoff``,covered
   R28,"Elements of 200 ps at the fast corner leave a 150 ps pulse about 13 ps of offsets where two copies catch it, which 20 ps offset steps can miss.",high,"The element is sized for a first failing width of 180 ps or more at the fast corner, and the bench slides each width in 5 ps steps around the midpoints.","``spec:dtmr_dpulse`` at the fast corner, and ``tests/test_dpulse.py::test_a_failing_span_narrower_than_the_sweep_step_is_found_by_the_midpoint_steps``",covered
   R29,"fidra_ddmr_1 and fidra_ed2mr_1 feed master b through one element, so with a 158 ps element a 150 ps pulse 50 ps before the edge reaches both masters and flips Q.",high,"fidra_dly_1 itself is sized at the fast corner, and every flip-flop and the SET filter use it. fidra_dtmr_1 is built on it.","``spec:dly_tau`` and ``spec:dtmr_dpulse``. ``spec:ed2mr_dpulse``, ``spec:ddmr_dpulse`` and ``spec:setf_filter`` are open until their cells are drawn.",partial
   R30,"The characteriser waited a fixed 1 ns after a D move, but copy c needs about 1.2 ns at the slow corner, so probes fail and ``make`` stops.",high,"The YAML states the chain's slow-corner delay (``chain_ps``). Runs wait 1.1 times that and 0.3 ns, and refuse a chain more than 1.1 times slower.","``tests/test_chain.py::test_the_stated_chain_passes_at_the_slow_corner``, ``tests/test_chain.py::test_a_chain_30_percent_slower_than_stated_fails_clearly``",covered
   R31,"Three corners with fidra_ed2mr_1 and fidra_ddmr_1 take the characterisation to 20 to 24 min against the plan's 12, and a full D-pulse sweep takes CI to 60 to 69 min.",high,"D pulses only around the midpoints, widths past 150 ps by bisection, and faster constraint searches before fidra_ed2mr_1 and fidra_ddmr_1. The faster searches are not written.","Wall times of the characterisation and of ``.ci/run`` at three corners in the README (section ""Budgets""). The 2-core time is not measured.",partial
   R32,"On 054540c, D's junction at copy a's input gate stood 1.705 um from copy c's ``clockp_c``. D is a shared net, so the QA script never measured it.",high,"Node spacing holds between junctions of different groups, a shared-net junction taking the groups across its devices. fidra_dtmr_1 has four sites between copies a and c.","``make qa``, and ``tests/test_qa.py::test_drawn_junctions_are_measured_by_the_rule`` with ``shared_1p9`` flagged and ``shared_2p1`` passing",covered
   R33,"On 054540c, ``make qa`` measured no node spacing on a flip-flop whose YAML says ``copies: {}`` and reported it clean. A cell without NWell gave no finding.",medium,"A cell with a clock pin lists at least two groups, and a cell without NWell is a finding.","``tests/test_qa.py::test_a_flip_flop_yaml_without_copies_is_a_finding``, ``tests/test_qa.py::test_a_drawn_cell_without_nwell_is_a_finding``",covered
   R34,"With D's Metal2 bus across the whole cell in its pin, OpenROAD's pin access of a block with 16 fidra_dtmr_1 took 190 to 320 s instead of 4 s.",medium,A pin holds the metal its labelled pieces reach within their sites and one site on each side. The rest of its wiring is an obstruction.,"``tests/test_access.py::test_openroad_finds_an_access_point_on_every_pin_of_the_flip_flop_case``, ``tests/test_lef.py::test_a_pin_in_the_middle_keeps_a_site_on_each_side``. ``make block`` prints the sr8 block's pin access time.",covered
   R35,"Three mutations passed every test, a QA summary without the ptap strip, a kit report failing without a flip-flop, and decks with maximum steps 1000 times too small.",low,Each is a missing case.,"``tests/test_qa.py::test_the_summary_gives_both_strips``, ``tests/test_qa.py::test_a_kit_report_without_a_flip_flop_lists_the_cell_and_no_flip_flop``, ``tests/test_constraints.py::test_the_deck_steps_10_ps_at_most_and_cuts_the_step_on_each_attempt``, ``tests/test_skew.py::test_the_deck_steps_5_ps_at_most``",covered
   R36,"In fidra_ed2mr_1 or fidra_ddmr_1 the output C-element's ``store`` junction can stand 0.5 um from slave_a's drain, and a rule of copies alone measures no output C-element net.",high,The output C-element with its keeper is a group of its own.,"``make qa`` on both cells, and a QA case with the output C-element 1.9 um from a slave (``brief:cell:fidra_ed2mr_1``, ``brief:cell:fidra_ddmr_1``)",open
   R37,"fidra_ed2mr_1 with C-element a's storage junction 0.5 um from D's junction at master a, D opposite, struck just before CLK rises.",high,"Each master, each slave with the C-element that feeds only it, and the output C-element are groups of their own.","``make qa`` on fidra_ed2mr_1, and a QA case with a C-element 1.9 um from its own master's input (``brief:cell:fidra_ed2mr_1``)",open
   R38,"The two junctions of one transmission gate between two groups stand one gate length apart, which no layout can fix, and two pieces of one net would be measured against each other.",medium,"The two sides of one device, and junctions of one net, are never measured against each other.","``tests/test_qa.py::test_drawn_junctions_are_measured_by_the_rule`` with ``transmission_gate`` and ``two_pieces``, and ``tests/test_qa.py::test_the_kit_report_is_the_committed_one`` for the kit's closest pair",covered
   R39,"A rail junction would take the group of the device across it, so a VSS diffusion shared by two copies would be in two groups at 0 um.",low,"Junctions on VDD and VSS, and tap and well Activ, belong to no group.","``tests/test_qa.py::test_drawn_junctions_are_measured_by_the_rule`` with ``shared_vss``, and ``tests/test_qa.py::test_a_rail_junction_belongs_to_no_group``",covered
