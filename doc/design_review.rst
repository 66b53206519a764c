Design review table
===================

This table follows the findings of the plan's design review (R1 to R12), the cases of its second review (S1 and S2), the miss of the first build (B1) the findings of the review after it (T1 to T5) and the findings of the review of the bus driver release (U1 to U4). Each row gives the case that fails, its severity, the fix or the reason for none, and the test or run that covers it. A row whose test is not built yet says so, and its part stands on signoff/pending.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The sleep current at ff is mostly ngspice's default gmin of 1 pS across the reverse-biased junctions.
     - high
     - gmin = 1e-17 and abstol = 1e-16 in the [spice] options of signoff/choxstack_3v3.toml. The project's ngspice runner reads them from there, so the study and signoff simulate with the same options.
     - tests/test_bench.py runs benches/and4a.sp at ff on the extracted netlist with gmin = 1e-17 and 1e-18 and holds the sleep figure within 5 %. With these options the leakage table of `make all` at 05b28a4 gives chox_and4a 0.1049 pA at ff with every input low.
   * - R2
     - Internal energy goes negative on falling-output arcs when the load's C V^2 is subtracted on every arc.
     - high
     - choxstack/characterise.py subtracts C V^2 only where the supply charges the load (output rising) and stops on an energy that is not positive.
     - tests/test_characterise.py holds every falling-output energy positive and compares energy with a separate deck. Its case that the falling energy stays below the rising arc's supply energy failed for input A on the first widths (157.2 against 154.3 fJ at tt, 0.3 ns and 10 fF, recorded at edd573d), because A falling recharges the three stack nodes above it as well as the NAND4 output. On the resized cell it holds for every input at tt, ss and ff, so the case is no longer a listed miss. In the committed lib/chox_tt_025C_3v30.lib at 05b28a4, input A's fall_power is 139.7 fJ against a rising supply energy of 157.8 fJ (its rise_power plus the load's C V^2) at 0.3 ns and 10 fF. signoff's arcs check re-simulates the energies within its bound.
   * - R3
     - Rivals C and D cannot show what they exist to show.
     - medium
     - The late-input delay ranks body effect, and C gives each PMOS the width of its own stage's NMOS.
     - chox_and4c and chox_and4d are built from A's committed widths, which the sizing study prints and tests/test_sizing.py holds to the CDL. choxstack/study/late_input.py measures the late-input delay at ss beside a Penfield-Rubenstein estimate with each stack device's resistance at its source-to-body voltage, which ranks them the same way. In `make all` at 05b28a4 it gave 507.2 ps for A and 570.9 ps for D, and a resistance ratio of 1.277 for D's top device. tests/test_late_input.py compares that ratio from the body effect with a sweep of the source.
   * - R4
     - The stack factor counted off devices with nothing across them.
     - medium
     - choxstack/study/stack.py counts only devices that are off (gate drive below VDD/2) with more than VDD/2 across them in the table session's operating point, and prints the NAND4 stack's own factor beside the cell figure.
     - tests/test_stack.py recomputes the factor at one vector from the printed single-device currents and checks which devices count on a hand-made operating point. At 1110 the counted devices are the D NMOS and the inverter PMOS, and the factor is 1.00 at tt and ff in the stack reports of `make all` at 05b28a4.
   * - R5
     - The Penfield-Rubenstein estimate left out gate and overlap capacitance.
     - medium
     - choxstack/study/penfield.py adds the inverter's gate capacitance and the overlap of every device on each node, all measured in ngspice, to the extracted wiring and junction capacitance, and compares with the NAND4 fall when A rises last.
     - tests/test_penfield.py (a three-node ladder against a hand sum in both node orders, R_eq and junction capacitance against second calculations). At tt the estimate is 310.3 ps against a simulated 192.7 ps (1.61 times high) in build/study/penfield_tt.txt of `make all` at 05b28a4, and every CI run prints both.
   * - R6
     - The per-vector rerun cannot see the all-ones fault, which moves only the sleep mark.
     - high
     - `make check-leakage` (choxstack/study/leakage.py --check) finds the sleep copy itself, by its inputs read back low, and fails on a sleep mark on another vector or value.
     - tests/test_leakage.py (a mark on another row, rows off by just over 1 % and 0.01 pA, a missing row) and the [[fault]] leakage_reads_all_ones, which signoff's faults check lists as caught in every CI run.
   * - R7
     - A stack cut planted in the CDL is drawn into the layout, so LVS sees no difference.
     - high
     - The fault is planted in the layout path only. tests/faults/stack_node_cut.patch makes the finishing step cut the NMOS diffusion between the B and C gates, and cells/chox_and4a.cdl is never touched.
     - The [[fault]] stack_node_cut of signoff/choxstack_3v3.toml. signoff's faults check lists it as caught by lvs (two unmatched source/drain nets) in every CI run.
   * - R8
     - The hvi fault does nothing when a generator goes through Magic, because Magic writes hvi back.
     - high
     - The Magic pass runs before the finishing step draws hvi, and write_final in choxstack/layout/finish.py writes build/gds/CELL.gds as the last step. tests/faults/hvi_lost.patch deletes 75/20 there, so the damage holds whichever generator ran.
     - The [[fault]] hvi_lost of signoff/choxstack_3v3.toml. signoff's faults check lists it as caught by lvs (the devices extract as nfet_01v8 and pfet_01v8) in every CI run. drc passes on the damaged file, as the plan's probe found.
   * - R9
     - A variant that does not route costs ten minutes of every CI run.
     - high
     - slice.toml names each cell's generator, and CI runs only that path and fails when it fails. The router's limit is a count, 24 for chox_and4a, twice the 12 iterations that its first layout needed (recorded at 69b09a6). The resized cell routes on the first pass (0 iterations in `make all` at 05b28a4).
     - tests/test_layout.py (generator entries and fallback reasons). Every CI run prints the iteration count and time of the lclayout run.
   * - R10
     - The study's separate ngspice processes blow their budget.
     - high
     - One deck holds 16 copies of the cell for the rerun, and one deck holds every distinct device.
     - The table, the rerun and the single devices take one ngspice process per corner each.
   * - R11
     - Characterisation with the tile did not fit the budget.
     - high
     - A 5 by 5 grid for slices and 3 by 3 for the tile, one transient per grid point and input, one ngspice process per cell and corner.
     - `make bench-characterise` prints the run's wall time, processes and transients. In `make all` at 05b28a4 on an 8-core host, the 3.3 V characterisation ran 15 processes (five cells at three corners) in 401.0 s. Each corner of chox_and4a took 62.1 to 70.3 s for 100 transients, the other slices 59.8 to 92.9 s, and the tile chox_and4a_tile4, built since a052954, 391.2 to 401.0 s for 144 transients, which sets the wall time.
   * - R12
     - A template change reran the whole flow with room for one retry.
     - medium
     - The Makefile has a target per cell (make chox_and4a) and per configuration (make 3v3), and `signoff run --only drc,lvs,pex,lef` serves while drawing.
     - The targets are used by `make test` in CI.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The template set no distance from the side edges, so two slices that each pass alone could break spacing or short when abutted.
     - high
     - slice.toml holds a side-edge keep-out of half the spacing rule for diffusion, taps, poly, li1, met1, met2, nsdm, psdm, npc and hvntm, and the finishing step refuses a slice that breaks it. Rails, nwell and hvi run to the edges. The first abutted block showed hvntm.2 failing across the junction (Magic grows hvntm 0.185 um past the outer NMOS diffusion, 0.17 um from the edge), so hvntm now runs edge to edge over a band that slice.toml fixes for every slice.
     - tests/test_layout.py places a shape on each layer just inside and just past the keep-out at both edges. choxstack/layout/abutment.py builds chox_pairs, in which every ordered pair of slices meets once, and `signoff run signoff/choxstack_abutment.toml` judges its drc, lvs, lef and logic in every CI run (tests/test_abutment.py covers the pair order).
   * - S2
     - The tile's EN energy tables each count four switching slices and three extra loads.
     - medium
     - choxstack/characterise.py takes each EN-to-Xi energy arc with only slice i's A, B and C high and the other slices' inputs low, and the tile's Liberty says so in its header. EN's rise_power comes out negative (-7.2 fJ at tt 3.3 V, 0.3 ns and 10 fF in the committed lib/chox_tt_025C_3v30.lib at 05b28a4), because EN couples to VPWR in four slices and the bus and that charge returns to the supply as EN rises, so the check holds rise plus fall positive for an input that feeds several outputs.
     - tests/test_characterise.py composes EN-to-X0's energy from chox_and4a's own D arc, three idle slices and the bus's coupling to VPWR, and holds the tile's figure to it. It also holds the tile's A, B and C arcs of one slice each, which are taken four slices at a time, to chox_and4a's own A, B and C arcs within 1 % on the stand-in tile. signoff's arcs check does not judge the tile's per-arc energy (it switches A0 to A3 together as a bus), and signoff/pending says so in a 'tool:' row (157.1 against 145.1 fJ for one slice's D arc on the stand-in tile, far from the four slices' 580 fJ, recorded at a052954). In the committed lib/chox_tt_025C_3v30.lib at 05b28a4, EN to X0 comes to 157.9 fJ for both edges against 145.1 fJ for chox_and4a's D arc.

Miss of the first build and the review after it
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - The first chox_and4a was sized with the notes' 1/n stack rule on the schematic alone. After extraction it was 0.753 ns at ss against 0.6 ns, 0.15 ns slow, and its D-input balance was 0.729 at tt against 0.8, because four stack NMOS carry 0.367 of one device and not 1/4, and junction and wiring capacitance added 0.10 to 0.16 ns (figures recorded at 293c9bc).
     - high
     - choxstack/study/sizing.py sizes the cell on the load of its own latest extraction (junction area and perimeter per um of width, the extracted wiring kept), with the stack ratios that choxstack/study/mobility.py measures. The CDL now holds 0.97, 0.92, 0.82 and 1.70 um.
     - The resized cell in `make all` at 05b28a4: 0.572 ns at ss, balance 0.990 and 4.29 fF at tt in the sizing study, and 0.105 pA at ff in the leakage table. tests/test_sizing.py holds the committed widths to the study's choice within 0.02 um.
   * - T1
     - Equal DC currents (NAND4 PMOS at r k_4 times the stack NMOS, inverter at r) leave no sizing under the input limit that meets 0.6 ns with margin, because on the A-falling arc one NAND4 PMOS also charges the three stack nodes.
     - high
     - r k_4 and r give only the starting widths. The inverter NMOS follows from equal stage efforts with the stack driving like k_4 times its width, its PMOS is r times that within one finger, and the NAND4 PMOS is set by transient simulation until input A's output rise and fall agree within 1 %. The balance is taken at ss 3.0 V, where the delay limit binds, and not at tt as the plan states: a probe of the study's stand-in deck on the first extraction (recorded at 293c9bc), over a grid of widths in 0.1 um steps, gave 0.58 to 0.61 ns at ss 3.0 V for every sizing with A balanced within 5 % at tt and under 5 fF at 5 V, because at 125 C the stack slows more than the PMOS. The D-input balance row at tt checks the result. The search has hard bounds (one finger per device, so five columns and 12 tracks) and counts (8 balance rounds, 4 candidates simulated at every corner), and fails naming the limit it could not meet.
     - tests/test_sizing.py: the balance just inside and just past its tolerance after the last round, a candidate just past each limit, the evaluation count one short, the deck text. tests/test_mobility.py compares k_2 with the middle node solved from single-device sweeps. The study prints its predicted delay for every arc at four corners beside the extracted one, and the test holds them within 3 %.
   * - T2
     - A layout sized at 3.3 V fails the 5 V rows: on the first widths the D-input balance was 0.617 at tt 5.0 V against 0.75 (recorded at 293c9bc).
     - high
     - The study reads both locked limits files and judges every candidate on the delay at tt and ss, the input capacitance and the D-input balance at tt, at 3.3 V and at 5 V, each limit tightened by 4 %.
     - tests/test_sizing.py reads the rows of both files. The sizing study of `make all` at 05b28a4 gives 0.329 ns, balance 0.922 and 4.40 fF at tt 5.0 V and 0.414 ns at ss 4.5 V, inside every 5 V limit. The 5 V configuration (signoff/choxstack_5v0.toml, Liberty at 4.5, 5.0 and 5.5 V) is built and signed off since 6d4f4d9.
   * - T3
     - Leakage for every one of the tile's 8192 input states would cost about 40 minutes of CI.
     - high
     - The tile's Liberty gives seven stated states, each from a real tile run: all inputs low, all high, EN high with one slice's A, B and C high (for each slice), and EN low with every other input high. cell_leakage_power is their mean, and the header names the states.
     - tests/test_characterise.py holds each state within 2 % of the sum of the four slices' own figures at the same levels (every state within 0.2 % on the stand-in tile, recorded at a052954). In the committed lib/chox_tt_025C_3v30.lib at 05b28a4, all inputs low gives 2.631 pW against four times chox_and4a's 0.659 pW.
   * - T4
     - The hand-model ranking cannot tell A from D, whose NAND4 stacks differ only in order, where their figures lie within the noise of routing.
     - medium
     - choxstack/report.py ranks the slices by the hand model and by the extraction with a tolerance of 1 %: figures within it are a tie, which matches either order, and a slice is a miss only where the two put it on opposite sides of another slice by more than the tolerance. The late-input delay and the energy of the D arc, which the stack order separates, are in the hand model and the ranking, and the report states which figures of A and D part.
     - tests/test_report.py gives the ranking unequal values in both orders for every figure, ties just inside and just outside the tolerance, and a missing figure, which fails the report. doc/comparison.md lists the misses of each CI run. On the study of `make all` at 05b28a4 they are C and D on the late-input delay, where the hand model counts D's stack nodes, charged to about 2.3 V, as fully charged.
   * - T5
     - Variant B routed at the shared height only with lclayout's SMT placer, which calls its solver with no step limit, so CI could not bound its layout time by a count.
     - medium
     - chox_and4b is placed while drawing (`python -m choxstack.layout.generate chox_and4b --place`) and its placement committed in tech/chox_and4b.placement.json. CI only routes from a copy of it, with the router limit of 20, twice the 10 iterations that the route took in `make all` at 05b28a4, so B needs no fallback generator. On the draft widths the meta, hierarchical and flat placers each stopped at a limit of 60 iterations after 69 to 78 s (recorded at 0594c67). Because lclayout orders some shapes by object address, routing repeated only with address randomisation off, and generate.py runs lclayout under setarch for every cell.
     - tests/test_placement.py holds the committed placement to the devices and nets of the netlist written from cells/chox_and4b.cdl, and fails a placement with a device missing, added or moved to other nets. Every CI run prints the iterations and time of the route.

Findings of the bus driver review
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - U1
     - lclayout draws every gate at the technology file's 0.5 um, so it cannot draw the L = 0.8 um sleep NMOS of chox_busdrv4s, and lvs would fail on L.
     - high
     - A stage with any device at another L is drawn by the fallback generator (choxstack/layout/fallback.py), and slice.toml gives the reason. Stages 1 and 3 of chox_busdrv4s, whose NMOS are the L = 0.8 um sleep devices, go that way, and so does stage 4, which lclayout's placers did not place.
     - tests/test_driver.py refuses lclayout for a stage whose gate is just past the technology file's length, passes the same stage named fallback, and holds every stage that slice.toml gives to lclayout to gates of that length. signoff's lvs matches the driver's L = 0.8 um devices in both configurations in every CI run.
   * - U2
     - CI passes 60 minutes on two cores once the bus driver release adds about 13 minutes to a run that took 50 to 56.
     - high
     - The tile's A, B and C arcs are taken for all four slices in one transient each, so a tile corner takes 65 transients instead of 144 (7 a grid point and two for EN's capacitance). Each arc keeps its own delay, transition and pin charge, and its energy is a quarter of the transient's.
     - tests/test_characterise.py takes every A, B and C arc of the extracted tile alone and four at a time at tt 3.3 V, 0.3 ns and 10 fF, and holds delay, transition and pin charge within 0.5 % (all within 0.25 %). Energy misses on nine arcs: rise_power of slices 0 to 2 comes out 0.7 to 1.3 % above the arc taken alone, because X couples 0.061 fF to the next slice's NAND4 output, which falls as X rises once both switch. Those cases are listed misses, rise plus fall holds within 0.5 % on every arc, and signoff/pending carries the row. The clean-clone CI run of bcbed72 on two cores (taskset -c 0,1, empty HOME) took 2776 s, with characterisation at 595 s for 3.3 V and 603 s for 5 V, against 850 s and 822 s recorded for the same run of 05b28a4. README gives every step of it.
   * - U3
     - signoff's logic check on the enable row, with 193 inputs, would walk hundreds of vector steps at 3.5 to 7 s a step.
     - high
     - The row's configuration gives a short stated vector sequence, as chox_pairs does, and README says that logic ran on those vectors only.
     - Not built yet: chox_enable_row stands on signoff/pending.
   * - U4
     - The row's sleep limit of 15 pA does not follow from its parts' own limits (64 slices at 0.5 pA and the driver at 5 pA allow 37 pA), so a failing row would not point at its cause.
     - medium
     - The limit is an allocation of 0.2 pA a slice and 2 pA for the driver, and the study checks each part against its share.
     - Not built yet: the study of the enable row stands on signoff/pending with the row.
