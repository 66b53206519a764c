# choxstack

choxstack is a study of rival layouts for one function, a 4-input AND (X = A & B & C & D), for SKY130. Every device is a thick-oxide sky130_fd_pr__nfet_g5v0d10v5 or pfet_g5v0d10v5 (L >= 0.5 um, W >= 0.42 um), because the gates serve 3.3 V and 5 V control logic that must leak as little as possible while its domain sleeps. Each variant is a pitch-matched slice with its own rails and taps and no row template. LibreCell's lclayout lays out each slice from our own technology file, a KLayout Python step finishes it, and the variants are compared after Magic extraction. That extraction carries capacitance only and no wire resistance, because signoff's parasitics setting is left at its default ("c"), and signoff notes the antenna rules as not run.

The slices built so far:

| cell | topology | stack order |
| --- | --- | --- |
| chox_and4a | NAND4 and an inverter | the late input D nearest the NAND4 output |
| chox_and4b | two NAND2 into a NOR2 | B and D nearest the NAND2 outputs, the second NAND2's PMOS nearest X |
| chox_and4c | as A, every PMOS as wide as its stage's NMOS | as A |
| chox_and4d | as A, with A's widths | reversed, D nearest VGND |

chox_and4a_tile4 shows that slices work as a block: four chox_and4a abutted at their pitch, sharing their rails, with one enable EN on a met3 bus track that feeds the D pin of every slice (inputs A0 to C3 and EN, outputs X0 to X3 with Xi = Ai & Bi & Ci & EN). choxstack/layout/tile.py draws it from the finished slices, and its schematic and Verilog are written by hand.

chox_busdrv4s is the first cell of release 0.4, a bus driver (X = A) for the EN bus of a row of tiles: four inverter stages tapered by the stage-ratio study, the NMOS of stages 1 and 3 drawn at L = 0.8 um so that the chain leaks less while A holds the bus low. Each stage is a slice of its own, and choxstack/layout/driver.py abuts them and joins each output to the next input on met3. The last output runs on the tile's bus track to the right edge, so the driver abuts a tile directly and drives its EN. Its Liberty, bench and specify block are not built yet. The driver as drawn is the first sizing pass, which misses the locked delay row at 3.3 V, the input capacitance and sleep current rows at 5 V and the area goal. signoff/pending gives each figure.

## Set-up

Two commands do all the set-up on a fresh machine:

    make          # builds the library (3.3 V and 5 V configurations) and the study figures
    make test     # runs the tests, then signoff on what make built

`make` creates the project's virtual environment in .venv and installs the package with the versions that pyproject.toml gives. `.ci/run` does the same from a clean clone and also installs the system packages that it needs.

The build needs these tools on PATH, which the machine provides:

| tool | use |
| --- | --- |
| signoff | the project's sign-off command; it judges DRC, LVS, extraction, LEF, Liberty, arcs and the specification rows |
| magic | the kit's implant, npc and hvntm layers in the finishing step, and signoff's extraction |
| netgen | signoff's LVS |
| ngspice | the sizing study, characterisation and benches |
| setarch | runs lclayout with address randomisation off, so that its routing repeats (util-linux) |

The kit is read from $PDK_ROOT/sky130A (default /opt/pdk).

pyproject.toml pins lclayout (0.0.18), liberty-parser (0.0.29) and matplotlib (3.11.2) to exact versions. klayout is a range (>=0.29,<0.30), held below 0.30 because lclayout 0.0.18 fails on 0.30 while filling notches. pytest, the one test dependency, is not pinned. signoff uses its own KLayout and is not affected. No package stands in for one that the plan names.

## CI time

CI must end within 60 minutes on two cores. `.ci/run` on a clean clone of bcbed72, with an empty HOME and pinned to two cores (`taskset -c 0,1`), took 2776 s. Its steps, in the order `make test` runs them:

| step | time (s) |
| --- | --- |
| virtual environment and pip install | 71 |
| layout and LEF of the five cells | 51 |
| extraction | 13 |
| characterisation, 3.3 V (12 slice and 3 tile processes) | 595 |
| characterisation, 5 V | 603 |
| study (of which the sizing study of the four slices 429) | 555 |
| pytest | 337 |
| own rule deck | 28 |
| signoff, 3.3 V (with the faults) | 294 |
| signoff, 5 V | 94 |
| signoff, abutment | 37 |
| corner benches and report | 93 |

## Sign-off

`signoff run signoff/choxstack_3v3.toml` and `signoff run signoff/choxstack_5v0.toml` judge the same slices with the Liberty, benches and rows of each supply, and each ends with one verdict line. The planted faults run in the 3.3 V configuration only. `signoff run signoff/choxstack_abutment.toml` judges chox_pairs, a test block in which every ordered pair of slices abuts once and the tile stands between two chox_and4a, for DRC, LVS, LEF and logic. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list, signoff/pending, which `make test` prints after every run. Each row there gives the plain reason why a check, cell, figure or fault of the specification is not met or not built yet. No release is cut while the list holds a row.

signoff's drc does not judge the implant, npc, hvntm and hvi enclosure rules of thick-oxide layouts. rules/hv_extra.drc, our own KLayout deck, checks them on every finished GDS in build/gds (`make rules`, part of `make test`), and signoff/pending carries a row that says so.

The locked limits files (signoff/choxstack_3v3.limits.toml and signoff/choxstack_5v0.limits.toml) are copies of the specification and are never edited here.

## Layout flow

For each slice, `make CELL` runs these steps:

1. choxstack/layout/lcnetlist.py writes build/lclayout/CELL.sp from cells/CELL.cdl, with nmos and pmos models and wide devices split into fingers.
2. lclayout places and routes it with tech/lclayout_sky130_g5v0.py, which reads tech/slice.toml. PYTHONHASHSEED and the router's iteration limit come from slice.toml, and lclayout runs under `setarch --addr-no-randomize` because it orders some shapes by object address. A cell whose slice.toml entry names a placement file (chox_and4b) is only routed from a copy of that committed file; `python -m choxstack.layout.generate CELL --place` places it again while drawing.
3. A slice whose slice.toml entry names the fallback is drawn instead by choxstack/layout/fallback.py (KLayout Python) as a regular finger array of one inverter with shared diffusion, NMOS and PMOS gates in the same columns. slice.toml gives the reason for every such stage, and a test fails where it names lclayout for a stage whose CDL holds a gate length other than the technology file's, because lclayout draws every gate at 0.5 um.
4. choxstack/layout/finish.py pads the slice to its pitch, draws nwell, hvi and the two taps, passes the layout once through Magic with the kit's technology for nsdm, psdm, npc and hvntm, drops met2 pins with via1 on the pin tracks, labels the ports and writes build/gds/CELL.gds last. A slice wider than 14 um gets a tap pair every 14 um, because Magic's latch-up rules want every diffusion within 15 um of a tap of its well.
5. choxstack/layout/lef.py writes build/lef/CELL.lef from the finished GDS. `make views` copies it to lef/ for a commit, and signoff checks that the two are equal.

## Characterisation

`signoff extract` writes build/extracted/CELL.spice, the netlist with parasitics that signoff itself simulates. choxstack/characterise.py runs one ngspice process per cell and corner on it and writes build/lib/chox_CORNER.lib for the tt, ss and ff corners of each configuration (chox_tt_025C_3v30, chox_ss_125C_3v00 and chox_ff_000C_3v60 at 3.3 V, chox_tt_025C_5v00, chox_ss_125C_4v50 and chox_ff_000C_5v50 at 5 V), with the same grid at both supplies and the time of each process and configuration printed. The grid is 5 input transitions by 5 loads for a slice and 3 by 3 for the tile, with one transient per grid point and input carrying both output edges. The tile's A, B and C arcs are taken for all four slices in one transient each (A0 to A3 together, and so on), so a tile corner takes 65 transients instead of 144: 7 a grid point and two for EN's capacitance. Each of those arcs keeps its own delay, transition and pin charge, and its energy is a quarter of the transient's. The tile's EN-to-Xi arcs are taken alone with only slice i's A, B and C high. EN's capacitance is given with every slice open (A, B and C high), its largest state, and rise_capacitance_range and fall_capacitance_range run down to every input low. The tile's Liberty gives the leakage of seven stated states instead of all 8192. `make views` copies the Liberty to lib/, and signoff compares the two. The specify block of cells/CELL.v is generated from the committed tt Liberty at 0.3 ns and 10 fF by `make specify`.

## Study

`make study` prints the figures of the study from build/study/: the sizing of each cell, the leakage of all 16 input vectors of each cell at tt and ff with the sleep vector marked, the stack factors, and the Penfield-Rubenstein estimate of the NAND4 fall beside its simulation. `make check-leakage` reruns every vector in a copy of the cell with its own supply and fails on a row that moved or a sleep mark on another vector. A's table and rerun also run at ff 5.5 V, the sleep corner of the 5 V configuration. `make datasheet` writes the generated tables of doc/datasheets/CELL.md, each naming the files and the commit it was made from.

The sizing study (choxstack/study/sizing.py, build/study/sizing_CELL.txt) measures the mobility ratio r and the stack ratios k_2 and k_4 of the NMOS and k_2 of the PMOS at 3.3 V and 5 V. It sizes each cell on the load of its latest extraction: junction area and perimeter scale with the trial widths, fingers are split as the layout splits them, and the extracted wiring is kept. r k_4 (A) or r k_2 (B) gives the starting first-stage PMOS, equal stage efforts give the second stage (B's NOR2 PMOS at r / k_2 of the PMOS times its NMOS), and the first-stage PMOS is then set until the worst rise and the worst fall of the contending inputs agree at ss 3.0 V, where the delay limit binds (input A in chox_and4a, A and B in chox_and4b). B is sized to A's rows, so that the comparison is fair. C and D take A's committed widths (C with every PMOS as wide as its stage's NMOS), and the study prints them with their predicted and extracted delays. Every candidate is judged against the delay, input capacitance and D-input balance rows of both locked limits files, each tightened by 4 %, and the narrowest that meets all of them is printed with its predicted delay for every arc beside the extracted one. Each CDL is written by hand, and a test holds it within 0.02 um of the printed widths with the same finger counts. After a change to the cell, lay it out, extract it and run the study again until the widths hold.

The stage-ratio study (choxstack/study/stage_ratio.py, build/study/stage_ratio.txt) sizes chox_busdrv4s by "Driving Large Capacitive Loads" in "Circuit Characterization and Performance Estimation". It fits the stage delay of schematic inverter chains with fan-outs of 1.5 to 6 as t_p + t_f f at ss 3.0 V (and prints tt 3.3 V and both 5 V corners), takes k = t_p / t_f, and solves the notes' a = e^((k + a) / a). The load is 16 times the tile's EN capacitance with every slice open, from the committed tt Liberty, and y is that load over the gate of a first stage of Wn = 0.42 um. N = ln y / ln a is rounded to an even count, and the taper is then y^(1/N). The NMOS of stages N-1 and N-3, off with the full supply across while A is low, are drawn at L = 0.8 um and widened by the measured ratio of on-currents. The P to N ratio is the one with the least worst-edge delay at ss 3.0 V, within 1 %, among those that meet the edge-balance and sleep rows of both limits files, each tightened by 4 %. The study simulates each candidate chain with the junctions and wiring of the driver's latest extraction, prints every stage's widths and fingers, the predicted and simulated delay at tt and ss of both supplies, the sleep current of each stage and the input capacitance, and a test holds cells/chox_busdrv4s.cdl to its widths within 0.02 um. Under the locked limits the study chooses r = 2 where the CDL holds r = 2.5, so that test and the checks of the study's sleep current against the extracted driver are listed misses until the driver is sized again.

The late-input study (choxstack/study/late_input.py, build/study/late_input_ss.txt) tells A from D, whose stack is reversed, at ss 3.0 V. Input D rises last with A, B and C high, and one ngspice process gives the delay to X and the fall of the NAND4 output for both extracted cells. Beside each fall stands a Penfield-Rubenstein estimate over the nodes that start charged, which are the NAND4 output in A and also every stack node in D ("Body Effect" and "Switch-Level RC Models" in "Circuit Characterization and Performance Estimation"). Each stack device's equivalent resistance is measured at the source-to-body voltage that the cell's operating point gives it, and node capacitance is counted as in the Penfield study. Wire resistance is left out, because the extracted netlists that both the estimate and the simulation use carry none.

The hand model (choxstack/study/hand_model.py, build/study/hand_model.txt) predicts each slice's delay and late-input delay at ss, sleep current at ff, input capacitance at tt, area and energy per output transition from SKY130 values that it measures, in the terms of the reference notes. `make report` writes doc/comparison.md: every figure of the four slices beside the hand model, the two rankings, with figures within 1 % of each other a tie, the list of misses, the slices that the two rankings put on opposite sides of another slice (a miss never fails CI), sky130_fd_sc_hd__and4_1 at 1.8 V as thin-oxide context, the corner tables of `make corners` and two plots. CI runs both.

benches/and4a.sp is the bench behind A's specification rows (delay, late-input delay, edge balance, sleep current and input capacitance), which signoff runs at each row's corners. benches/and4b.sp, and4c.sp and and4d.sp are the same deck for the rivals and measure their stretch rows.

slice.toml names the generator of each slice. The AND4 slices and stage 2 of chox_busdrv4s are drawn by lclayout. Stages 1 and 3 of the driver hold L = 0.8 um devices, and lclayout's placers returned no placement of stage 4 at its first sizing, so the fallback generator draws those three, and slice.toml gives each reason. doc/layout_notes.md records each lclayout run and the fallback's stages.

## Make targets

| target | builds |
| --- | --- |
| all (default) | library, abutment block and study |
| chox_and4a to chox_and4d, chox_and4a_tile4, chox_busdrv4s | build/gds/CELL.gds and build/lef/CELL.lef |
| chox_busdrv4s_s1 to chox_busdrv4s_s4 | build/gds/STAGE.gds, one finished stage of the driver |
| library | both configurations |
| 3v3, 5v0 | every cell of one configuration, with its Liberty |
| characterise | build/lib/*.lib from the extracted netlists |
| bench-characterise | times the characterisation and counts its ngspice processes and transients |
| specify | rewrites the generated specify block of each cell's Verilog |
| study | build/study/, the sizing study, leakage table, stack factors, Penfield-Rubenstein estimate and stage-ratio study |
| check-leakage | the per-vector rerun of the leakage table |
| datasheet | the generated tables of doc/datasheets/*.md |
| corners | build/study/corners.txt, every slice's bench at sf and fs (0 C, 3.6 V) and ff (125 C, 3.6 V) |
| report | doc/comparison.md and its two plots, and prints the misses of the hand model |
| abutment | build/gds/chox_pairs.gds, every ordered pair of slices side by side and the tile between two chox_and4a |
| views | copies the rebuilt LEF and Liberty to lef/ and lib/ |
| rules | the own thick-oxide rule deck on every build/gds file |
| test | pytest, the own rule deck, signoff, then the report |
| signoff | `signoff run` on the 3.3 V, 5 V and abutment configurations, then the pending list |

## Repository

| path | holds |
| --- | --- |
| tech/ | slice.toml and the lclayout technology file |
| rules/ | own KLayout deck for the thick-oxide and implant rules |
| cells/ | CDL and Verilog of every cell |
| choxstack/ | layout flow, LEF writer, ngspice runner, characteriser and the study |
| lef/, lib/ | committed LEF and Liberty, generated from the finished GDS and the extracted netlist |
| benches/ | ngspice decks for the specification rows |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | design review table, layout notes and datasheets |
| tests/ | tests, tests/cases (own inputs), tests/faults (planted bugs) |

GDS, extracted netlists, waveforms and logs stay in build/ and are never committed.
