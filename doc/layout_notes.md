# Layout notes

These notes record how each slice was laid out and what the lclayout attempt gave. The figures below come from `make chox_and4a` on the build machine (8 cores, lclayout 0.0.18, klayout 0.29.12) at the commit that added them. CI prints the same summary line on every run.

## chox_and4a

lclayout places and routes chox_and4a, so slice.toml names lclayout as its generator and no fallback exists.

The command, as choxstack/layout/generate.py runs it with PYTHONHASHSEED=1:

    lclayout --cell chox_and4a --netlist build/lclayout/chox_and4a.sp \
        --tech tech/lclayout_sky130_g5v0.py --output-dir build/lclayout/chox_and4a \
        --placer meta --route-max-iter 24

| item | result |
| --- | --- |
| widths | NAND4 NMOS 0.97 um, NAND4 PMOS 0.92 um, inverter 0.82 and 1.70 um, one finger each |
| placement | Euler placer, five columns, D nearest the NAND4 output (D C B A, then the inverter) |
| routing | first pass, no rip-up (lclayout prints 0 iterations), of the limit of 24 |
| lclayout's own LVS | SUCCESS |
| run time | 5 to 8 s |
| slice | 12 tracks (6.0 um) by 5.6 um, pins D C B A X on tracks 2 4 6 8 11 |

The first layout (NAND4 NMOS 1.24 um, NAND4 PMOS 0.68 um, inverter 0.77 and 1.68 um) needed 12 routing iterations and 13 to 14 s. The sizing study then narrowed the stack and widened the NAND4 PMOS and the inverter NMOS. The slice kept its five columns, its 12 tracks and its area, and the pins moved by at most 0.34 um along their tracks.

The placement printed by lclayout:

    (VPWR, D, NAND) | (NAND, C, VPWR) | (VPWR, B, NAND) | (NAND, A, VPWR) | (VPWR, NAND, X)
     (NAND, D, S3)  |   (S3, C, S2)    |   (S2, B, S1)    |  (S1, A, VGND)  | (VGND, NAND, X)

The router's limit of 24 is twice the 12 iterations that the first layout needed, and the resized cell routes within it on the first pass. A placement that cannot route stops at the limit, a count, and the build fails there.

Two settings of the technology file decided whether the cell routed correctly:

- The router charges 1e7 for each pin. With wire costs taken straight from sheet resistance, a route across the slice cost more than a second pin, so lclayout joined the NMOS and PMOS gates of each input through the pin and its own LVS failed. Costs are now a few units per nm.
- Diffusion contacts need 0.06 um of diffusion on every side (licon.5c applies in one direction, and lclayout places contacts at the corners), and poly is in the connectable layers so that lclayout fills narrow gaps between poly of one net (poly.2).

## Finishing

The finishing step takes the lclayout GDS through one Magic pass, so nsdm, psdm, npc and hvntm are drawn by the kit's own rules. It checks that Magic left diffusion, taps, poly, li1 and met1 unchanged before it takes the implant layers back. lclayout's own taps are switched off in the technology file. The substrate tap and the well tap are drawn under the rails at the places that slice.toml gives.

The side-edge keep-out of slice.toml (half of each layer's spacing rule for diffusion, taps, poly, li1, met1, met2, nsdm, psdm, npc and hvntm) is checked on every finished slice, so any two slices can abut. Rails, nwell and hvi run to the edges, and hvi runs 0.35 um past them so that abutted slices form one hvi region.

Magic grows hvntm 0.185 um around the 5 V NMOS diffusion, which brings it within 0.17 um of the side edges of chox_and4a. Two abutted copies then broke hvntm.2 (0.7 um) across the junction. hvntm therefore also runs edge to edge, over the band that slice.toml gives below the nwell, and the keep-out holds hvntm outside that band.

The own rule deck (rules/hv_extra.drc) found the substrate tap 0.155 um from the lower hvi edge, short of difftap.22 (0.185 um), which signoff's drc does not judge. The tap now sits 0.03 um above the rail centre.

signoff measures chox_and4a.area_um2 over everything drawn, so the hvi margin counts: 6.7 um by 5.6 um gives 37.52 um2 against the goal of 40 um2, where the boundary alone is 33.6 um2.
