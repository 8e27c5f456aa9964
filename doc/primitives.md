# Nyara Primitives

## 1 Families

Seven families are drawn. Geometry is kept in integer nanometres on the 5 nm
grid and converted to microns only when GDS is written. Every port is labelled
on metal in the top cell, the netlist is written from the intended circuit
apart from the geometry, and no subcircuit of the library's own carries m=.
The table below lists the families and the sizes signed off in
signoff/primitives.toml.

| Family | Module | Signed-off cells |
|---|---|---|
| multi-finger MOS | nyara.primitives.mos | 8 sizes of the three devices and 2 series stacks |
| tap rings | nyara.primitives.tap_ring | 6 one-finger cells, two of each ring kind |
| differential pair | nyara.primitives.diff_pair | 4, two of them in two rows |
| mirror row | nyara.primitives.mirror_row | 6, two of them with separate sources |
| MiM decap tile | nyara.primitives.mim_decap | 2 tiles and a 2 x 2 array |
| header switch | nyara.primitives.header_switch | 4 segments and a row of four |
| diffusion resistor | nyara.primitives.diffusion_resistor | 5 sizes (section 8) |
| deep n-well tub | nyara.blocks.tub | 1 example block of three mos cells |

Every call returns a nyara.Cell, whose write_views writes the GDS, the SPICE
subcircuit and the pin list (build/pins/CELL.pins, with each port's name,
direction, layer and rectangle in microns).

Each figure below names the run that made it beside its table. Most come
from `make all` at e77dddb, in which `signoff run signoff/primitives.toml`
ended SIGNOFF PASS, with DRC, LVS and extraction passed on all 38 cells and
3 of 3 faults caught.

## 2 Multi-Finger MOS

The MOS draws sky130_fd_pr__nfet_01v8_lvt, sky130_fd_pr__pfet_01v8_lvt and the
native sky130_fd_pr__nfet_03v3_nvt, with the native marked by nsdm, lvtn, hvi
and lvid together. Each cell carries its own tap ring, which is the body's only
tie. Dummies sit on their own diffusion islands at both ends with every
terminal on the body, so LVS drops them. Sources are strapped down to a met1
bus and drains up to another, past a gate row contacted on every finger.

The parameters are given in microns and must lie on the 5 nm grid. A value
past a limit is refused, with the parameter and the limit named, before
anything is drawn. The parameters are listed below.

| Parameter | Meaning | Limit |
|---|---|---|
| device | kit device name, with or without the sky130_fd_pr__ prefix | the three devices above |
| w | finger width | 0.42 um or more |
| l | gate length | 0.35 um to 20 um (lvt), 0.5 um to 0.9 um (native) |
| fingers | gate fingers, or gates in series | 1 or more, 2 or more in series |
| dummies | dummy gates at each end | 0 or more, 0 on a folded stack |
| sd_columns | contact columns in each source and drain | 1 to 4 |
| bus | width of the met1 source and drain buses | 0.23 um or more |
| ring_width | width of the body ring's tap | 0.17 um or more |
| deep_nwell | sets an n-channel device's p-well in deep n-well | n-channel devices only |
| well_ring | width of the n-well ring over the deep n-well edge | 1.43 um or more |
| series | draws the fingers as gates in series from D to S | True or False |
| rows | strips that a series stack is folded onto | a divisor of fingers, and 1 without series |

The ports are D (drain bus, met1), G (gate pad, met1), S (source bus, met1) and
B (bottom of the met1 ring), and NW with deep_nwell. The netlist gives one kit
device with W as the total width, L and nf.

```python
from nyara.primitives.mos import mos

cell = mos("nfet_01v8_lvt", w=1.0, l=0.35, fingers=4, dummies=1)
cell.write_views("build")   # build/gds, build/spice, build/pins
```

A series stack, such as the bias cell's start-up pull-up, puts its gates on one
diffusion strip at the least poly spacing (poly.2, 0.21 um), with bare
diffusion between them and contacts only at the two ends of the strip. The
gate heads are joined by an li1 bar over each strip and a met1 strap on the
left. With rows the gates are folded onto that many strips stacked upwards,
joined in met1 at alternate ends, and a folded stack draws no dummies. D
leaves the first gate's end of the bottom strip downwards and S the far end of
the top strip upwards. The netlist holds one kit device of nf = 1 per gate,
XM0 from D to n1, XM1 from n1 to n2 and so on to S, and a PMOS stack has its
source end on S. Netgen does not merge series MOS devices, so signoff's LVS
compares the extracted chain device by device, with its inner nodes as nets.

```python
pull_up = mos("pfet_01v8_lvt", w=0.42, l=16, fingers=20, dummies=0, series=True, rows=4)
```

## 3 Tap Rings

The tap_ring module draws the body ring of every primitive, and draws a ring on
its own around any opening. A p-tap ring ties a p-well and an n-tap ring sits
in its own n-well. With the deep n-well option the p-tap ring sits inside an
n-well ring that overlaps the deep n-well edge by 0.4 um outside and 1.03 um
inside, and the n-well ring's own n-tap is the port NW. The isolated p-well is
then tied only through its ring. A ring narrower than a contact, and an n-well
ring under 1.43 um that would not enclose its p-well, are refused. A ring holds
no device, so each ring kind is signed off around a one-finger mos whose body
ties only through it.

## 4 Differential Pair

The pair holds devices A and B of equal size in a common-centroid order on one
diffusion, with its own ring. A unit is two fingers that share a drain between
two sources, so A and B alternate by units and every region between units is
the common source. The diffusion runs on through at least two dummy gates at
each end at the row's pitch, so that the outer units see a diffusion length
near that of the inner ones. The kit's stress model shifts each finger's
threshold and mobility with its distance sa and sb to the diffusion ends, which
the extracted netlist does not carry; the layout-effect check of section 10
measures it from the drawn GDS. The dummy beside each end source has its drain
on S and its gate, source and body on B, and the outer dummies have every
terminal on B. Both appear in the netlist, as the field draws them, so LVS
compares them.

Pattern ABBA repeats along one row. One row leaves A on both ends, so A and B
see diffusion lengths as nearly equal as the two dummies a side allow. Pattern
ABBA/BAAB sets a second row, BAAB, above the first, turned half a turn about
the cell's centre with A and B swapped, so every finger of A has a finger of B
at the same sa and sb and the stress cancels. D1 and D2 run on buses of equal
length, one above and one below the row, and G1 and G2 on bars of equal length,
each contacted on every gate; the source pads sit on the inner sources. In two
rows D1 and G1 join on the right, D2 and G2 on the left, and S on met3 at the
centre. The pair's parameters are listed below.

| Parameter | Meaning | Limit |
|---|---|---|
| device | nfet_01v8_lvt or pfet_01v8_lvt | lvt devices only |
| w, l | finger width and gate length | as for the MOS |
| fingers | fingers of each device | a multiple of 4 (ABBA) or 8 (ABBA/BAAB) |
| pattern | ABBA or ABBA/BAAB | these two names |
| dummies | dummy gates at each end of each row | 2 or more |
| sd_columns, bus, ring_width, deep_nwell, well_ring | as for the MOS | as for the MOS |

The ports are D1 and D2 (met1), G1 and G2 (met2), S (met2 in one row, met3 in
two) and B, in the netlist order D1 D2 G1 G2 S B. The netlist holds XMA and
XMB with nf = fingers, XMDS (the dummies beside a source) and XMDB (the
others).

```python
from nyara.primitives.diff_pair import diff_pair

pair = diff_pair("nfet_01v8_lvt", w=2.0, l=1.0, fingers=8, pattern="ABBA/BAAB")
```

## 5 Mirror Row

The mirror row holds a reference and outputs of integer ratios, such as 2:1:2:4
for a reference of two units and a binary trim, on one diffusion that runs on
through at least two dummy gates at each end. A unit is two fingers that share
a drain. The units are dealt in mirrored pairs about the centre of the row, so
that every output shares the reference's centroid, and the one odd ratio, if
any, takes the centre unit. The generator then swaps mirrored pairs between
devices while that brings each output's mean inverse diffusion length, 1/(sa +
L/2) + 1/(sb + L/2) of each finger, closer to the reference's, since the kit's
stress model shifts each finger in proportion to it; so the edge units are
shared out instead of going to one output. The gates are common and contacted
above the row. The sources meet on a met1 bus below the row, the reference's
drains on a met2 bus below that, away from the outputs, and each output's
drains on a met2 bus of its own above the row. The row's parameters are listed
below.

| Parameter | Meaning | Limit |
|---|---|---|
| ratios | reference first, then the outputs | whole numbers of 1 or more, at least two entries, at most one odd |
| dummies | dummy gates at each end | 2 or more |
| sources | "shared" (one S bus) or "separate" (a source bus for each device) | these two values, "shared" by default |
| device, w, l, sd_columns, bus, ring_width, deep_nwell, well_ring | as for the MOS | as for the MOS |

The ports are G, D0 (the reference), D1 to Dn, S and B, in that order. The
netlist holds one kit device for each output, of nf = 2 x ratio, and the
dummies as in the pair.

With sources = "separate" each device keeps the common gate but has a source
net of its own, as the bias cell needs for its 1:4 pair (the ratio-4 device's
source on the resistor, the reference's on VSS) and for its two native
cascodes. Wherever neighbouring units belong to different devices, a dummy
gate tied to the body splits their source region. It costs one pitch and keeps
the diffusion whole, where separate islands would each need dummies at both
ends to hold sa and sb. The generator counts these separators when it weighs
the diffusion lengths. Each device's sources drop to a met2 bus of its own
below the row, S0 nearest, and the reference's drains join the output buses
above the row, D0 lowest. The ports become G, D0 to Dn, S0 to Sn and B, and
the cell name ends in _sep. The netlist gives device k the source Sk, puts the
end dummies beside the source of the outer units, and adds XMDXa_b for the
separators between Sa and Sb.

Note that a separator is a device between two source nets with its gate on
the body. An lvt separator stays off there, but a native one sits near its
threshold and conducts in proportion to the difference between the two nets,
so the native row relies on the cascode gate loop to hold its sources
together.

```python
from nyara.primitives.mirror_row import mirror_row

tail = mirror_row("nfet_01v8_lvt", w=1.0, l=1.0, ratios=[2, 1, 2, 4])
pair = mirror_row("nfet_01v8_lvt", w=5.0, l=2.0, ratios=[1, 4], dummies=3,
                  sources="separate")
```

## 6 MiM Decap Tile

The decap tile is one sky130_fd_pr__cap_mim_m3_1. The bottom plate is met3
and fills the tile's boundary, and the capm top plate sits in its centre, so
the boundary is the plate plus 0.84 um (capm.2a) in each direction. A field of
via3 covers the whole plate and joins it to a met4 top plate. Tiles placed at
that pitch merge their met3 into one shared bottom plate. An array is a cell of
its own that places the tile as references and joins the top plates with one
met4 sheet.

The parameters are given in microns, must lie on the 5 nm grid and are listed
below.

| Parameter | Meaning | Limit |
|---|---|---|
| width, length | capm plate | 8 um to 30 um |
| columns, rows | tiles in the array | 1 or more |

The lower limit keeps the density row met with margin at cap low, where the
plate gives only 1.78 fF/um2 and the capm spacing takes a larger share of a
smaller footprint. The upper limit is that of the kit's own generator.

The ports are listed below. Both are labelled in the top cell of a tile and of
an array.

| Port | Layer | Shape |
|---|---|---|
| TOP | met4 | the top plate, or the sheet over every plate of an array |
| BOT | met3 | the strip of bottom plate along the lower edge |

The netlist gives the top plate first (`XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1
W=8 L=8`), and an array repeats one tile instance per tile. Met3 that is not
part of the tile must keep 1.34 um from capm (capm.11 in Magic's deck), which
is 0.92 um outside the tile's boundary.

```python
from nyara.primitives.mim_decap import mim_decap

tile = mim_decap(width=8.0, length=8.0)
array = mim_decap(width=8.0, length=8.0, columns=2, rows=2)
```

The tile's density after extraction is given in section 11.3.

## 7 Header Switch

The header switch segment is a sky130_fd_pr__pfet_01v8_lvt with its source on
VIN, its drain on VREG and its body tied to VIN through its own n-tap ring.
Segments abut in a row at the cell pitch, which is the width of the n-well.
VIN runs along the bottom of the cell on met2 and met3 and VREG along the top
on met2, each from the left edge to the right edge, so both straps continue
into the neighbour. The n-tap implant is drawn out to both side edges, where it
merges with the neighbour's. The ring's met1 joins the source bus, and via
arrays fill each strap's overlap with the met1 below it.

```python
from nyara.primitives.header_switch import header_row, header_switch

segment = header_switch(w=1.0, l=0.35, fingers=1)
row = header_row(segment, 4)      # GATE0 to GATE3, one gate per segment
```

The parameters are given in microns, must lie on the 5 nm grid and are listed
below.

| Parameter | Meaning | Limit |
|---|---|---|
| w | finger width | 0.42 um or more |
| l | gate length | 0.35 um or more |
| fingers | gate fingers | 1 or more |

The segment's ports are listed below in subcircuit order. The netlist holds one
kit device, `XM1 VREG GATE VIN VIN sky130_fd_pr__pfet_01v8_lvt`, with W as the
total width, L and nf. The ports are listed below.

| Port | Direction | Layer | Description |
|---|---|---|---|
| VIN | power | met3 | supply strap along the bottom, also drawn on met2 |
| VREG | output | met2 | regulated rail strap along the top |
| GATE | input | met2 | gate pin between the straps, reached by via2 from met3 |

A row, `header_row(segment, count)`, places the segment as references at the
pitch. Its ports are VIN, VREG and GATE0 upwards, with GATE0 on the leftmost
segment, because a digital LDO switches each segment on its own. The VIN and
VREG pins are drawn over the leftmost segment only, so that LVS of the row
reaches the other segments through the abutted straps alone. The row's netlist
instantiates the segment's subcircuit once per segment.

A single finger has two contact columns in its source and its drain. A
multi-finger segment has three, since each inner region serves two gates. The
segment's drive after extraction is given in section 11.4.

## 8 Diffusion Resistor

The diffusion resistor is a row of sky130_fd_pr__res_generic_nd segments, each
a straight strip of n+ diffusion in the p-well under nsdm. The kit's resistor
marker (diffres, 65/13) covers the body of each strip exactly, so Magic
extracts one device per strip, with w as the strip's width and l as the
marker's length. Beyond the marker, each end of a strip holds two rows of
contacts, 0.285 um from the body as the kit's generator draws them. The strips
stand 0.27 um apart (difftap.3) and are joined in series on met1 at alternate
ends, so the current runs up one segment and down the next. A dummy strip of
the same size stands beyond each end of the row with both ends tied in li1 to
the cell's own p-tap ring.

The parameters are given in microns, must lie on the 5 nm grid and are listed
below.

| Parameter | Meaning | Limit |
|---|---|---|
| w | segment width | 0.42 um or more |
| l | body length of each segment | 2.1 um or more |
| segments | segments in series | 1 or more |
| dummies | dummy strips at each end | 0 or more |

The limits on w and l are the smallest body that the kit's own generator
draws. Neither the model nor the rules bound l from above, so no upper limit
is imposed.

The ports are listed below in subcircuit order.

| Port | Layer | Shape |
|---|---|---|
| A | met1 | the contacts at the bottom of the first segment |
| B | met1 | the contacts at the free end of the last segment, at the bottom for an even count and at the top for an odd one |
| SUB | met1 | the bottom of the ring |

The netlist holds one kit device per segment in the kit's pin order (t1 t2 b),
from `Xr0 A n1 SUB sky130_fd_pr__res_generic_nd w=0.5 l=50.5` to `Xr7 n7 B SUB
...` for the size of 8 segments of 0.5 x 50.5 um. Magic extracts each dummy as
a device with every terminal on SUB, which LVS drops, so the dummies are left
out of the netlist.

```python
from nyara.primitives.diffusion_resistor import diffusion_resistor

chain = diffusion_resistor(w=0.5, l=50.5, segments=8, dummies=1)   # 404 um of body
```

The hand value is segments x l / w times the kit's sheet resistance, which is
120 Ohm per square at tt (sw_rdn, the rsh of the model's body). For 8 segments
of 0.5 x 50.5 um it gives 96.96 kOhm. tests/test_diffusion_resistor.py
(`make pytest`) holds the extracted total of that size within 5% of the hand
value, from the extracted netlist kept in tests/fixtures/diffusion_resistor,
and shows that one segment shorted or every width doubled falls outside that
band.

The figures below were recorded in commit c0bf385 from simulations of that
extracted netlist and of the kit's model. They were not made by a make target,
and the run is not recorded beyond that commit. The extracted netlist gave
97.02 kOhm at tt and 27 C, with one segment shorted 12.0% less and every width
doubled 47.5% less. The extracted total also holds each end's contacts and the
plain diffusion up to the body, 0.20 kOhm an end at w = 0.5 um (0.22 kOhm at
0.42 um and 0.10 kOhm at 1 um), while the kit's model gives a lone
0.5 x 50.5 um body 11.72 kOhm at tt and 27 C, 3.3% under the hand figure,
because of its dw and temperature terms. The two nearly cancel on 50.5 um
segments, but short segments are dominated by their ends, and the 3 x 2.1 um
cell gave 3.07 kOhm against 1.80 kOhm by hand.

The signed-off sizes are listed below. In `make all` at e77dddb, DRC, LVS and
extraction (parasitics "rc") passed on the first three of them, and
`signoff run signoff/primitives.toml` at 5fc4699 passed all five. The last two
have segment widths of an odd number of 5 nm steps, where no grid line runs
down the strip's centre, so their mcons sit 2.5 nm left of it.

| Cell | Segments | Width x body length (um) | Dummies a side |
|---|---|---|---|
| diffres_w0p5_l50p5_s8_d1 | 8 | 0.5 x 50.5 | 1 |
| diffres_w0p42_l2p1_s3_d2 | 3 | 0.42 x 2.1 | 2 |
| diffres_w1p0_l10p0_s1_d0 | 1 | 1.0 x 10 | 0 |
| diffres_w0p715_l24p425_s4_d1 | 4 | 0.715 x 24.425 | 1 |
| diffres_w0p525_l2p1_s1_d0 | 1 | 0.525 x 2.1 | 0 |

The first size is the bias resistor's length before the bias cell's layout,
which now draws 40 segments of 0.5 x 10.275 um (the Droop Detector datasheet,
section 3.1). Signoff's LVS does not compare resistor bodies, and it merges
the chain into one resistor from A to B, so the segments' count and size are
held by the test above rather than by LVS.

## 9 Routing and the Deep N-Well Tub

Blocks join placed primitives with explicit via stacks and straps from
nyara.routing, without an automatic router. Both take integer nanometres on
the 5 nm grid, and the primitives draw their mcon columns, gate contacts, via
landings and via arrays through the same via stack.

`via_stack(cell, area, bottom, top)` draws the cuts from one metal up to
another (li1, met1, met2, met3 or met4) over a rectangle, with a pad on every
metal from the bottom to the top. Each level's cuts are packed and centred in
the area. Each pad encloses the cuts below and above it by the all-sides rule,
and along one axis by the larger rule that sky130 sets for one pair of opposite
sides. The axis is the longer side of the area unless `along` names it. Pads
between the ends are lengthened along that axis to the layer's minimum area.
The bottom and top pads are expected to land on straps, and `alone=True`
lengthens them as well. An area narrower than one cut of any level is refused,
with the cut and its size rule named. The rules of each level are listed
below.

| Cut | Lower and upper metal | Size | Lower pad, all sides and one pair | Upper pad, all sides and one pair |
|---|---|---|---|---|
| mcon | li1, met1 | ct.1 | ct.4 | m1.4, m1.5 |
| via | met1, met2 | via.1a | via.4a, via.5a | m2.4, m2.5 |
| via2 | met2, met3 | via2.1a | via2.4, via2.5 | m3.4 |
| via3 | met3, met4 | via3.1 | via3.4, via3.5 | m4.3 |

`strap(cell, layer, points, width)` draws a strap centred on a start and an
end, or on a start, a corner and an end, and returns its rectangles. Two
points on no common line turn once, running along `first` (x by default) from
the start. The strap stops flush at both ends and each leg covers the corner.
A width under the layer's minimum (li.1, m1.1, m2.1, m3.1 or m4.1), a point
off the grid and a leg that runs along neither axis are refused.

A block sets all of its n-channel primitives in one deep n-well, because
separate wells must keep 6.3 um apart (dnwell.3) and cannot abut.
`tub(block, placements)` draws one deep n-well under one n-well ring around a
group of placed primitives, each built with deep_nwell=False, and labels the
ring's n-tap NW so that it can be tied to the supply. The ring is drawn as in
the mos option of section 3, and its hole keeps 0.3 um from every p-tap ring.
The hole also keeps 0.7 um (hvi.5) from the hvi of a native primitive, because
Magic checks that spacing to n-well outside hvi. Every primitive keeps its own
p-tap ring. The rings then share one isolated p-well, so their B ports are one
net and the block must join them. An empty group, a primitive that draws
n-well (every p-channel one), one with a deep n-well of its own and one without
a p-tap ring are refused, as is an n-well ring under 1.43 um.

The example block `tub_row(cells)` places mos cells left to right, 1 um apart
ring to ring, in one tub. Drains and gates rise on 0.3 um met2 risers to met3
pins above the tub and sources drop to pins below it, each through a via stack
at the terminal and another at the pin. The ring bottoms are joined on met1.
Pins on one side closer than m3.2 are refused, which rules out a one-finger
0.42 um device. signoff/primitives.toml signs off tub_nlvt_nlvt_nnvt, two
2-finger nfet_01v8_lvt cells of 1 / 0.35 um and a one-finger nfet_03v3_nvt of
1 / 0.5 um. Its ports are listed below in subcircuit order.

| Port | Direction | Layer | Description |
|---|---|---|---|
| D1, G1, S1 | inout, input, inout | met3 | drain, gate and source of the first cell |
| D2 to S3 | as D1 to S1 | met3 | the same for the second and third cells |
| B | inout | met1 | the p-tap rings, joined along their bottoms |
| NW | inout | met1 | n-tap of the tub's n-well ring |

The netlist instantiates each mos subcircuit once, with its body on B.

```python
from nyara.blocks.tub import tub_row
from nyara.primitives.mos import mos

lvt = mos("nfet_01v8_lvt", w=1.0, l=0.35, fingers=2, dummies=1)
native = mos("nfet_03v3_nvt", w=1.0, l=0.5, fingers=1, dummies=0)
block = tub_row([lvt, lvt, native])     # tub_nlvt_nlvt_nnvt
```

## 10 Own Checks

`make` ends with the checks below, which judge what signoff does not. Each
can be run alone with its make target, and decap_hand, mirror_hand and
layout_effects read the last sign-off run without starting one. Each is
tested in tests/ with hand-made inputs in tests/cases/, including a case just
past each limit in both directions and missing or garbled input, which must
fail. The checks are listed below.

| Check | What it compares | Limit |
|---|---|---|
| nyara.checks.decap_hand | the decap bench's density with the kit's area formula by hand, at tt and ff_cold | 10% |
| nyara.checks.mirror_hand | the mirror bench's output currents at tt with the finger counts drawn for each output, and the bench's printed error with the one they give | 5%, and 0.01 percentage points |
| nyara.checks.centroid | the area-weighted centroids of each device's drawn gates, in every catalogued pair and mirror row | 5 nm, one grid step |
| nyara.checks.layout_effects | the pair's systematic offset and each mirror output's ratio error at tt with sa and sb of every finger from the drawn GDS; the extracted D1 and D2, and G1 and G2, wiring capacitances of each pair | 1 mV, 1%, 10% apart |

All four passed in `make all` at e77dddb. decap_hand's comparison is given in
section 11.3. mirror_hand recomputed a worst error of 0.0228% against the
0.0227% that the bench printed, and centroid found the centroids of every
device 0 nm apart in all 10 cells.

The layout-effect check reads each finger's gate and the diffusion it sits on
from build/gds, and writes one ngspice bench for each cell under
build/checks/layout_effects/CELL, with every finger a kit device of nf = 1 and
its own sa and sb. A pair's bench holds both drains at the same voltage, with
1.5 uA a side, and finds the input difference at which the drain currents are
equal; a mirror's bench feeds the reference 1 uA a unit and holds every output
at the reference's drain voltage. The capacitance part sums the extracted
capacitors on each of D1, D2, G1 and G2 in build/signoff/primitives/netlists.
Its tests take sa and sb of one finger by hand from its coordinates, and
compare a pair's offset with the gate-voltage difference of two diode-connected
fingers simulated apart. A mirror row with separate sources is read in the
same way, with every source on the rail in its bench, so the bench judges the
stress alone, and the separators between its devices are counted among its
dummies and named in the printed line. The offsets and ratio errors below come
from `make all` at e77dddb, whose layout-effect check passed on 10 cells with
27 figures within their limits. The wiring capacitances are given in section
11.5.

| Cell | Offset or worst ratio error |
|---|---|
| pair_nlvt_w1p0_l0p5_f4_abba_d2 | 0.733 mV |
| pair_plvt_w1p0_l0p5_f8_abba_d2 | 0.601 mV |
| pair_nlvt_w2p0_l1p0_f8_abba_baab_d2 | 0.000 mV |
| pair_nlvt_w1p0_l1p145_f8_abba_baab_d2 | 0.000 mV |
| mirror_nlvt_w1p0_l1p0_r2x1x2x4_d2 | 0.686% at D1 |
| mirror_plvt_w0p5_l1p0_r1x2x4_d2 | 0.384% at D2 |
| mirror_nlvt_w0p42_l0p5_r2x2_d3 | -0.579% at D1 |
| mirror_plvt_w1p745_l3p02_r5x2_d2_b0p325 | -0.062% at D1 |
| mirror_nlvt_w5p0_l2p0_r1x4_d3_sep | -0.471% at D1 |
| mirror_nnvt_w0p42_l0p9_r8x8_d2_sep | -0.041% at D1 |

The two-row pairs cancel exactly because each finger of A has one of B at the
same sa and sb. The narrow mirror row of 0.42 um fingers missed 1% with two
dummies a side (-1.007%, `make layout-effects` recorded in commit e7dd867), so
it is catalogued with three. The 1:4 row with separate sources gave -0.753%
with two dummies a side (`make layout-effects` recorded in commit d893d30) and
is catalogued with three for the margin. The layouts drawn before the dummies
ran on through the diffusion, and their figures, are described in the Droop
Detector Design Review Cases, cases P1 to P3. Two extracted netlists of those
older pairs stay in tests/fixtures/layout_effects, where a test holds that the
capacitance part fails them.

## 11 Figures After Extraction

Every figure in this section comes from the extracted netlists of `make all`
at e77dddb, read from build/signoff/primitives/spec/values.csv and from the own
checks' output of the same run. Only the cell that each bench names is
characterised. Other sizes are not, because no make target runs the benches on
them.

### 11.1 MOS Drive

The stretch row mos_drive compares the extracted drain current of
mos_nlvt_w1p0_l1p0_f4_d1 with that of the kit device drawn alone, with gate and
drain at VIN. Magic gives each n-diffusion contact 185 Ohm and each
p-diffusion contact 585 Ohm, so the ratio falls with current density. The
ratios from `make all` at e77dddb are given below.

| Corner | 0.9 V | 1.2 V |
|---|---|---|
| tt | 0.988 | 0.981 |
| tt_cold | 0.985 | 0.976 |
| tt_hot | 0.990 | 0.986 |
| ss_cold | 0.972 | 0.970 |
| ss_hot | 0.981 | 0.981 |
| ff_cold | 0.996 | 0.981 |
| ff_hot | 0.999 | 0.991 |

### 11.2 Mirror Ratio

The stretch row mirror_ratio_error holds mirror_nlvt_w1p0_l1p0_r2x1x2x4_d2, a
2:1:2:4 row of nfet_01v8_lvt with 1 um fingers of 1 um length, fed 1 uA a
unit, with each output held at the reference's drain voltage. The table below
gives the worst output's error against its drawn ratio. The extracted netlist
carries no sa or sb, so these figures hold the wiring only. The
diffusion-stress error of the same row, 0.686%, is given in section 10. The
worst errors from `make all` at e77dddb are listed below.

| Corner | Worst error (%) |
|---|---|
| tt | 0.0227 |
| tt_cold | 0.0259 |
| tt_hot | 0.0189 |
| ss_cold | 0.0256 |
| ss_hot | 0.0187 |
| ff_cold | 0.0262 |
| ff_hot | 0.0190 |

### 11.3 Decap Density

The density row decap_density asks for 1.4 fF/um2 or more over the whole
footprint. The decap bench drives the tile's top plate with 1 V of AC at 1 MHz
and divides the extracted capacitance by the boundary area. The table below
gives the figures of mim_decap_w8p0_l8p0 (78.1456 um2). The temperature does
not enter the kit's MiM model, so the three temperatures of each process give
one figure. The figures of `make all` at e77dddb are listed below.

| Corner | Cap setting | Capacitance (fF) | Density (fF/um2) |
|---|---|---|---|
| tt, tt_cold, tt_hot | nom | 140.09 | 1.793 |
| ss_cold, ss_hot | high | 158.84 | 2.033 |
| ff_cold, ff_hot | low | 122.74 | 1.571 |

The hand check nyara.checks.decap_hand of section 10 reads the kit's
sw_cap_mim_ca and sw_cap_mim_dw for each cap setting and computes
C = ca (W + dw) (L + dw), the kit's model, which has no perimeter term. It
stops if the model's formula in the kit has changed. Its comparison, printed by
`make all` at e77dddb, is given below with densities in fF/um2.

| Corner | ca (fF/um2) | dw (um) | Hand C (fF) | Hand density | Bench density | Ratio |
|---|---|---|---|---|---|---|
| tt | 2.00 | 0.150 | 132.845 | 1.700 | 1.793 | 1.055 |
| ff_cold | 1.78 | 0.055 | 115.492 | 1.478 | 1.571 | 1.063 |

The extracted figure is 7.2 fF above the hand value at every corner. The
extracted netlist of the same run holds 6.2 fF of wiring capacitance between
the met4 and met3 plates and 1.1 fF from the met4 plate to the substrate, which
the netlist ties to ground.

### 11.4 Switch Drive

The stretch row switch_drive compares the extracted current of
header_switch_w1p0_l0p35_f1 with that of the kit device drawn alone, with the
gate at 0 V and 50 mV from VIN to VREG. The ratios from `make all` at e77dddb
are given below.

| Corner | 0.9 V | 1.2 V |
|---|---|---|
| tt | 0.976 | 0.959 |
| tt_cold | 0.976 | 0.956 |
| tt_hot | 0.975 | 0.962 |
| ss_cold | 0.983 | 0.963 |
| ss_hot | 0.979 | 0.967 |
| ff_cold | 0.970 | 0.949 |
| ff_hot | 0.971 | 0.957 |

The segment misses the stretch row at ff_cold and 1.2 V only, where the
channel resistance is lowest. Magic extracts each source and drain contact
array as one node at its centre, with 585 Ohm per p-diffusion cut and 197 Ohm
per square of diffusion between that node and the gate edge, and that drop is
near 5% of the channel resistance of a finger of L = 0.35 um there. A third
contact column in a region beside one gate adds as much diffusion as it saves
in contacts.

### 11.5 Pair Wiring Capacitance

The capacitance part of nyara.checks.layout_effects sums the extracted
capacitors on each of D1, D2, G1 and G2 of every catalogued pair and holds each
pair of sides within 10% of each other. The totals printed by `make all` at
e77dddb are given below, in fF.

| Cell | D1 | D2 | G1 | G2 |
|---|---|---|---|---|
| pair_nlvt_w1p0_l0p5_f4_abba_d2 | 2.208 | 2.216 | 2.927 | 2.924 |
| pair_plvt_w1p0_l0p5_f8_abba_d2 | 4.773 | 4.782 | 6.037 | 6.033 |
| pair_nlvt_w2p0_l1p0_f8_abba_baab_d2 | 8.045 | 8.045 | 10.821 | 10.821 |
| pair_nlvt_w1p0_l1p145_f8_abba_baab_d2 | 7.247 | 7.247 | 10.797 | 10.796 |

## 12 Generation Time

The table gives the median time to draw a cell and write its three views, over
7 runs, from `taskset -c 6 make bench` at e77dddb on one core of an eight-core
machine that other jobs shared. The bias cell constant_gm_bias took 526.6 ms in
the same run. The two odd-width resistor sizes were catalogued after that run,
and their generation time is not measured.

| Cell | Milliseconds |
|---|---|
| mos_nlvt_w1p0_l0p35_f4_d1 | 4.5 |
| mos_nlvt_w1p0_l1p0_f4_d1 | 5.1 |
| mos_nlvt_w0p42_l0p35_f1_d0 | 2.4 |
| mos_nlvt_w1p0_l0p35_f4_d1_c2 | 5.3 |
| mos_plvt_w1p0_l0p35_f4_d1 | 4.3 |
| mos_plvt_w2p0_l1p0_f2_d2 | 5.6 |
| mos_nnvt_w1p0_l0p5_f4_d1 | 4.8 |
| mos_nnvt_w2p0_l0p9_f2_d0 | 3.7 |
| mos_nlvt_w2p0_l1p0_f1_d0_r0p29 | 3.1 |
| mos_plvt_w0p42_l0p35_f1_d0 | 2.3 |
| mos_plvt_w2p0_l1p0_f1_d0_r0p29 | 3.0 |
| mos_nlvt_w0p42_l0p35_f1_d0_dnw | 3.8 |
| mos_nlvt_w2p0_l1p0_f1_d0_r0p29_dnw2p0 | 5.3 |
| mos_nnvt_w1p0_l0p5_f1_d0_dnw | 4.5 |
| pair_nlvt_w1p0_l0p5_f4_abba_d2 | 7.4 |
| pair_plvt_w1p0_l0p5_f8_abba_d2 | 11.9 |
| pair_nlvt_w2p0_l1p0_f8_abba_baab_d2 | 19.3 |
| pair_nlvt_w1p0_l1p145_f8_abba_baab_d2 | 15.6 |
| mirror_nlvt_w1p0_l1p0_r2x1x2x4_d2 | 11.5 |
| mirror_plvt_w0p5_l1p0_r1x2x4_d2 | 5.3 |
| mirror_nlvt_w0p42_l0p5_r2x2_d3 | 3.7 |
| mirror_plvt_w1p745_l3p02_r5x2_d2_b0p325 | 9.4 |
| mirror_nlvt_w5p0_l2p0_r1x4_d3_sep | 11.2 |
| mirror_nnvt_w0p42_l0p9_r8x8_d2_sep | 19.1 |
| mim_decap_w8p0_l8p0 | 2.5 |
| mim_decap_w10p0_l16p0 | 4.9 |
| mim_decap_w8p0_l8p0_2x2 | 4.3 |
| header_switch_w0p42_l0p35_f1 | 5.0 |
| header_switch_w1p0_l0p35_f1 | 5.9 |
| header_switch_w1p0_l0p35_f4 | 10.5 |
| header_switch_w2p0_l0p5_f1 | 6.9 |
| header_row_w1p0_l0p35_f1_x4 | 6.7 |
| mos_plvt_w0p42_l16p0_f20_d0_series_rows4 | 14.4 |
| mos_nnvt_w0p42_l0p9_f4_d1_series | 3.1 |
| diffres_w0p5_l50p5_s8_d1 | 9.7 |
| diffres_w0p42_l2p1_s3_d2 | 2.6 |
| diffres_w1p0_l10p0_s1_d0 | 2.4 |
| tub_nlvt_nlvt_nnvt | 10.7 |
