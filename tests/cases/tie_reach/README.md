# tie_reach cases

Layouts for the tests of modquad.tie_reach, written for this project. Each
file gives a cell name and its rectangles as [layer, datatype, x1, y1, x2,
y2] in um, on the kit's GDS layers: Activ 1/0, Cont 6/0, pSD 14/0, NWell
31/0. The test writes each case to a GDS file of its own before measuring.

- diffusion_over_tie.json: N+ active 10 by 30 um with a contacted tie
  1.6 um under it; its top edge is 31.6 um from the tie.
- strip_touching_reach.json: a 50 um strip of N+ active whose near end is
  1.6 um from a tie, so that only its far part lies beyond 20 um.
- well_and_pmos.json: N+ active in an NWell and a PMOS diffusion far from any
  tie, and N+ active in the p-well whose far edge is 7 um from a tie.
- uncontacted_tie.json: N+ active beside a p+ tie that holds no contact.
