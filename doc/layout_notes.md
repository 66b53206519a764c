# Layout notes

Every slice holds a row of thick-oxide NMOS and a row of thick-oxide PMOS between a VGND rail and a VPWR rail whose centres are 5.0 um apart. It is 5.6 um high over both rails and as wide as a whole number of 0.5 um met2 tracks. lclayout places and routes it from tech/lclayout_sky130_g5v0.py, and the finishing step pads it to its pitch and draws nwell, hvi, the implants and the two taps. Its pins are met2 stripes on fixed tracks, so slices abut side by side in any order. The tile is drawn from four finished slices.

Unless a figure names another commit, the lclayout figures below are those of `make all` at 05b28a4 on an 8-core host (lclayout 0.0.18, klayout 0.29.12), as generate.py printed them. CI prints the same summary line on every run.

## chox_and4a

lclayout places and routes chox_and4a, so slice.toml names lclayout as its generator and no fallback exists.

The command, as choxstack/layout/generate.py runs it with PYTHONHASHSEED=1 (the first line of build/lclayout/chox_and4a/lclayout.log, with paths shortened):

    setarch x86_64 --addr-no-randomize lclayout --cell chox_and4a \
        --netlist build/lclayout/chox_and4a.sp --tech tech/lclayout_sky130_g5v0.py \
        --output-dir build/lclayout/chox_and4a --placer meta --route-max-iter 24

| item | result |
| --- | --- |
| widths | NAND4 NMOS 0.97 um, NAND4 PMOS 0.92 um, inverter 0.82 and 1.70 um, one finger each |
| placement | Euler placer, five columns, D nearest the NAND4 output (D C B A, then the inverter) |
| routing | first pass, no rip-up (lclayout prints 0 iterations), of the limit of 24 |
| lclayout's own LVS | SUCCESS |
| run time | 7.6 s |
| slice | 12 tracks (6.0 um) by 5.6 um, pins D C B A X on tracks 2 4 6 8 11 |

The first layout (NAND4 NMOS 1.24 um, NAND4 PMOS 0.68 um, inverter 0.77 and 1.68 um) needed 12 routing iterations and 13 to 14 s (recorded at 69b09a6). The sizing study then narrowed the stack and widened the NAND4 PMOS and the inverter NMOS. The slice kept its five columns, its 12 tracks and its area, and the pins moved by at most 0.34 um along their tracks.

The placement printed by lclayout:

    (VPWR, D, NAND) | (NAND, C, VPWR) | (VPWR, B, NAND) | (NAND, A, VPWR) | (VPWR, NAND, X)
     (NAND, D, S3)  |   (S3, C, S2)    |   (S2, B, S1)    |  (S1, A, VGND)  | (VGND, NAND, X)

The router's limit of 24 is twice the 12 iterations that the first layout needed, and the resized cell routes within it on the first pass. A placement that cannot route stops at the limit, a count, and the build fails there.

Two settings of the technology file decided whether the cell routed correctly:

- The router charges 1e7 for each pin. With wire costs taken straight from sheet resistance, a route across the slice cost more than a second pin, so lclayout joined the NMOS and PMOS gates of each input through the pin and its own LVS failed. Costs are now a few units per nm.
- Diffusion contacts need 0.06 um of diffusion on every side (licon.5c applies in one direction, and lclayout places contacts at the corners), and poly is in the connectable layers so that lclayout fills narrow gaps between poly of one net (poly.2).

## chox_and4b

chox_and4b is two NAND2 into a NOR2. lclayout routes it at the shared height only with its SMT placer, and that placer runs its solver with no step limit of its own. The placement is therefore made while drawing and committed in tech/chox_and4b.placement.json, and the build only routes from a copy of it with the router's count as its limit. A test fails when the committed placement no longer matches the devices and nets of the netlist that lclayout reads from the CDL.

The attempts on the draft widths (NAND2 0.90 and 1.26 um, NOR2 0.80 and 3.40 um, each NOR2 PMOS in two fingers), with a router limit of 60 iterations, as recorded at 0594c67:

| placer | columns | result | run time |
| --- | --- | --- | --- |
| meta | 8 | routing stopped at the limit | 69 s |
| hierarchical | 10 | routing stopped at the limit | 78 s |
| flat | 8 | routing stopped at the limit | 73 s |
| smt | 8 | routed in 7 iterations, lclayout's own LVS SUCCESS | 19 s |

At the sized widths the same SMT placement routes in 10 iterations, so the limit is 20. The command, as `python -m choxstack.layout.generate chox_and4b` runs it with PYTHONHASHSEED=1:

    setarch x86_64 --addr-no-randomize lclayout --cell chox_and4b \
        --netlist build/lclayout/chox_and4b.sp --tech tech/lclayout_sky130_g5v0.py \
        --output-dir build/lclayout/chox_and4b --placer smt --route-max-iter 20 \
        --placement-file build/lclayout/chox_and4b/placement.json

`python -m choxstack.layout.generate chox_and4b --place` runs the SMT placer again and rewrites the committed file. It is run by hand after a change of devices or finger counts, never in CI.

| item | result |
| --- | --- |
| widths | NAND2 NMOS 0.58 um, NAND2 PMOS 1.12 um, NOR2 NMOS 0.65 um, NOR2 PMOS 2.82 um in two fingers of 1.41 um |
| placement | SMT placer, eight columns: the second NAND2 (D C), the NOR2 (NMOS and the four PMOS fingers), the first NAND2 (A B) |
| routing | 10 iterations of the limit of 20 |
| lclayout's own LVS | SUCCESS |
| run time | 24.2 s |
| slice | 18 tracks (9.0 um) by 5.6 um, pins D C X A B on tracks 2 4 8 14 16 |

The placement printed by lclayout:

    (VPWR, D, N2) | (N2, C, VPWR) | (VPWR, N1, P1) | (P1, N2, X) | (X, N2, P1) | (P1, N1, VPWR) | (VPWR, A, N1) | (N1, B, VPWR)
     (N2, D, S2)  | (S2, C, VGND) | (VGND, N1, X)  |    None     | (VGND, N2, X) |    None      | (VGND, A, S1) |  (S1, B, N1)

lclayout orders some sets of shapes by the addresses of their objects. With address randomisation on, the same placement of chox_and4b routed in two ways from run to run, and its X pin moved between tracks 7 and 9. generate.py therefore runs lclayout under `setarch --addr-no-randomize`, which gave the same geometry in every run, from other folders, with other environments and from another virtual environment. chox_and4a's layout is the same under either setting.

lclayout also labels nets on diffusion, poly and contacts in this cell. Such labels on pieces that the router joins or leaves apart read as shorts and opens in Magic, so the finishing step drops every label that the generator wrote and labels the ports again.

## chox_and4c and chox_and4d

C and D are A's netlist with one change each, so lclayout lays them out as it does A, with the meta placer in five columns, and both route on the first pass of the limit of 24, C in 8.0 s and D in 6.5 s. Both slices are 12 tracks by 5.6 um.

| cell | widths | placement | pins (tracks) |
| --- | --- | --- | --- |
| chox_and4c | NAND4 NMOS and PMOS 0.97 um, inverter 0.82 and 0.82 um | as A, D C B A, then the inverter | D 2, C 4, B 6, A 8, X 11 |
| chox_and4d | A's widths | A B C D, then the inverter, with D at VGND | A 2, B 4, C 6, D 8, X 11 |

D's placement printed by lclayout:

    (VPWR, A, NAND) | (NAND, B, VPWR) | (VPWR, C, NAND) | (NAND, D, VPWR) | (VPWR, NAND, X)
     (NAND, A, S3)  |   (S3, B, S2)   |   (S2, C, S1)   |  (S1, D, VGND)  | (VGND, NAND, X)

## chox_and4a_tile4

The tile is drawn by choxstack/layout/tile.py and not by lclayout: four instances of the finished chox_and4a at its pitch of 12 tracks, so 24.0 by 5.6 um, sharing their abutted rails, taps, nwell and hvi. Nothing inside a slice is redrawn. EN runs on met3 along the bus track that every slice leaves free (y = 2.9 um, 0.33 um wide, edge to edge, so two tiles side by side share EN), with a via2 on each D pin's met2 track. The via2's met2 landing overlaps the top of the D pin's stripe, so no other met2 is added. The D stripes are no pins of the tile, and its LEF covers them as obstructions.

The tile's own ports are labelled in the top cell: EN on met3, Ai, Bi, Ci and Xi on the slices' met2 pins, VPWR and VGND on the rails. The abutment block places the tile between two chox_and4a.

The EN bus crosses the X pins of the slices, with 0.036 fF of coupling to each of X0 to X2 and 0.018 fF to X3 in the extraction of `make all` at 05b28a4. A sharp EN rise (0.03 ns) lifted an idle output by 30 mV at ss 3.0 V with 1 fF on it, 1 % of the swing, in the run recorded at a052954, and the output was back on its rail well before the window's end. The characteriser allows an idle output a glitch of up to 10 % of the swing and holds it within 1 % of its rail at the end of each window.

signoff reads A0 to A3, B0 to B3, C0 to C3 and X0 to X3 as buses and drives their bits together in its arcs check, so all four slices switch in its simulations. Its energy items print one bit's Liberty figure beside the supplies' energy of four slices (194.5 against 776.6 fJ for A0 at tt 3.3 V, 30 ps and 1 fF, in the clean-clone CI run of bcbed72) and pass, so signoff does not judge the tile's energy per arc, and signoff/pending says so. Its EN capacitance, as charge over swing with every slice's stack open, is the state that the Liberty now gives, and the two agree within 0.1 % in all six corners in that run (19.86 to 20.95 fF). Until 05b28a4 the Liberty took EN with one slice open, as each EN arc is, and gave 15.7 to 16.2 fF, so a driver sized from it would have seen up to 27 % more load than it was told.

Since 7237f8b the characteriser takes the A, B and C arcs of the four slices in one transient each. The slices are not quite apart: X of slices 0 to 2 couples 0.061 fF to the NAND4 output of the slice to its right, which falls as X rises once both switch. At 0.3 ns and 10 fF at tt 3.3 V, delay, transition and pin charge move by at most 0.25 % against an arc taken alone, and rise_power of slices 0 to 2 by 0.7 to 1.3 % (tests/test_characterise.py lists those nine arcs as misses). Against the Liberty of 05b28a4, whose arcs were each taken alone, the tile's delays moved by up to 2.4 % and its transitions by up to 1.2 % over the six corners, both at 2.0 ns and 1 fF where a switching neighbour weighs most (cell_rise of A3 at 5.0 V), and its rise_power by up to 1.6 % at 50 fF.

## chox_busdrv4s

The bus driver is four inverter stages, each drawn as a slice of its own at the common height and abutted to the next, as the tile abuts its slices. choxstack/layout/driver.py places the finished stages side by side and joins each output to the next input with a met3 strap through a via2 onto both met2 pins. The last output drops onto the bus track (y = 2.9 um, 0.33 um wide), and the bus runs to the right edge, so that a tile abutted on the right takes it as its EN. The top cell labels A on the first stage's met2 pin, X on the bus, and VPWR and VGND on the rails. The stage pins inside are obstructions in the LEF.

The stages are subcircuits of cells/chox_busdrv4s.cdl. slice.toml names their order, the generator of each with its reason, and the strap heights. Every width, length and finger count is read from the CDL, and a fallback stage takes the pitch and pins that its fingers need, so a new sizing costs a rerun of `make chox_busdrv4s`. The figures below are those of `make test` on the change that added the driver, with the widths of the stage-ratio study on the driver's own extraction.

| stage | NMOS | PMOS | drawn by | tracks |
| --- | --- | --- | --- | --- |
| 1 | 0.61 um at L = 0.8 um, 1 finger | 1.05 um, 1 finger | fallback, because of the L = 0.8 um sleep device | 5 |
| 2 | 1.48 um, 2 fingers of 0.74 um | 3.69 um, 3 fingers of 1.23 um | lclayout, meta placer, routed in 2 of 4 iterations, LVS SUCCESS, 4.0 s | 8 |
| 3 | 7.55 um at L = 0.8 um, 6 fingers of 1.26 and 1.255 um | 12.98 um, 8 fingers of 1.625 and 1.62 um | fallback, because of the L = 0.8 um sleep device | 19 |
| 4 | 18.25 um, 15 fingers of 1.22 and 1.215 um | 45.62 um, 27 fingers of 1.69 and 1.685 um | fallback, because lclayout did not place it | 45 |

The driver is 77 tracks (38.5 um) by 5.6 um. signoff measures chox_busdrv4s.area_um2 = 219.52 um2 with the hvi margins, against the goal of 180 um2, which the driver misses.

The fallback generator (choxstack/layout/fallback.py) draws an inverter as a regular finger array in lclayout's frame, and the finishing step takes it as it takes lclayout's GDS. Fingers are split as lcnetlist splits them for lclayout. NMOS and PMOS gates share columns, so each gate is one poly stripe across both rows, narrower in the PMOS row where that device is shorter. Neighbouring fingers share a contact column of 0.28 um (a licon and 0.055 um to each gate), which gives a gate pitch of L + 0.28 um against lclayout's 1.0 um. Sources run on li1 into the rails, and the drains of each row are joined by a met1 bar, the two bars meeting on the output track. Every gate is contacted on one li1 strap between the rows at y = 2.5 um (fallback.gate_strap_um), where both pins sit, the input on track 1 and the output on the last track.

lclayout draws stage 2 from the same technology file as the slices. Its output pin lies left of its input (tracks 1 and 4), so the straps on either side of it overlap along x and take two heights: y = 2.2 um from stage 1 to 2 and from stage 3 to 4, and y = 1.5 um from stage 2 to 3, each at least 0.37 um from the bus. A via2 landing reaches down or up to the pin's stripe where a strap misses it.

We tried lclayout on stage 4 at its first sizing (NMOS 18.9 um and PMOS 37.8 um, 15 and 23 fingers). Its meta placer ran for 30 minutes and its hierarchical and flat placers for 20 minutes each, one core each, and none returned a placement. From a hand placement (every finger in a column of its own, alternately flipped so that neighbours share diffusion), lclayout routed the stage in 1 iteration, its own LVS SUCCESS, in 42.7 s, 24.0 um wide against the fallback's 19.0 um. At the second sizing (PMOS 36.49 um in 22 fingers) the same hand placement routed in 1 iteration in 43.6 s, 23.0 um (46 tracks) against the fallback's 18.5 um (37 tracks). slice.toml therefore names the fallback for stage 4.

The rule decks taught us four things while the driver was drawn:

- Magic's poly.7 asks for 0.25 um of diffusion past each side of a gate along its whole width. Fingers of two widths, one grid step apart, first stepped the diffusion in the middle of the shared column, 0.14 um from the wider gate. The step now sits 0.25 um past the wider gate, in a column widened to 0.33 um (at most one per row).
- signoff judges each cell alone, where its nwell ends at the side edge, so diff/tap.17 asks for 0.33 um of nwell beside the PMOS diffusion there. The finger array keeps 0.33 um from both side edges, which took stage 1 from 4 to 5 tracks.
- The bus from the output on the last track to the right edge is 0.665 um long, 0.22 um2, under the 0.24 um2 of m3.6. It starts 0.73 um from the edge instead.
- Magic's latch-up rules (LU.2, LU.3) want all diffusion within 15 um of a tap of its well. With the one tap pair at x = 1.0 um, Magic flagged LU.3 on the PMOS at the right end of stage 4 (x = 30.3 to 31.9 um in the driver). The finishing step now adds a pair every 14 um (tap.pitch_um), so stage 4 has taps at 1.0 and 15.0 um. Slices up to 15.35 um wide keep their one pair, and the four slices and the tile came out unchanged.

In chox_pairs the driver follows a chox_and4a and drives a second copy of the tile, which a chox_and4a closes. The met3 bus runs from the driver into the tile, so the block keeps one net, X19, for the driver's X and the tile's EN, and its logic vectors drive A19 with the D inputs. The planted fault driver_finger_lost draws stage 4 with one NMOS finger fewer, and lvs reported XS4/XMN at W = 18.25 um in the schematic and 17.03 um in the layout.

## Finishing

The finishing step takes the lclayout GDS through one Magic pass, so nsdm, psdm, npc and hvntm are drawn by the kit's own rules. It checks that Magic left diffusion, taps, poly, li1 and met1 unchanged before it takes the implant layers back. lclayout's own taps are switched off in the technology file. The substrate tap and the well tap are drawn under the rails at the places that slice.toml gives.

The side-edge keep-out of slice.toml (half of each layer's spacing rule for diffusion, taps, poly, li1, met1, met2, nsdm, psdm, npc and hvntm) is checked on every finished slice, so any two slices can abut. Rails, nwell and hvi run to the edges, and hvi runs 0.35 um past them so that abutted slices form one hvi region.

Magic grows hvntm 0.185 um around the 5 V NMOS diffusion, which brought it within 0.17 um of the side edges of chox_and4a. Two abutted copies then broke hvntm.2 (0.7 um) across the junction (recorded at 8283cc5). hvntm therefore also runs edge to edge, over the band that slice.toml gives below the nwell, and the keep-out holds hvntm outside that band.

The own rule deck (rules/hv_extra.drc) found the substrate tap 0.155 um from the lower hvi edge at 8e3c35f, short of difftap.22 (0.185 um), which signoff's drc does not judge. The tap now sits 0.03 um above the rail centre.

signoff measures chox_and4a.area_um2 over everything drawn, so the hvi margin counts: 6.7 um by 5.6 um gives 37.52 um2 against the goal of 40 um2, where the boundary alone is 33.6 um2.
