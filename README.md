# FIDRA

FIDRA (Filtered, Delayed and Redundant Arrays) is a soft-error hardened standard-cell library for IHP SG13G2. Every cell has a hand-written CDL, its own layout generator on our 5.04 um template, a LEF written from the layout, NLDM Liberty at three corners from our own ngspice runs on the extracted cell, and a Verilog model whose delays come from that Liberty. The library is judged with the kit's decks through `signoff`. It is not signed off yet: the strike benches and the other flip-flops are still open.

The design review lists the faults found in reviews of the plan, "FIDRA architecture", as R1 to R39. The plan was given with the specification to three reviewers who had no part in it. Each hunted one kind of failure across the whole design (ordinary operation, limits and errors, and budgets), worked concrete cases through it and reported only faults it could show. Ten distinct faults came back, several of them found by two or three reviewers. They are R1 to R10, set out in "FIDRA design review of the plan", and the plan was fixed for each.

A second reading of the plan brought R11 to R15, found by reading and not simulated. A simulation of the first cells after extraction brought R16, and a reading of the fixes R17 to R21. Writing the keeper bench and the characteriser brought R22 and R23, both found in simulation. A simulation of the first release at corners that signoff did not run brought R24, and a reading of its fix R28 to R31. R25 to R27 came from the same review, from a routed block of our own cells, mutations of our own checks and a first run of the benches outside signoff. R32 to R39 came from a review of the hardening QA script and the redrawn pins.

## Set-up

On a fresh machine, from the project's root:

```
make
make test
```

`make` builds the Python 3.12 venv with uv, the rule table, every cell's GDS and the LEF abstracts, extracts the cells with devices (`signoff extract`), characterises them at the three corners of the locked specification and writes the Verilog models. The venv's packages (gdsfactory, gplugins, ihp-gdsfactory, pytest, PyYAML and their dependencies) are downloaded from the Python package registry, so the first `make` needs that registry. `make test` runs the hardening QA script on every cell (`make qa`), then pytest and then `signoff run signoff/fidra.toml`.

The project needs these tools on the machine: `signoff`, the sign-off command; KLayout, Magic, Netgen and ngspice, which signoff drives and our benches use; Icarus Verilog (`iverilog`, `vvp`) and Yosys, which the tests of the Verilog models run; OpenROAD (`openroad`), which places and routes the sr8 block and runs the pin access case of fidra_dtmr_1; Python 3.12 (`python3.12`, or a pyenv install of 3.12) and `python3` with venv; and the kit in `$PDK_ROOT/ihp-sg13g2`. `make` installs uv into `build/tools` when it is not on PATH.

`signoff run` first compares the project's copy of the locked specification (`signoff/fidra.limits.toml`) with the locked original, and fails on a stale copy, so the copy is renewed from the lock before a run.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints. No release is cut while that list holds a row. Today the expected verdict is `SIGNOFF OPEN`: the checks spec and goals fail on parts that are not built (the other flip-flops and the strike benches), and each failure is covered by a row of `signoff/pending`.

## Cells

| cell | function | sites | area (um2) | views |
|---|---|---|---|---|
| fidra_maj3_1 | Y = AB + BC + CA, a mirror gate and an output inverter | 8 | 19.354 | CDL, YAML, layout, LEF, Liberty, Verilog |
| fidra_celem_1 | two-input C-element, gated keeper on an inner node, output inverter | 10 | 24.192 | CDL, YAML, layout, LEF, Liberty, Verilog, notes |
| fidra_dly_1 | Y = A delayed, a chain of four inverters of which the second and third have 0.5 um gates | 9 | 21.773 | CDL, YAML, layout, LEF, Liberty, Verilog |
| fidra_dtmr_1 | delayed-TMR flip-flop: three master-slave flip-flops take D, D after one delay element and D after two, and a majority voter drives Q | 84 | 203.21 | CDL, YAML, layout, LEF, Liberty, Verilog |
| fidra_fill_1 | fill, one site | 1 | 2.419 | CDL, YAML, layout, LEF, Liberty, Verilog |
| fidra_fill_2 | fill, two sites | 2 | 4.838 | CDL, YAML, layout, LEF, Liberty, Verilog |

The areas are the figures `CELL.area_um2` of `signoff run signoff/fidra.toml`. What signoff judges today:

| check | cells it covers | result |
|---|---|---|
| drc, lvs, pex, lef | all six | pass |
| abutment | all six, in every pair and flip, in rows that share rails | pass |
| original | the four cells with devices; cells with no device are not compared | pass |
| logic | the four cells with devices against their Verilog and Liberty at all three corners; the fill cells have no output | pass |
| liberty | the three Liberty files, read by OpenSTA and Yosys, against the other views, and the specify blocks against the tables | pass |
| arcs | every delay and slew table at one grid point and at its sharpest bends, pin capacitance, energy and leakage of the four cells at all three corners, and the pulse widths of fidra_dtmr_1 | pass; setup and hold are checked only for storing, as `[models] differs` says |
| rebuilt | the LEFs, the site LEF, `rules/sg13g2.yaml`, the three Liberty files and the Verilog models | pass |
| spec | `celem_skew`, `dly_tau`, `celem_keeper`, `dtmr_window_held`, `dtmr_window_tight` and `dtmr_dpulse` at all three corners | pass; the other 21 of the 27 rows are pending |
| goals | `dtmr_area_ratio`, 203.21 / 52.6176 = 3.86 against at most 6.0 | pass; the ED2MR and DDMR ratios are pending |
| faults | `keeper_open`, caught by `spec:celem_keeper`, and `masters_too_close`, caught by `make qa` | pass |
| routed | the sr8 block (section "Routed block"), with the four cells with devices and both fill cells | pass |

The other benches and the other cells of the plan are open and listed in `signoff/pending`.

fidra_celem_1 drives an inner storage node `store` with series stacks of A and B, and an output inverter wider than sg13g2_inv_1 drives Y from it. A gated keeper holds `store` while A and B differ. Its devices are in series with the opposite devices of A and B, so the input that completes the agreement also turns the keeper off, and no ratio has to hold at skewed corners. `store` and the keeper's `hold` cross between the rows on two short vertical Metal2 jumpers, the only Metal2 in the gates, which the LEF lists as obstructions. The cell's notes (`cells/fidra_celem_1/fidra_celem_1.rst`) give the sizing, the reasons and the first drawing's faults measured again on the new one.

## Flip-flop fidra_dtmr_1

fidra_dtmr_1 is the delayed-TMR flip-flop of "FIDRA architecture" (section "Circuits"). Three master-slave flip-flops, copies a, b and c, take D directly, D through one delay element and D through a chain of two. The chains share no net but D. Each copy has its own two clock inverters, a transmission-gate master and slave and clocked feedback inverters, 20 devices in all. The delay elements are drawn and sized as fidra_dly_1 (section "Delay element"), and the voter as fidra_maj3_1, a mirror gate and an output inverter that drives Q. The cell has 96 devices.

The generator places, from left to right, copy b's delay element and flip-flop, the voter, copy a's flip-flop, a gap of four sites, copy c's flip-flop and its two delay elements. The voter keeps copies a and b apart, and the gap copies a and c. node_spacing (2.0 um) holds between every two junctions of different copies, the YAML's `copies`, with D's junctions at each copy's input taken as that copy's (section "Hardening QA"). `make qa` on commit abba6f7 finds 2.185 um at the least, between D at copy a's input gate (`MNAMT` and `MPAMT`) and `clockp_c` at copy c's clock inverter (`MNCCP` and `MPCCP`), across the gap. With a gap of three sites the same pair stood 1.705 um apart, which the rule of the design review's R32 finds. `tests/test_qa.py` compares the figure with a hand calculation from the blocks' widths: D's junction ends at 22.425 um and copy c's Activ starts at 24.61 um.

D runs on a Metal2 line along most of the cell, and the clocks of each copy on short Metal2 buses. The LEF lists as part of each pin the Metal1 and Metal2 that it reaches within one site of its labelled Metal1, and the rest as obstructions, so a router crosses most of the cell on Metal3 and above.

The pins D, CLK and Q sit in the gap and at the voter's output, where their tracks can stay free of Metal2 (section "Template", the design review's R25). D is reached through its own Metal2 down to the cell's bottom edge and on track 8 upward. CLK reaches up to track 8, over copy c's slave wire on track 7, and spans two sites there. CLK's Metal2 steps up to track 6 one site inside the voter, so that Q's column is free above track 5.

Setup and hold are taken with every copy probed, as the design review's R1 asks. Copy c sees D two delay elements late and sets the setup, and copy a sets the hold. A bisection on Q alone would find copy b's setup instead, because the voter masks copy c: at the typical corner, D rising and the fastest slews, a separate run of the bisection of `tests/test_constraints.py` on the extracted cell of commit d57ec49 gave 335.7 ps on Q alone and 717.0 ps on every copy, where the Liberty of that commit states 717.7 ps. Signoff's arcs check would see no disturbance at Q 30 % short of the right setup, so `signoff/fidra.toml` lists setup and hold under `[models] differs` with that reason, and signoff checks only that the cell stores at them. The window bench checks the rest, copy by copy.

The figures below come from the committed `lib/fidra_*.lib` and from the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`, `sg13g2_stdcell_slow_1p08V_125C.lib` and `sg13g2_stdcell_fast_1p32V_m40C.lib`. CLK to Q is taken at a clock slew of 0.0966 ns and a load of 0.0234 pF, and setup, hold and pulse widths at 0.0186 ns on both pins, points that both grids hold. Setup and hold are given for D rising and falling. Our Liberty was written by `make`, and `.ci/run` on a fresh clone rebuilds it equal (section "Budgets" names that run).

| figure | fidra_dtmr_1 typ | sg13g2_dfrbp_1 typ | fidra_dtmr_1 slow | sg13g2_dfrbp_1 slow | fidra_dtmr_1 fast | sg13g2_dfrbp_1 fast |
|---|---|---|---|---|---|---|
| area (um2) | 203.21 | 52.6176 | 203.21 | 52.6176 | 203.21 | 52.6176 |
| CLK to Q rise / fall (ps) | 395.5 / 330.9 | 286.6 / 261.6 | 613.9 / 516.0 | 429.1 / 398.3 | 265.0 / 227.6 | 194.9 / 182.4 |
| setup, D rise / fall (ps) | 722.9 / 766.6 | 112.5 / 114.9 | 1160.4 / 1247.9 | 188.3 / 183.4 | 492.3 / 511.0 | 73.4 / 68.5 |
| hold, D rise / fall (ps) | 70.7 / 5.1 | -56.2 / -31.8 | 114.5 / 5.1 | -92.9 / -46.5 | 47.3 / 5.1 | -39.1 / -22.0 |
| least CLK pulse, high / low (ps) | 146.3 / 155.9 | 111.8 / 131.1 | 237.6 / 249.6 | 175.9 / 214.4 | 95.8 / 98.2 | 76.6 / 86.2 |
| D capacitance, CLK high (fF) | 11.81 | 1.55 | 11.77 | 1.46 | 11.87 | 1.65 |
| CLK capacitance (fF) | 8.30 | 2.80 | 8.18 | 2.61 | 8.52 | 3.02 |
| leakage, mean of the states (pW) | 1696.5 | 567.0 | 8035.5 | 2633.7 | 3833.9 | 1160.7 |
| least distance between junctions of two copies (um) | 2.185 | one copy | 2.185 | one copy | 2.185 | one copy |

The distance between copies is drawn, so it holds at every corner. It was measured by `make qa` on commit abba6f7. sg13g2_dfrbp_1 has one copy, and its closest junctions of master and slave, `net4` and `net12`, are 0.665 um apart (`doc/qa_sg13g2_stdcell.rst`). The area ratio to sg13g2_dfrbp_1 is 3.86, and the specification's goal is at most 6.0. The kit's cell has a reset and a Q_N that ours lacks. The setup is about 610 ps longer than the kit's at the typical corner and about 970 ps longer at the slow one, almost all of it the two delay elements in front of copy c, which are sized at the fast corner to filter D pulses (section "Delay element"). D carries the first stages of both delay chains and a long wire, 7.6 times the kit's capacitance with CLK high, and CLK drives three pairs of clock inverters. The hold for D falling is 5.11 ps at every corner. Each of those searches ended on the same step of its bracket, and the window rows check the value at every corner, and short of it by the rule of section "Benches".

The same bisections on the extracted cell of commit d57ec49, run separately at the slow corner, gave 542.0 ps on Q alone and 1148.2 ps on every copy.

The output node of a _1 cell, Q of fidra_dtmr_1 or Y of the voter, cannot be held by any _1 driver against a 100 fC strike, and the design review leaves it so. We judge these nodes by the width of their pulse against tau_min, so a narrow pulse passes, and a keeper-held or long-channel output whose pulse is wider is a listed miss.

## Delay element

fidra_dly_1 is four inverters. The first is small (0.30 and 0.45 um, 0.13 um gates), the second and third have 0.5 um gates on 0.30 and 0.90 um devices, and the last is the output stage (0.74 and 1.12 um). The weak second stage drives the long gates of the third, so most of the delay comes from that pair. A short first stage keeps the load on A near the kit's delay gates.

The element is sized at the fast corner, where it is shortest, so that fidra_dtmr_1 built on it filters a D pulse of 180 ps or more there (the design review's R24 and R28). In the first drawing the first and third stages had 0.35 um gates, the element took 158 ps rising and 168 ps falling at the fast corner, and the flip-flop caught a 150 ps pulse on D. We tried longer gates on the drawn stages and a short first stage with two long middle stages, on the extracted flip-flop with its gate lengths changed and at the fast corner. The second form came out balanced within 8 ps at 0.5 um, and it loads A with about a third of the first drawing's capacitance. We did not try more stages, which add area for the same delay. The slow corner's delay is 2.3 times the fast one's in both forms we tried. A form with less spread would need a resistor or a capacitor, and the plan draws every cell with lv MOS alone. The re-sized chain costs the flip-flop 440 to 490 ps more setup at the slow corner than the first drawing.

The figures of both elements below come from their extracted netlists, the first drawing's from commit 2eee763 and the re-sized element's from commit d57ec49. tau is the `tau` bench (50 ps input slew, 5 fF), rising and falling, run on its own with the corner headers that `fidra.char` writes, and its lesser figure is the one that `signoff run` gave for `dly_tau`. The input capacitance is the Liberty's: the files committed in d57ec49 for the re-sized element, and `python -m fidra.char fidra_dly_1` of d57ec49 run on the first drawing's netlist.

| corner | first drawing, tau rise / fall (ps) | re-sized, tau rise / fall (ps) | first drawing, A capacitance (fF) | re-sized, A capacitance (fF) |
|---|---|---|---|---|
| typ_1p20V_25C | 237.27 / 242.07 | 395.21 / 391.28 | 4.90 | 1.74 |
| slow_1p08V_125C | 387.14 / 373.12 | 623.77 / 626.20 | 4.65 | 1.69 |
| fast_1p32V_m40C | 158.03 / 168.27 | 273.12 / 265.33 | 5.22 | 1.79 |

The first drawing took 8 sites (19.354 um2), the re-sized element 9 (21.773 um2). Commit 2e3d8c7 gave A's pad a second via place for pin access (section "Template"), one site further over stage 1's gate. That added 0.22 fF to A at the typical corner (1.96 fF in the committed Liberty), and in the `signoff run` of f490571 tau was 397.07 / 393.53 ps at the typical corner, 626.98 / 629.96 ps at the slow one and 274.29 / 266.67 ps at the fast one. Inside fidra_dtmr_1 the chain from D to copy c, two elements, took 515.3 ps at the fast corner, 758.4 ps at the typical and 1220.9 ps at the slow one in the characterisation of the same CI run, the slower edge each time. `python -m fidra.char` measures and prints these before anything else (section "Characterisation"). In the CI run of d57ec49 the chain took 1211.4 ps at the slow corner, and the larger pad on the second element's input made it 10 ps slower, so its stated delay went from 1215 to 1225 ps.

In the CI run of commit 2e3d8c7 the chain took 1221 ps at the slow corner, past the 1215 ps stated then, and `tests/test_chain.py` failed there (the design review's R30). That test runs the chain of the extracted fidra_dtmr_1 at the slow corner with its stated delay, which passes, and stated 30 % faster than it is, which fails with the measured and stated delays in the message. It also compares the measured delay with a plain deck of ngspice measures.

## Benches

| bench | row | command | what it does |
|---|---|---|---|
| keeper_skew | celem_skew | `python -m fidra.bench.skew fidra_celem_1 --corner typ_1p20V_25C` | swaps the corner's MOS section for the kit's fs and sf, drives the extracted cell with 1 ns edges into 10 fF, and prints the worst delay from the input that completes the agreement to Y; Y that does not settle within 10 % of a rail fails the run |
| tau | dly_tau | `python -m fidra.bench.tau fidra_dly_1 --corner typ_1p20V_25C` | drives A of the extracted cell with 50 ps edges (20 to 80 %) into 5 fF and prints the lesser of the rising and falling delays at half the rail |
| window_dtmr | dtmr_window_held, dtmr_window_tight | `python -m fidra.bench.window fidra_dtmr_1 --corner typ_1p20V_25C` | reads the setup and hold tables of D from the corner's Liberty, and at every point of both tables and both D edges drives the characteriser's stimulus at the stated value and 30 % short of it. held is 1 when every copy's stored net ends on the value due; tight is 1 when the last copy to sample D (the first, for hold) ends on the wrong one 30 % short |
| keeper | celem_keeper | `python -m fidra.bench.keeper fidra_celem_1 --corner typ_1p20V_25C` | holds A and B apart with the storage node that the cell's YAML names set to each value by `.ic`, pulls 1 fC out of or into that node, and prints the least level of the four cases 5 ns later in % of the rail |
| dpulse_dtmr | dtmr_dpulse | `python -m fidra.bench.dpulse fidra_dtmr_1 --corner typ_1p20V_25C` | finds when each copy samples D, puts pulses of both polarities on D around those times, and prints the widest pulse up to which Q stays on its level (below) |

Signoff runs each bench with the command of `signoff/fidra.toml`, which names no corner, and gives the netlist, the corner's header, the supply and the run folder in its environment (`SIGNOFF_NETLIST`, `SIGNOFF_HEADER`, `SIGNOFF_VDD`, `SIGNOFF_DIR`, and `SIGNOFF_CORNER` for the Liberty). Run on its own after `make`, a bench takes `--corner` with a corner of `signoff/fidra.limits.toml`. It then reads the extracted netlist `build/extracted/CELL.spice`, writes that corner's header into its run folder `build/bench/BENCH/CELL/CORNER`, takes the corner's supply and, for window and dpulse, `lib/fidra_CORNER.lib`, and prints what it prints under signoff. Where signoff's environment is set, it wins over `--corner`, and the options `--netlist`, `--header`, `--vdd`, `--dir` and `--lib` win over both. The skew bench runs at the corner's temperature unless `--temp` names another, as signoff runs it at -40 and 125 C. Our header loads only the kit's MOS, resistor and capacitor sections, and signoff's loads its other sections too, which these cells do not use. `tests/test_alone.py` runs the tau bench both ways at the typical corner and gets the same figures.

Every simulation of ours runs through `fidra.spice`, which writes the run folder's own `.spiceinit` with the kit's OSDI models by full path and sets `PDK=ihp-sg13g2`, because this machine sets `PDK=sky130A`. A log that says a model library could not be loaded, or any ngspice error, fails the run.

On the extracted cells, the `signoff run` of `.ci/run` on a fresh clone of commit f490571 gave these figures. The limits are the specification's.

| row | typ_1p20V_25C | slow_1p08V_125C | fast_1p32V_m40C | limit |
|---|---|---|---|---|
| dly_tau | 393.53 ps | 626.98 ps | 266.67 ps | at least 150 ps |
| celem_keeper | 99.99 % | 99.99 % | 99.99 % | at least 90 % |
| celem_keeper with the fault `keeper_open` | 86.19 % | 84.56 % | 87.52 % | fails, as it must |
| celem_skew, worst of -40 and 125 C | 375.15 ps | 482.84 ps | 299.87 ps | at most 600 ps |
| dtmr_window_held | 1 | 1 | 1 | at least 1 |
| dtmr_window_tight | 1 | 1 | 1 | at least 1 |
| dtmr_dpulse | 300 ps | 300 ps | 234.38 ps | at least 150 ps |

The window bench takes "30 % short" as signoff's arcs check takes it for a constraint it tests for disturbance: the stated value less the largest of 30 % of it, a tenth of the cell's delay (the largest first entry of its delay tables), a twentieth of the slower input ramp and 2 ps. So a hold near 0 ps is tried about 30 ps short at the typical corner, not 30 % short, where the early copy's window edge would lie within the bisection's own step. The run above wrote `window.csv` for each corner under `build/signoff/fidra/spec/window_dtmr/`, and at each corner all 36 held and all 36 tight cases were right.

The D-pulse bench follows the plan's D-pulse bench ("FIDRA architecture", section "Strike bench").

- One unpulsed transient moves D up and down with CLK low and then raises CLK. A copy's delay is the mean of the rising and falling delays from D to the net its master samples (the YAML's `sampled`). A master closes after the clock edge and no later than the copy's inverted clock (the YAML's `closing`) crosses half the rail. So copy k samples D between -d_k and that crossing less d_k, taken from the edge in D's frame.
- A pulse that two copies catch is centred between the midpoints of their earliest and their latest sampling times. Widths of 30, 60, 90, 120 and 150 ps, the fifths of tau_min in `rules/fidra.yaml`, slide in 5 ps steps from 20 ps before the earlier of these midpoints to 20 ps past the later one. The 150 ps pulse also slides in 20 ps steps over the span of the sampling times widened by 200 ps on both sides.
- If all of these pass, 300 ps is tried at the midpoint offsets in the same round, and the first failing width between 150 and 300 ps is then found in five bisection steps, each width at every midpoint offset of both polarities.
- D and CLK move in 31 ps ramps (the fastest table slew) and Q drives 1 fF. Widths are taken between the 50 % points, and a pulse narrower than its ramps turns back before the rail.
- Each pulse has its own clock cycle, and a plain edge after it stores the base level again. The cycles are spaced by the corner's Liberty (CLK to Q, setup and hold at the fastest slews, each with 100 ps more), so that a pulse reaches no copy near the edges around its own. Several cycles share one transient, and the transients of a round run in as many processes as workers, with a maximum step of 10 ps and the characteriser's three attempts at a shorter step.
- A pulse passes when Q does not cross half the rail after its edge and ends its cycle within 10 % of the base level. `filtered_ps` is the widest tried width below the narrowest that failed anywhere, 300 ps when none failed, and 0 when 30 ps failed. It is good to about 5 ps. On the cell of commit d57ec49 at the fast corner, 234.38 ps failed at -113.92 and -111.28 ps in earlier versions of the bench, whose offsets fell elsewhere, and passed at -115.10 and -110.10 ps, the offsets of the committed bench there.
- The bench writes every pulse, with each copy's level and Q's at the end of its cycle, to `dpulse.csv` in its run folder.

In the same run the D-pulse bench tried 578 pulses at the typical corner, 748 at the slow one and 846 at the fast one, where 41 failed. Every width up to 300 ps passed at the typical and slow corners. At the fast corner the first failures were pulses to 1 of 239.06 ps centred 110.75 and 115.75 ps before the edge, which copies a and b caught. The bench of d57ec49 run on its own on the first drawing's extracted cell (commit 2eee763) at the fast corner, with that commit's typical Liberty for the bench's margins, gave 120 ps, and 150 ps pulses to 1 were caught by copies a and b and by b and c.

The keeper row has little margin against an open keeper. In the same run 1 fC moved `store` by 6 to 12 % of the rail with the keeper working, and by 10 to 16 % under the fault `keeper_open`, whose weakest case still read 84.56 % after 5 ns at the slow corner and 87.52 % at the fast one (each corner's `keeper.csv`). A bench that reaches the disagreeing inputs through an input edge 2 ns before the kick lets the edge couple onto `store` and push it past its rail. We ran such a bench on its own on the extracted fidra_celem_1 of commit 903c61b with the fault `keeper_open`, with the kick, settling time and measure of the committed bench and 50 ps input edges. The open keeper read 90.24 % at the typical corner, 89.00 % at the slow and 90.75 % at the fast, so it passed at two corners, and `store` was still 49 to 78 mV past its rail at the kick. The figure depends on the edge: at the typical corner it read 92.92 % with 20 ps edges and 87.51 % with 200 ps edges. The committed bench therefore sets the stored value with `.ic` and holds the inputs still, which the row's wording allows. The design review keeps this as R22.

`store` carries about 7 to 9 fF. If it gained about half again its capacitance, the open keeper would read above 90 %, the fault would no longer be caught, and signoff's faults check would fail.

`tests/test_dpulse.py` runs the bench on the first drawing's schematic (`tests/cases/dpulse/fidra_dtmr_1.spice`), which must give less than 150 ps and gives 120 ps (the design review's R24). It also holds a failing span of 13 ps between two sweep offsets, which only the midpoint steps find (R28). In the CI run of f490571 the failing pulses at the fast corner, 239 to 263 ps wide, lay between the two midpoints of each pair of copies.

## Characterisation

`python -m fidra.char` writes `build/lib/fidra_typ_1p20V_25C.lib`, `build/lib/fidra_slow_1p08V_125C.lib` and `build/lib/fidra_fast_1p32V_m40C.lib` from ngspice runs on the netlists that `signoff extract` writes (`build/extracted/CELL.spice`), which are the netlists that signoff simulates again. The corners come from `signoff/fidra.limits.toml`, and each corner's header loads the kit's MOS, resistor and capacitor sections.

- Thresholds are the kit's: delays at 50 %, slews from 20 to 80 %. The input is a straight ramp whose 20 to 80 % time is the table's slew.
- Tables are 5 input slews (0.0186, 0.0966, 0.3294, 1.263 and 2.5074 ns) by 5 loads (0.001, 0.0234, 0.0648, 0.18 and 0.3 pF). Inputs allow 2.5074 ns and outputs 0.3 pF, the last points of the grid.
- The cell's YAML gives each output's function, or a Liberty statetable for fidra_celem_1. From it the characteriser finds every state the cell reaches, every input move that switches an output, and the side states of each arc. One transient per arc, side state, slew and load makes the rising and the falling output edge in turn. Each table entry is the slowest side state's delay, with that side's slew and energy.
- Internal energy of an edge is the mean of the charge from VDD and into VSS over the edge's window, times VDD. From it we take the mean leakage of the states before and after the edge, from their operating points, over the window, and the load's share, half of C times VDD times the output's swing within the window. A heavy load is still a few percent short of its rail when the next move starts, and half its full CV2 would take off charge that the window never drew. An earlier draft did that and read the leakage from the transient's own late current. At 0.3 pF and the fastest slew on the slow corner, its internal energy of fidra_dly_1 fell to 31 % of the light-load value. Along the same row the tables now stay within 10 % of it.
- Input capacitance is the charge the input source gives over the swing, at 0.0966 ns and 0.001 pF, averaged over the pin's moves in the arcs' transients. fidra_dtmr_1 moves D only while CLK is high, so its D figure leaves out the load of the open masters while CLK is low.
- Leakage is taken for every reachable state from one operating point. Each state's inner nets are first set from the end of a transient that walks through all states, so that the C-element keeps its stored value. The cell's figure is the mean of its states.
- Each worker keeps one ngspice process, which loads the models once and runs its points with `alter` of the sources and the load. There are as many workers as cores the process may use, one run folder and one ngspice thread each.
- ngspice 45 now and then stops at a PWL breakpoint with "timestep too small". Such a point is run again with a maximum step 0.4 times as long, at most three times in all, and the run fails after that.

A flip-flop (an `ff` entry in its YAML: node, clocked_on, next_state) goes through the same steps, and some more.

- Its state is set by the clock's rising edge, from D before it, and is unknown until the first edge. The only arcs are CLK to Q rising and falling, timing_type rising_edge, each with one side state.
- D reaches the last copy through a chain of delay elements. The YAML states that chain's delay at the slow corner (`chain_ps`, 1225 ps for fidra_dtmr_1) and the net it ends on. Before any other transient, one transient at each corner moves D with CLK low and measures the chain, the slower of both edges, and a chain more than 1.1 times the stated delay fails the run. After a D move every transient then waits 1.1 times the stated delay and 0.3 ns longer than after a gate's input move, 1.65 ns for fidra_dtmr_1, so that D reaches copy c before the next edge (the design review's R30).
- One transient a slew and load stores a value, then makes Q rise and fall. Its maximum step is four times a gate's, at most 20 ps, because these transients are long. At three grid points of fidra_dtmr_1 at the typical corner, its delays moved by 0.2 % at the most and its slews by 0.8 ps against the gate's step.
- At the lightest load the transient also runs one clock cycle that switches nothing. The moves of D and CLK that switch no output give each pin's own energy (`internal_power` of D and CLK, by slew), less the leakage over the window.
- Setup and hold are found on a 3 by 3 grid of clock and data slews (0.0186, 0.3294 and 2.5074 ns), for D rising and falling, and the least high and low clock pulses on the 3 clock slews, each storing 1 and 0. Each is a bisection of 7 steps, after both ends of its first bracket have been simulated. The setup brackets are centred 50 ps short of the chain's delay measured at the corner, and the others sit around where the schematic put each limit. A bracket whose ends agree is moved by its own span, at most twice. A probe passes when every copy's stored net (the YAML's `stored`) ends within 10 % of the rail on the value due.
- Only the constrained edges take the table's slews. The moves that store the old value take the fastest slew, and each probe is judged 0.8 ns after its last edge. Probes of all searches run a round at a time, one bisection step per round, in as many processes as workers.
- Probes use a maximum step of 10 ps. At five table points of fidra_dtmr_1 a 20 ps step put a hold 9 ps early against a 2 ps step, and 10 ps put it 1.5 ps early at most, with no setup early. Each limit is therefore stated 2 ps past the passing end of its bracket.

`.ci/run` on a fresh clone of commit f490571, with an empty HOME and 8 cores, characterised the four cells with devices at the three corners in 555 s, and wrote Liberty files equal byte for byte to those committed in f490571. The run of d57ec49 took 693 s for the same counts. The runs before it had two corners and the first drawing's delay element.

| commit | corners | cores | wall time | ngspice processes | transients | output edges timed, each with its slew and energy | input charges | leakage states | constraint searches | constraint probes |
|---|---|---|---|---|---|---|---|---|---|---|
| f490571 | 3 | 8 | 555 s | 109 | 765 | 1500 | 2205 | 72 | 144 | 1313 |
| d57ec49 | 3 | 8 | 693 s | 109 | 765 | 1500 | 2205 | 72 | 144 | 1313 |
| 1c10483 | 2 | 8 | 408 s | 89 | 508 | 1000 | 1470 | 48 | 96 | 876 |
| 1c10483 | 2 | 2 (`taskset -c 0,1`) | 1532 s | 35 | 508 | 1000 | 1470 | 48 | 96 | 876 |

The plan's budget for the characterisation of the whole library at three corners is 12 min on 8 cores and 48 min on 2. The four cells of the first release took 9.3 min on 8 cores in the run of f490571 and 11.6 min in that of d57ec49, on the same counts of processes and probes. fidra_ed2mr_1 and fidra_ddmr_1 add searches of the same kind, so they need the faster constraint searches that the plan asks for first (the design review's R31). The 2-core time was not measured with three corners. Before fidra_dtmr_1, on commit 785ae3b, the three gates took 84 s and 251 s. Commit 3ac837d took 508 s on 8 cores, because each cell's transients were cut into pieces by their length alone, and the two pieces of fidra_dtmr_1 ran two minutes after the others had ended. Pieces now weigh each transient by the cell's devices too.

The characteriser prints one line as each cell and corner finishes a stage, with the counts done and to do: first the chains, each with the delay it measured, then the transients and then the constraint searches. A last line gives the totals and the wall time. In the `.ci/run` of commit 10cb162 the chains printed these lines, and the constraint searches of the typical corner ended after 9 rounds and those of the slow and fast corners after 10.

```
fidra.char: chain of fidra_dtmr_1 at fast_1p32V_m40C done, D reaches data_c in 515.3 ps, 1 of 3 cells and corners, 1 of 3 chains
fidra.char: chain of fidra_dtmr_1 at typ_1p20V_25C done, D reaches data_c in 758.4 ps, 2 of 3 cells and corners, 2 of 3 chains
fidra.char: chain of fidra_dtmr_1 at slow_1p08V_125C done, D reaches data_c in 1220.9 ps, 3 of 3 cells and corners, 3 of 3 chains
```

The processes are one chain transient for each flip-flop and corner, one transient deck for each piece of work, one operating-point deck for each cell and corner, and one deck a piece for each round of constraint probes. The transients of a cell and corner fall into pieces of about equal cost, their maximum steps times the cell's devices, and no piece spans two cells or corners. The operating point runs in a process of its own, because the states' inner nets are set from a transient that must finish first. The constraint searches take 10 rounds: both ends of every bracket, 7 bisection steps, and the ends of brackets that were moved.

`python -m fidra.verilog` writes each cell's model to `build/verilog/` with a specify block from the typical Liberty. Each delay is the table entry at the second slew and the second load (0.0966 ns, 0.0234 pF). A flip-flop's model gets `$setuphold` with the worse of the two D edges at the second clock and data slews (0.3294 ns), and `$width` of both clock pulses at the second clock slew. Yosys refuses `$width`, so those two lines stand inside `` `ifndef YOSYS ``. Signoff's rebuilt check holds `lib/*.lib` and `cells/*/*.v` equal to the rebuilt ones, and `make views` copies the built LEFs, Liberty and models over the committed ones.

The figures below come from `lib/fidra_typ_1p20V_25C.lib` and the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`, at 0.0966 ns and 0.0234 pF, on both grids. The kit has no majority gate or C-element, so only the delay element has kit cells to stand beside.

| cell | area (um2) | A to Y rise (ps) | A to Y fall (ps) | A capacitance (fF) | leakage (pW) |
|---|---|---|---|---|---|
| fidra_dly_1 | 21.773 | 477.5 | 470.4 | 1.96 | 307.5 |
| sg13g2_dlygate4sd1_1 | 14.515 | 216.1 | 229.3 | 1.49 | 186.8 |
| sg13g2_dlygate4sd3_1 | 16.330 | 463.6 | 480.2 | 1.50 | 399.9 |
| fidra_maj3_1 | 19.354 | 164.3 | 173.8 | 6.26 | 169.7 |
| fidra_celem_1 | 24.192 | 162.9 | 176.6 | 4.71 | 164.7 |

fidra_dly_1 is about as slow as sg13g2_dlygate4sd3_1 and takes a third more area. Its first stage is small, so it loads its input with 1.96 fF, about a third more than the kit's delay gates. It leaks 307.5 pW, half again the first drawing's 203.1 pW.

In the first full characterisation run ngspice stopped at one point of fidra_celem_1 at each corner, at the start of an input ramp, and a maximum step of 2 ps instead of 5 ps let the same point pass (the design review's R23). No run of the current grid has stopped since the maximum step was tied to the load, so the second attempt has not run on the committed Liberty. The rule that picks the stopped points is tested on written logs.

Seven of eighteen fresh mutations of our checks passed every test (the design review's R26). A Liberty with a doubled pin was read, `spice.run` with no ngspice returned an empty log, `level_at` read without interpolation, tau's stall limit sat at 80 % instead of 90 %, the window's 10 % limit was strict, the hold stimulus moved D before CLK fell, and ngspice got one attempt instead of three. Each now has a test, which was run on a copy with its mutation applied and failed there, and passes on the code as it is. None of the seven found a fault in the code.

## Template

The site `FidraSite` is 0.48 by 5.04 um (`tech/fidra_site.lef`). `rules/fidra.yaml` gives every template value with the kit rule that sets it, as a citation, and the hardening rules. `rules/sg13g2.yaml` is generated from the kit's `sg13g2_tech_default.json` by `python -m fidra.rules`, and signoff's rebuilt check holds it equal to the kit's table. The kit rules themselves are judged by signoff's drc and abutment checks on every drawn cell. `fidra.rules` checks our own hardening rules on the template: guard width and guard enclosure of both strips, the contact pitch along them against tap_pitch, and a positive node_spacing. `make qa` measures them again on every drawn cell (section "Hardening QA").

- Metal1 rails, 0.48 um wide and centred on the cell edges, are shared by flipped rows.
- The ptap1 strip (0.12 to 0.48 um) and the ntap1 strip (4.13 to 4.49 um) run the full width, each tied to its rail by a continuous Metal1 band with contacts every 0.48 um.
- The NWell spans 2.20 to 4.73 um and overhangs both sides by 0.24 um. pSD covers the ptap1 strip and the PMOS region and overhangs the sides by 0.18 um.
- Gates are straight GatPoly lines with contact heads between the rows or above the PMOS row.
- Signal pins are Metal1. The LEF writer puts into each signal pin the Metal1 and Metal2 that its labelled pieces reach through Via1, within the sites that those pieces cover and one site on each side, so that a pin's own wiring next to it is never an obstruction. The rest of its wiring is an obstruction. The rails keep their labelled pieces.
- Every signal pin holds at least two exits. An exit is a Via1 place on the grid of site centres and tracks (x = 0.24 + 0.48 i, y = 0.21 + 0.42 j) whose via keeps clear of the cell's own Metal2, Via1 and Metal1 obstructions, and from which a Metal2 wire of the least width runs on its track to the cell's top or bottom edge at the Metal2 space from the cell's other Metal2. `python -m fidra.access cells/*/*.lef` prints the exits of every pin and fails a pin with fewer than two, and the tests run it on every committed LEF. It takes the router's Metal2 pad as a 0.20 um square.

`python -m fidra.access cells/*/*.lef` on the LEFs of commit abba6f7 counts the exits below. On the LEFs of commit 903c61b the same count gave one exit or none to A of fidra_dly_1 and fidra_celem_1, B of fidra_celem_1, C of fidra_maj3_1 and D, CLK and Q of fidra_dtmr_1. D gained its exits from its own Metal2, which those LEFs listed as an obstruction, and the others were redrawn with a second via place (the design review's R25). Until commit abba6f7 D's pin held its whole Metal2 line and had 7 exits.

| cell | exits of each signal pin |
|---|---|
| fidra_maj3_1 | A 3, B 3, C 2, Y 5 |
| fidra_celem_1 | A 2, B 2, Y 4 |
| fidra_dly_1 | A 2, Y 6 |
| fidra_dtmr_1 | D 3, CLK 2, Q 2 |

A pin's metal is clipped to its own sites because OpenROAD's pin access grew with it (the design review's R34). `tests/cases/pin_access/chain.tcl` places eight fidra_dtmr_1 of `tests/cases/pin_access/chain.v`, two to a row in rows N, FS, N and FS, on the kit's technology LEF and our tracks, and times `pin_access` with 2 threads. It is run from the top folder as `LEF_DIR=build/lef openroad -exit -no_init tests/cases/pin_access/chain.tcl` after `make lef`. On the GDS of commit abba6f7 with 8 cores free, the LEF that held D's whole Metal2 line took 410.3 s in one run. The clipped LEF of that commit took 12.7 s for the whole process, the median of three runs, of which pin access is most. The LEF of commit d57ec49, before the pins were redrawn, took 6.4 s in the same runs on its own, older drawing. `tests/test_access.py` runs the case on the committed LEF and asks OpenROAD for an access point on each of the 24 pins. It does not judge the time.

Layer numbers come from ihp-gdsfactory's `LAYER` map, which loads under Python 3.12. Where it does not load, `fidra.layout` falls back to our own map of the same numbers (`fidra/layout/layers.py`).

On the LEFs of commit 2e3d8c7, CLK and Q of fidra_dtmr_1 had 2 exits each, and every pin of the other cells at least 2. `tests/test_access.py` has a pin boxed in above and below, which fails, and a pin with two exits and one whose own Metal2 crosses its column, which pass.

## Hardening QA

`python -m fidra.qa.hardening CELL...`, run by `make qa` on every cell, measures the hardening rules of `rules/fidra.yaml` on the built GDS. It extracts the low-voltage MOS devices and the kit's antenna diodes with KLayout's `LayoutToNetlist`, deriving their layers as the kit's LVS deck derives them, and names the nets by matching the extracted netlist against the cell's CDL with `NetlistComparer`. A cell whose layout does not match its CDL fails, and so does a CDL whose subcircuit KLayout reads with other ports than `fidra/reading.py` does. It measures five things and checks two more.

- Node spacing is the least edge-to-edge distance between two junctions of different groups. A junction is one merged piece of source and drain Activ of a net. The YAML's `copies` lists the groups. A junction on a group's net is that group's. A junction on a signal pin or on another net of no group takes the groups of the nets across the devices that it serves, so D at copy a's input transmission gate is copy a's (the design review's R32). It belongs to no group when every such net is a rail or of no group, and junctions on VDD and VSS belong to no group at all. Tap and well Activ and gates are not junctions. Junctions of one net are never measured against each other, nor two junctions whose nets are the two sides of one device (R38). The N and P devices of a transmission gate count as one device here, because their junctions on the two sides cannot be drawn further apart than the gate itself allows. Every measured pair is held against node_spacing (2.0 um).
- A cell with a clock pin must list at least two groups, and a cell without NWell is a finding (R33).
- Each ptap1 and ntap1 strip is held against guard_width (0.36 um), and one strip of each kind must span the cell.
- The least distance from each strip to the MOS Activ of its well is held against guard_enclosure (0.31 um).
- The contact pitch along each strip is held against tap_pitch (0.96 um). Each end counts twice its distance to the first contact, so that abutted cells keep the pitch.
- Each NWell island must stay at least half of NW.b (0.31 um) inside the top and bottom edges of the row, so that mirrored rows keep their wells apart.

Each finding names the cell, the rule, the nets or strip and the place in um, and a node-spacing finding names both junctions' nets and devices. Any finding fails `make qa`. `make qa` on commit abba6f7 printed no finding and these figures:

| cell | least node spacing (um) | ptap width, enclosure, pitch (um) | ntap width, enclosure, pitch (um) | well margin (um) |
|---|---|---|---|---|
| fidra_maj3_1 | one copy | 0.36, 0.33, 0.48 | 0.36, 0.44, 0.48 | 0.31 |
| fidra_celem_1 | one copy | 0.36, 0.33, 0.48 | 0.36, 0.44, 0.48 | 0.31 |
| fidra_dly_1 | one copy | 0.36, 0.33, 0.48 | 0.36, 0.48, 0.48 | 0.31 |
| fidra_dtmr_1 | 2.185, `d` at copy a's input to `clockp_c` | 0.36, 0.33, 0.48 | 0.36, 0.44, 0.48 | 0.31 |
| fidra_fill_1 | no devices | 0.36, no MOS, 0.48 | 0.36, no MOS, 0.48 | 0.31 |
| fidra_fill_2 | no devices | 0.36, no MOS, 0.48 | 0.36, no MOS, 0.48 | 0.31 |

On a routed block, `python -m fidra.qa.hardening --block GDS` checks invariant (c), and `make qa` runs it on `build/block/sr8/sr8.gds`. The rows are the heights at which the placed cells' boundaries (prBoundary) lie. Every merged NWell island must lie within one row, and the wells of two neighbouring rows must stand NW.b (0.62 um) apart. A block without NWell, one whose cells have no boundary and a missing or unreadable GDS fail. The p-substrate is common to the die, so the rest of the invariant is each cell tying its own ptap1 strip, which the guard strip measures above hold. `tests/test_block_wells.py` draws its blocks with `tests/cases/row_wells/blocks.py`: mirrored rows on the template pass at 0.62 um, the hand figure 2 x (5.04 - 4.73), wells 0.01 um closer are a finding, and so are wells that merge across the VDD rail and a well of the top cell that joins two rows.

The planted fault `tests/faults/masters_too_close.patch` draws copy c's flip-flop mirrored right after copy a's, so that master_a and master_c stand 1.43 um apart and data_c 0.85 um from master_a. The layout still matches the CDL and the kit's DRC passes on it, so only `make qa` catches it, and signoff's faults check runs it there.

`make qa-kit` runs the same measures on every cell of the kit's `sg13g2_stdcell.gds` against `sg13g2_stdcell.cdl` and writes `doc/qa_sg13g2_stdcell.rst`. The committed report was written by `make qa-kit` on commit abba6f7, and `tests/test_qa.py` holds it equal to a new run. The kit's cells are not drawn to our rules, so the report measures and judges nothing, and the command fails only on a cell it cannot extract or match. All 80 cells with devices match. For each flip-flop the report names the master and slave storage nodes, found from the schematic as pairs of nets that each gate a device on the other's stage, and gives the closest pair. In sg13g2_dfrbp_1 these are `net4` and `net6` in the master and `net2` and `net5` in the slave. The pair is measured by the junction rule above, the master's loop as one group and the slave's as the other. `net4` and `net5` stand 0.13 um apart across the slave's transmission gate, but the two sides of one gate are not measured (R38), so the closest pair is `net4` and `net12`, the slave's clocked feedback between `MN10` and `MN11`, at 0.665 um. The kit's NWells cross the row's edge by 0.39 um, to be shared with the mirrored row, so no kit cell keeps its well in its row.

The extraction knows only the low-voltage MOS devices and the antenna diodes, and connects layers up to Metal2, which is all that our cells and the kit's standard cells use. A cell with another device kind, thick-oxide gates for one, or with wiring above Metal2 fails to match and is reported.

## Files for a place-and-route flow

A flow such as OpenROAD reads these files. `block/flow.tcl` (section "Routed block") is one such flow, and the pin access case of fidra_dtmr_1 (section "Template") reads the technology LEF, the site and that cell's LEF.

| file | what it gives |
|---|---|
| `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef` | the kit's technology LEF: layers, vias and their rules, read before any cell LEF |
| `tech/fidra_site.lef` | the site `FidraSite`, 0.48 by 5.04 um |
| `cells/*/*.lef` | one abstract for each cell |
| `lib/fidra_typ_1p20V_25C.lib`, `lib/fidra_slow_1p08V_125C.lib`, `lib/fidra_fast_1p32V_m40C.lib` | timing and power at each corner |
| `cells/*/*.v` | the Verilog models, for synthesis and simulation |
| `build/gds/*.gds`, written by `make` | the layouts, for the final stream-out |

Our rows are 5.04 um tall, not the kit's 3.78 um, so FIDRA cells do not share rows with the kit's cells. The pins are drawn for Metal1 tracks at y = 0.21 + 0.42 j and Metal2 tracks at x = 0.24 + 0.48 i from the row's origin. A flow makes its tracks on that grid, for example with `make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42` and the same for Metal2. The ihp-sg13g2 platform of OpenROAD-flow-scripts makes Metal1 tracks every 0.48 um and Metal2 tracks every 0.42 um from 0 (its `make_tracks.tcl`), which miss our pins' grid, so a flow with FIDRA cells makes its own.

A routed block of 70 instances with 16 fidra_dtmr_1, on LEFs that listed the pins' own Metal2 as obstructions, ended routing with no violation. Of its intermediate violations, 27 of 29 at 60 % utilisation and 53 of 55 at 80 % were Metal2 spacing or shorts at D and CLK (the design review's R25). D was boxed in by its own Metal2 stub, the CLK bar on track 5 and copy c's slave wire on track 7, so every route landed at one via place on track 8. CLK, between D's Metal2 and its own bar, had to stack straight to Metal3. On the redrawn pins the sr8 block had no intermediate violation (section "Routed block"), but it holds eight flip-flops, not sixteen, so it is not the same test.

## Routed block

`block/sr8/` is the block of the plan in its first-release form. Three serial inputs are voted by fidra_maj3_1, the vote is filtered by fidra_dly_1 into fidra_celem_1, and eight fidra_dtmr_1 shift it to `serial_out`. `sr8.v` is structural Verilog of our cells, and `sr8.sdc` gives one clock of 10 ns.

`make block` empties the run folder `build/block/sr8/`, runs `block/flow.tcl` in OpenROAD and then `block/merge.py` in KLayout. The flow takes these steps.

- It reads the kit's technology LEF, the built site and cell LEFs, and the three built Liberty files as the corners slow, typ and fast.
- The core holds 60 % of cell area in whole rows of FidraSite, as near to square as whole rows allow. It starts 4.8 um and 5.04 um inside the die, so that tracks at x = 0.24 + 0.48 i and y = 0.21 + 0.42 j from the die's origin meet every cell's pins. Metal1 to Metal5 carry tracks on that grid.
- The power grid is Metal1 followpins, 0.48 um wide over the cells' rails, and TopMetal1 straps 1.64 um wide every 19.2 um, which carry the block's VDD and VSS pins.
- Global and detailed placement, with the signal pins on Metal2 and Metal3 between the two global placements.
- There is no clock tree, because the first release has no buffer. The clock pin drives the eight flip-flops.
- Global and detailed routing on Metal2 to Metal5, with the router's seed fixed at 42. Pin access runs and is timed before detailed routing (the design review's R34). The flow fails if the router leaves a violation.
- Every gap is filled with fidra_fill_1 and fidra_fill_2, since a gap of two sites would leave two NWells 0.48 um apart (R7).
- The flow writes `sr8.odb`, `sr8.def` and `flow.log`. `merge.py` writes `sr8.gds` from the DEF with the kit's layer map, taking each cell from its own GDS in `build/gds`, and fails on a placed cell that has none.

The flow gave the same DEF with 8 threads and with 2 threads, on commit 5259506.

`make block` on commit 5259506 gave these figures, from its `flow.log` and from signoff's routed check on the same build.

| figure | value |
|---|---|
| die | 60.48 by 65.52 um |
| core | 50.88 by 55.44 um, 11 rows of 106 sites |
| cells | 11 with devices, 1,691 um2 (60 % of the core), and 235 fill cells, 246 instances in all |
| wire length after detailed routing | 519 um, 83 vias |
| routing violations | none, in each of the router's four reports of its first pass |
| pin access | 7.4 s |
| setup slack at the slow corner | 5.73 ns, serial_b to bit0/D |
| hold slack at the fast corner | 0.17 ns, bit0/Q to bit1/D |
| signoff's routed check | every row cell as now drawn, no KLayout DRC violation, 802 devices match |

The slacks are taken with an ideal clock and without wire parasitics, and the block's timing is not signed off. A clock tree, once fidra_buf exists, must keep its skew below the hold slack between neighbouring flip-flops. Pin access is most of the flow's time. The pin access case of fidra_dtmr_1 (section "Template"), with eight instances of that one cell, took 12.7 s for the whole process on commit abba6f7, against 410.3 s in one run with D's whole Metal2 line in the pin (R34).

Signoff's routed check reads `sr8.odb` and `sr8.gds`. It finds every row cell in the block as now drawn, runs the kit's KLayout DRC deck on the whole block and matches it against the DEF's nets over our CDLs. It does not judge the block's timing, antennas or density. Invariant (c) is the QA script's part (section "Hardening QA").

## Build

| target | makes |
|---|---|
| `make` | venv, `build/rules/sg13g2.yaml`, `build/gds/*.gds`, `build/lef/*.lef`, `build/tech/fidra_site.lef`, `build/extracted/*.spice`, `build/lib/*.lib`, `build/verilog/*.v`, the routed block |
| `make extracted` | `build/extracted/*.spice` of the cells with devices, by `signoff extract` |
| `make lib` | the three Liberty files, by `python -m fidra.char` |
| `make verilog` | the Verilog models with their specify blocks, by `python -m fidra.verilog` |
| `make views` | copies the built LEFs, Liberty and Verilog models over the committed ones |
| `make rules` | `rules/sg13g2.yaml` from the kit |
| `make block` | `build/block/sr8/`: the sr8 block placed and routed by `block/flow.tcl`, with `sr8.odb`, `sr8.def`, `sr8.gds` and `flow.log` |
| `make qa` | the hardening QA script on every cell's GDS and on the block's, which fails on any finding |
| `make qa-kit` | `doc/qa_sg13g2_stdcell.rst`, the same measures on the kit's library |
| `make test` | `make qa`, pytest, then `signoff run signoff/fidra.toml` |

Each stage depends on the modules that its command imports, and `tests/test_make.py` holds the Makefile's lists to the imports. An edit to the QA script or a bench therefore rebuilds nothing, and `make -n` on a built copy plans no drawing, extraction or characterisation after one (the same test). Two modules sit below every stage. `fidra/reading.py` reads netlists, with their `+` continuation lines, and ngspice's waveforms for the generators, the benches, the characteriser and the QA script. `fidra/description.py` reads and checks a cell's YAML once for every tool, so a garbled field fails with the same message whichever tool reads it.

Each cell's generator is `cells/NAME/layout.py`. `make` runs `python -m fidra.layout.build` once, which draws every cell's GDS and then writes each cell's LEF from its GDS and YAML, and the site LEF, in the same process, because importing ihp-gdsfactory is the slowest step. `python -m fidra.lef` writes the same LEFs on its own. Signoff's rebuilt check holds the committed LEFs equal to the rebuilt ones. The venv's packages are compiled to bytecode at install, because this machine sets `PYTHONDONTWRITEBYTECODE` and each process would otherwise compile ihp-gdsfactory's imports again, about 40 s a process on commit 974c91a.

## Budgets

Measured on this machine (8 cores), each from a fresh clone with an empty HOME, so that uv downloaded every package. The 2-core figures ran the same commands under `taskset -c 0,1`. The plan's budgets stand beside them.

| step | command | commit | 8 cores | 2 cores | plan, 8 and 2 cores |
|---|---|---|---|---|---|
| the characterisation at three corners, within CI | `python -m fidra.char`, as `make` runs it | f490571 | 555 s | not measured | 12 min, 48 min |
| pytest (645 tests), within CI | `python -m pytest -q tests`, as `make test` runs it | f490571 | 161 s | not measured | |
| CI in all, three corners | `time .ci/run` | f490571 | 1182 s | not measured | 45 min, 150 min |
| the characterisation at three corners, within CI | `python -m fidra.char`, as `make` runs it | d57ec49 | 693 s | not measured | 12 min, 48 min |
| CI in all, three corners | `time .ci/run` | d57ec49 | 1343 s | not measured | 45 min, 150 min |
| CI in all, three corners, with the sr8 block (772 tests) | `time .ci/run` | d32c083 | 1394 s | not measured | 45 min, 150 min |
| the sr8 block placed, routed and merged, the median of five runs after a touch of `block/flow.tcl` | `make block` | 5259506 | 11.3 s | 15.9 s | 3 min, 5 min |
| venv from scratch, rule table, GDS, LEF, extraction, Liberty at two corners and Verilog of six cells | `time make` | 1c10483 | 484 s | 1634 s | |
| of which the characterisation | `python -m fidra.char`, as `make` runs it | 1c10483 | 425 s | 1532 s | |
| pytest (553 tests) and `signoff run signoff/fidra.toml` | `time make test`, after `make` | 1c10483 | | 493 s | |
| CI in all, two corners | `time .ci/run` | 1c10483 | 814 s | | |

The plan's budgets stand beside the rows of three corners. The specification's limit for CI is 60 min. `.ci/run` on f490571 ran with a copy of the lock beside the clone, and signoff's part took the rest of its 1182 s after the build, the characterisation and pytest. Its longest checks were spec (358 s, with the three D-pulse runs) and arcs (296 s). On d57ec49 they took 373 s and 319 s. The 2-core `make test` of 1c10483 ran in a clone with no copy of the lock beside it, so signoff's lock check had nothing to compare there. Before fidra_dtmr_1, on commit 785ae3b, `make` took 133 s and 326 s, and `make test` 118 s and 171 s. CI took 242 s on commit 5513219.

Before the Liberty, on commit 1105151, `make` took 41 s and 86 s and `make test` 50 s and 84 s. `make` was timed then against the commit before it started writing the LEFs in the layout process and compiling the venv, on 8 cores, three runs of each in turn: the timed command was a fresh `git worktree add` of the commit followed by `HOME=$(mktemp -d) make`.

| commit | median wall | min to max |
|---|---|---|
| 325f9b1, LEFs in a second process, venv not compiled | 85.9 s | 79.6 to 94.9 s |
| 1105151 | 46.8 s | 43.5 to 49.6 s |

The median ratio was 0.58. Single runs vary by some seconds with the download time of the packages. In a fresh venv of commit 8cf103e, `python -c "import ihp"` took 8.4 s.

Inside the `signoff run` of `.ci/run` on commit d57ec49, on 8 cores, the D-pulse bench took 176 to 296 s a corner. `signoff/fidra.toml` sets `minutes` on it (the design review's R19).
