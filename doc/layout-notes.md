# Layout notes

How the library draws each primitive, composite and cell, and why. The checks
that read the layouts back (rings, centroids) are in the design notes; the
rule values are in the library's rule table, each named by its rule.

## Technology

- We type no layer number. Every (layer, datatype) comes from the kit's
  KLayout layer properties, whose entries read `name.purpose - L/D` with a
  source `L/D@1` ("osslinkcells: architecture", section 4); an entry whose
  name and source disagree stops the build. urpm is named there without a
  purpose, so the resistor reads it by itself.
- A rule value carries the rule's own name (m1.2, capm.11), so it can be found
  in the kit's KLayout DRC deck or in the DRC section of Magic's tech file.
  Where the two decks differ we draw to the stricter and say so beside the
  value: capm.11 is 1.34 um in Magic's full rules and 0.5 um in the KLayout
  deck; HVI encloses diffusion by 0.185 um, the growth Magic's output gives MV
  diffusion, over the rule's 0.18 um.
- Every coordinate is checked against the 5 nm grid. A gate of an odd number
  of grid steps has its middle between two grid points: we snap its contact
  down, and widen a composite's bar by one step so its label lands on the grid.
- An lvt device under 0.42 um per finger has no model bin, and every ngspice
  run with it stops with "could not find a valid modelname" (Design review of
  the plan, R11): the MOS primitive refuses it, and L under 0.35 um. The native
  nfet's bins run from L = 0.5 um up to but not including 0.908 um (0.905 um
  is the last grid point) and from W = 0.42 um up to but not including 101 um
  per finger; ngspice leaves the upper ends of a bin open.

## Cells, ports and vias

- A primitive is a cell of its own; a parent places it and reads its ports
  back, moved and mirrored with it.
- Only the top cell of a GDS labels its ports: signoff's drawn check wants
  every port labelled on metal in the top cell, and a label left in a subcell
  would name a net twice after flattening.
- A via stack has one cut per level. Every landing pad takes the
  one-direction enclosure on all four sides, so it holds whichever way the
  wire leaves it; li1, met1 and met2 pads grow to the least area.

## MOS device (nfet_01v8_lvt, pfet_01v8_lvt)

- Diffusion along x, gates across it. Regions alternate s and d from the left,
  so an even finger count ends on s.
- An end region is 0.285 um (licon.11, the contact, licon.5c), which also
  meets poly.7; a region between two gates is 0.28 um.
- Each region has a contact column and an li1 stripe down to its met1 strap
  below the row: the near strap just under the diffusion, the outer strap
  m1.2 below it; stripes to the outer strap pass under the near one. Straps
  are 0.34 um high, enough for a via.
- The gate bar starts 0.185 um above the diffusion, so its contact keeps
  licon.9 + psdm.5a from p diffusion; that also meets licon.14 to n
  diffusion, so one value serves both kinds.
- One npc box covers all the gate contacts: two boxes would sit closer than
  npc.2.
- The device has no well or tap: the cell that places pfets draws one nwell
  for all of them.

## Taps

- A strip one contact high with licon.7 above and below (0.41 um), contacts
  at 0.36 um pitch: ct.2 between the mcons stacked on the licons sets it, not
  licon.2. li1 and a met1 rail cover the whole strip.
- A p tap ties the substrate; an n tap ties the nwell its cell draws round it.

## Guard rings

- A closed band of tap as wide as a tap strip. The top and bottom pieces run
  the full length and the sides fit between them, so the four pieces abut
  into one loop. li1 and met1 bands lie over it; a contact sits at each
  corner square's centre and the rest are spread evenly on the grid, never
  closer than the tap pitch.
- A p ring is tap under psdm in the substrate (port b). An n ring is tap
  under nsdm in one nwell over the ring and its hole, so the pfet inside
  shares the well (port w).
- The least hole side is 0.63 um: the implant reaches nsd/psd.5a into the
  hole from each side, and nsd/psd.1 must remain across.
- The generator that draws a ring declares it and what it guards (Design
  review of the plan, R12); the ring check tests the declarations and never
  looks for loops (the design notes, Ring check). The build writes the
  declarations beside the GDS as JSON, in um in the top cell's frame:

      {"cell": "TOP", "rings": [{"name": "ring", "kind": "p",
        "outer": [x0, y0, x1, y1], "inner": [x0, y0, x1, y1],
        "guards": ["nfet"], "guarded": [x0, y0, x1, y1]}]}

  outer and inner are the band's edges, guarded the box of the guarded
  diffusion; "cell" may be left out when the GDS has one top cell. A
  declaration moves with its cell (mirror, then move).

## Standalone MOS cells

- The device sits at no move inside its ring; the hole is the device's extent
  grown by 0.38 um (psd.1) on every side. The ring's implant reaches
  nsd/psd.5a into the hole, which leaves 0.255 um to the device's outermost
  shape: past m1.2 between the straps and the ring's met1, li.3, poly.5 and
  licon.4 (the ring's contacts to the device's npc).
- HALO: an nfet cell's outermost shape is its ring's psdm, so half of psd.1
  keeps two cells' implants apart, and tap to tap (difftap.3) then holds with
  room. A pfet cell's outermost shape is its nwell, so half of nwell.2a
  keeps two wells apart, which also covers difftap.9 (ndiff to nwell) and
  difftap.10/11 (p tap to nwell) against any neighbour.

## Native nfet (nfet_03v3_nvt)

- Magic reads a gate as nnfet (extracted as nfet_03v3_nvt) where diffusion and
  poly overlap under NSDM, LVTN, HVI (thick oxide) and LVID (areaid.lvNative),
  with no PSDM. Without LVID the same gate is an mvnnfet (nfet_05v0_nvt);
  without HVI it is a thin-oxide nfetlvt.
- So we draw the lvt nfet's device and add HVI round the diffusion and poly
  (hvdifftap.22; no gate poly may straddle it, hvpoly.14), HVNTM, the MV n+
  tip implant, round the diffusion (hvntm.3), as Magic writes it for an
  nnfet, and LVID over the gates as far as LVTN.
- The standalone cell puts a thin-oxide p tap strip (port b) under the
  straps, outside HVI by hvdifftap.23 and clear of HVNTM by hvntm.6a.
- HALO is 0.7 um, hvi.2a and hvi.5, whatever the neighbour's own halo: HVI is
  the cell's outermost layer on three sides.

## MIM capacitor (cap_mim_m3_1)

- W along x, L along y. The capm (W x L) is the device, from which Magic
  extracts W and L. The met3 bottom plate (port bot) is the capm grown by
  capm.3. A via3 array sits capm.4 inside the capm's edge at via3.1/via3.2
  pitch, centred on the grid; the met4 top plate (port top) is that array
  grown by m4.3.
- The met4 stays inside the capm, as the kit's own MIM generator draws it.
  Magic's extraction still counts the met4 over the met3 (it does not take
  the capm for a shield): about 4 % of the device's C, top to bottom, besides
  the device line.
- No tap: a MIM has no diffusion.
- HALO is capm.2b (1.2 um) on each side: two cells keep their bottom plates
  capm.2b apart, and another cell's met3 that far from the plate is capm.11
  from the capm.
- A side is at most 30 um, the largest the kit's generator draws; no capm rule
  gives one.
- The library's C is the kit model's, ca (W + dw)(L + dw), with mismatch off:
  the kit's process spread is a corner term of the hand analysis (Design
  review of the plan, R6).

## Poly resistors (res_high_po, res_xhigh_po)

Magic reads poly as a precision-resistor body (xhrpoly for res_high_po,
uhrpoly for res_xhigh_po) where it lies under poly.res, npc, and rpm with psdm
(res_high_po) or urpm (res_xhigh_po). Poly under rpm or urpm but outside
poly.res is a head (xpc): Magic takes the whole head as the contact to li1 and
grows it 0.08 um back into poly.res, so it extracts l = body + 0.16, which is
the poly.res length. We draw each segment as the kit's generator draws one
device:

| layer | drawn |
| --- | --- |
| poly | W wide: the body, and a head 2.08 um past it at each end |
| poly.res | W x L, the body; L is the device's L |
| licon | 0.19 x 2.0 um slots from the body's edge, inside the poly by the head's growth, 0.52 um apart across W (Magic's contact slots) |
| li1 | over each head, from the head's growth inside the body |
| mcon, met1 | over each head |
| npc | the segments' poly grown by 0.095 um, one box |
| rpm or urpm | the poly grown by rpm.3, at least rpm.1a wide, one box |
| psdm | over the rpm and the tap strip, one box |

- Segments stand side by side, Magic's poly.2 among precision resistors
  apart, bodies along y. No segment bends: signoff's LVS lets a bend that no
  PCell drew differ by 2 W. Neighbouring heads are joined in li1 and met1,
  at the top and the bottom in turn, so the segments run in series from r0
  (segment 0's bottom head) to r1.
- The least segment L is 0.51 um, so that what the heads leave of the body
  keeps Magic's body width (0.35 um); the generator's lmin is less.
- The standalone cell adds a p tap strip (port b) poly.9 under the bottom
  heads; it ties the substrate, the devices' third terminal. Its psdm merges
  with the resistor's, so rpm and psdm are the cell's outermost shapes.
- HALO is half of rpm.2 (0.42 um): two such cells keep rpm.2 between their
  rpm, and with any other cell's halo the neighbour's shapes start 0.61 um or
  more from this rpm, past psd.1 between implants, Magic's rpm to n diffusion
  (0.325 um from the rpm: rpm.3 + rpm.6 + nsd.5a), rpm to poly (rpm.3 +
  rpm.7) and poly.9 (0.28 um from the rpm).

## Composite rows (mirror, pair)

- A unit is two fingers of W/L sharing their drain (S G D G S). It carries
  current both ways across the gate, so any difference between a gate's two
  sides cancels inside the unit, and units of different drains can stand next
  to each other in any order, sharing only sources.
- A row is `dummy | unit | ... | unit | dummy` on one diffusion strip. Each
  dummy is one finger of the same W/L with its gate and both diffusions on
  the source s: off at any bias, and LVS drops it as a shorted device on both
  sides. A dummy's gate pad joins the end region's stripe beside it in li1.
- Drawn as the MOS device: diffusion bars below the row and gate bars above
  it, nearest first, each m1.2 past the one before. The nearest gate bar
  takes an mcon straight on each gate's li1 pad; an outer one an li1 stripe up.
- The ring's hole is the row's extent grown as for the standalone MOS cells:
  a p ring for nfet rows, an n ring and its nwell for pfet rows, and the same
  HALO.
- The source s and the ring (b or w) are separate ports: the bench or cell
  that uses the row ties them, since a cascode's source is not the rail.

## Current mirror (nmirror, pmirror)

- ref_units diode-connected units (drain = gate = in) and out_units output
  units (drain out), gates on in, sources on s: out/in = out_units/ref_units.
- The fewer units are spread evenly among the more. Of N places, the k-th of
  n few units goes at (2k + 1) N / (2n) - 1/2, symmetric about the row's
  middle, rounded toward the middle (a place on the middle itself, down), so
  the pattern reads the same both ways wherever it can. Places stay at least
  N / n >= 2 apart before rounding and never collide.
- ref 2, out 4 gives OROORO, drawn dOORROOOORROOd. ref 1, out 3 gives OROO:
  one ref unit among an even number of places cannot sit on the middle, so
  its centroid is half a unit off.
- Bars below the row, nearest first: in, out, s; the gate bar in above. Each
  ref unit's drain meets the gate bar in met1 straight over its drain region.

## Matched pair (npair, ppair)

- Sides A (d1, g1) and B (d2, g2) of `units` units each, common source s.
- Units run ABBA ABBA ...: for an even count the two sides share one
  centroid. For an odd count the row ends in AB, (ABBA)^k AB: no order of one
  row gives an odd count one centroid (the places' sum, n (2n - 1), is odd),
  and this order leaves the centroids 1/units of a unit apart, the least there
  is. units 2 is drawn dAABBBBAAd.
- Bars below the row, nearest first: d1, d2, s; above it g1, then g2.

## Unit-cap array (C1, C2)

Placement. Cells are counted from the centre of the inner grid (inside the
ring of dummies); a set of cells has its centroid there when its offsets sum
to zero.

- A pair of cells mirrored through the centre sums to zero, so an even count
  is made of such pairs.
- On an inner grid with an even side every offset along it is an odd number of
  half-pitches, and an odd number of them never sums to zero: odd counts need
  both inner sides odd, a grid with a centre cell. The odd part is then the
  centre cell (one capacitor at most) or a triple a, b, -(a + b). The mirror
  of a triple is a triple too, so two odd capacitors share a triple and its
  mirror, and a lone triple's mirror goes to dummies. A capacitor of one unit
  must take the centre, so two of them are refused.
- The rest go in mirrored pairs from the centre outwards, each pair to the
  capacitor furthest behind its share, so every capacitor spreads over the
  whole array; pairs left over are dummies.
- The grid is the first that fits in order of the array's area (ring
  included), then squareness, inner rows never more than inner columns. The
  search is bounded by count: inner sides up to 2n + 4 cells for n units.
- The unit counts may differ: the build also draws C2 at half its units
  (rounded down, at least one) beside a whole C1 (Design review of the plan,
  R4).

Drawing. Every unit is the same MIM cell on one pitch, so the capm centres
sit exactly on the grid and the centroids coincide where the grid's do.

- met3, the shared bottom plate: a strip along each row of units, the strips
  joined by a strip at each side and one below the bottom row (port bot,
  clear of every capm). No met3 lies under the channels between rows, so the
  tracks there lie over no plate.
- met4 only for the top plates (no via4 or met5). Each channel between rows
  holds one track, C1's in even channels and C2's in odd ones, and the rows
  take turns: in odd rows C1's units reach down to their track and C2's up,
  in even rows the other way. No stub crosses a track and no track of one
  capacitor runs beside one of the other. C1's tracks end on a bus left of
  the array (port c1), C2's on one to the right (port c2). Every channel has
  its track whatever the placement, so equal counts get equal wiring. Two
  capacitors at most: a third would need via4 and met5.
- A dummy's met4 plate runs left into the gap beside it onto a via3 column
  landing on its row's strip, capm.5 off the capm: both plates on bot, a
  shorted device that LVS drops, so the netlist lists no dummies.
- Columns are capm.2a apart; the via3 landing fits that gap with capm.5 on
  both sides. Rows are capm.2b plus twice capm.3 apart: the bottom plates of
  two rows face each other across the channel without met3 between them
  (KLayout's capm.2b), which also keeps a row's strip capm.11 from the next
  row's capm. A unit's plate over 3 um wide brings in m4.5ab: the track in
  the middle of the channel and the buses keep it from the plates.
- HALO is capm.2b: the bottom plate's outer edge wants it to any other met3
  (KLayout's capm.2b_a), and with the plate's margin round the capm it is
  also capm.11 from a neighbour's met3 to a capm here.

## Primitive library and abutment sweeps

- Each device primitive is signed off at two or three sizes, each alone with
  its own taps or ring, and in one abutment sweep cell per primitive that
  holds it beside every primitive on each side and in each flip, as
  separately labelled islands (Design review of the plan, R10: one cell per
  pair would multiply the sign-off runs). The layout and the schematic of
  every cell come from the same lists, so they cannot drift apart.
- Every standalone cell keeps its shapes HALO inside its boundary, and a sweep
  places two cells (each at its first size) with their bounding boxes
  HALO_a + HALO_b apart, boundaries touching: a DRC error in a sweep island
  is a HALO too small.
- Islands stand 4 um apart, past nwell.2a with the halos, eight to a row, so
  no two interact.
- Every p tap sits on the one substrate, so every b port is the net vss.
- The mirror and pair benches run 100 nA into each reference or side.

## CMOS cell frame (inv, clinv, nor2, schmitt, dff)

- Bottom to top: p tap rail (vss), nfet straps, nfet diffusion, nfet gate
  bar, pfet gate bar, pfet diffusion, pfet straps, n tap rail (vdd). The
  pfets are mirrored about x so their gate bars face the nfets'. One nwell
  covers the pfets and the n tap.
- Strap to rail 0.20 um: li.3 between the stripes' ends and the tap's li1,
  m1.2 between the metals.
- n to p diffusion across the gate bars 1.30 um: each side's npc reaches
  0.505 um past its diffusion (the gate contact's offset, the contact and
  licon.15), and npc.2 (0.27 um) lies between the two npc boxes.
- Side by side 0.80 um from diffusion to diffusion: psd.1 and lvtn.2 between
  the implants.
- Rails and wells reach 0.20 um past the outermost device.

## inv

nfet under pfet; the gate bars joined in met1 (in), the drains by a met2
strap (out), the sources jumped to the rails.

## clinv

- A limiter pfet (gate vbias, mirrored from the bias cell) in series with the
  inverter's pfet limits the pull-up, so out falls once the nfet's current at
  v(in) exceeds the limiter's: that input voltage is V_M ("osslinkcells:
  architecture", section 2, Decision margin). The limited pull-up also sets
  out's recovery after the ramp is reset (Design review of the plan, R2).
- Right column the inverter (nfet under its pfet), left column the limiter;
  the node mid joins the limiter's drain and the inverter pfet's source on
  their near straps.

## nor2

- y is ph_tr. Both inputs idle low (j_1 and j_2 each through an inverter), so
  y idles high and falls when either clinv trips ("osslinkcells:
  architecture", section 2, Signal path).
- Each row is one strip of two single-finger gates: nfets `vss | a | y | b |
  vss` in parallel, pfets `vdd | a | mid | b | y` in series with mid left
  without contacts. A second finger of a and b would need crossing gate
  straps, so the cell draws one.
- The gate straps run straight across the gate gap, so the n and p bars of b
  must overlap by m1.1: 2 L_short - L_long >= m1.1 (L 0.35 um against up to
  0.56 um).

## schmitt

- Six transistors, inverting: bpsk is high while sin is low. MN3 (vdd to xn)
  and MP3 (vss to xp), gated by bpsk, feed the output back into the middle
  nodes of the input stacks and so set the hysteresis ("osslinkcells:
  architecture", section 2, Quantizer and its input bias; the trip points
  are in the hand analysis). The input bias of sin is not part of this cell.
- Left to right:

      pfet row:  MP3 [vss | bpsk | xp]    MP1 [vdd | sin | xp] MP2 [xp | sin | bpsk]
      nfet row:                           MN1 [vss | sin | xn] MN2 [xn | sin | bpsk]    MN3 [xn | bpsk | vdd]

- Each input stack is two devices abutting on one strip: the second is
  placed so that its source contacts fall on the first one's drain contacts,
  which leaves one region between the two gates, as between the fingers of
  one device, and no wire on xn or xp inside a stack. The two devices of a
  stack therefore need one width.
- MN3 and MP3 stand beside their stacks, a column gap away; xn and xp run
  from the stacks' shared columns to them in met1 on the near straps, over
  the other regions' li1 stripes. The feedback devices sit on opposite sides
  so that the one met1 strip each needs to the far rail (MN3's drain up to
  vdd, MP3's drain down to vss) runs along an empty column at the cell's edge.
- bpsk is a met2 tree: a vertical from MN2's drain to MP2's drain, with a
  branch to each feedback gate. sin is the four input gates joined in met1
  across the gate gap.
- MP3's source and drain are drawn the other way round from the schematic's
  (vss on the region the primitive calls s): a MOS is symmetric and LVS swaps
  the two.

## dff

- A static falling-edge flip-flop that samples bpsk_b on ph_tr's fall
  ("osslinkcells: architecture", section 2, Senses and edges).
- clkb = not clk and clkp = not clkb come from the cell's own two inverters,
  so the gates see equal local edges whatever drives clk.
- A transmission gate (an nfet and a pfet side by side) conducts while its
  nfet's gate is high. The master's input gate (d to m1) and the slave's
  feedback gate (sf to s1) have the nfet on clkp and conduct while clk is
  high; the master's feedback gate (mf to m1) and the slave's input gate (m2
  to s1) have it on clkb and conduct while clk is low. So the master is
  transparent while clk is high, the slave while it is low, and q takes d at
  clk's fall; with the phases swapped q would change at the rise instead,
  which the cell's switch-level test sees.
- Each latch closes its loop through an inverter and the feedback gate (m1 to
  m2 to mf, s1 to s2 to sf). q = not s1 comes from an inverter of its own, so
  q's load stays outside the slave's loop.
- Eleven columns, each one nfet over the p tap and one pfet under the n tap,
  single-finger at the dff sizes, source left and drain right:

      inv clk>clkb | inv clkb>clkp | gate d:m1 | inv m1>m2 | inv m2>mf | gate mf:m1 |
      gate m2:s1 | inv s1>s2 | inv s2>sf | gate sf:s1 | inv s1>q

- An inverter's sources are jumped to the rails and its drains joined by a
  met1 line at the column's right edge; a gate's two diffusions are joined by
  a met1 line at each edge. A line is m1.1 wide at the device's edge, which
  leaves m1.2 to the gate bars, so it runs past them. A second finger would
  put a source stripe where an edge line runs, and unequal n and p lengths
  would bend the lines and the inverters' gate joins: both are refused.
- Between two columns a met1 stub, at the height between the facing gate
  bars, joins a line to the next column's inverter gate or to the next gate's
  line. What is not next door goes in met2: m1 and s1 on a track across the
  nfet diffusions, m2 on one across the pfet diffusions, each track half a
  via2's met2 pad, m2.2 and half a via pad from its gate bar. Where a via pad on a
  line comes closer than m1.2 to the strap the line starts from, met1 fills
  the notch.
- clkb is a met2 band from the clkp inverter's gate through every gate's
  clkb bar, stepping between the nfet's and the pfet's bar height in the
  column gap before a gate whose clkb bar is on the other side. clkp is a met3
  band over both heights, reached by stacks at its gate bars and at the clkp
  inverter's out line; that stack sits past the line so its met1 pad keeps
  m1.2 from the inverter's gate bar.

## Netlists

- A kit device of N fingers is written `nf=1 mult=N m=N`. m scales the current
  and the LVS count; mult enters the kit's mismatch, which its subcircuit
  divides by sqrt(l w mult) with mult 1 by default, so m alone would give N
  fingers one finger's spread. The multiplicity test checks it by a second
  simulation.
- No subcircuit of our own takes m=: an instance is repeated instead (a MIM
  unit is one line a unit).
- The mirror and pair netlists list their dummies (d = g = s on s); the cap
  array's do not, since its dummies' plates are both on bot.
