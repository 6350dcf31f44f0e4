# Layout (ocpwgen.layout)

`ocpwgen.layout` draws the `ocpwgen.circuit` `Subckt` objects (the same objects the SPICE
writer uses) as IHP SG13G2 layout, and checks them with the kit's own DRC and LVS decks.

```python
from ocpwgen import layout
res = layout.draw(subckt, library)            # library: {cell name: Subckt} for Inst children
res.gds, res.cdl_path, res.lef_path, res.bbox, res.area   # written to build/layout/ by default
d = layout.run_drc(res.gds, res.cell, "build/layout/drc_x")   # full deck, --no_density
l = layout.run_lvs(res.gds, res.cdl_path, res.cell, "build/layout/lvs_x")  # deep mode
print(d, l)   # failing rules with counts; mismatching devices / nets / pins
```

Requirements: the `klayout` Python package (`pip install klayout`; the kit's `run_drc.py` and
`run_lvs.py` run with the same interpreter) and the kit at `$PDK_ROOT/ihp-sg13g2`. Devices are
the kit's `SG13_dev` PCells (nmos, pmos, cmim, rhigh/rppd, ptap1, ntap1); all routing, cell
structure and hierarchy are drawn by this package (no kit standard cell or macro is used).
`draw()` is not thread-safe (the kit PCells are not); DRC/LVS runs can go in parallel.

DRC: the kit's full deck, `--no_density` (density and fill belong to a finished tile), never
`--disable_extra_rules`. LVS: `run_lvs.py --run_mode=deep`, hierarchical; pass = "Comparison
mode: PASS" in the log.

## Floorplan of a leaf cell

![ca](img/layout_ca.png)

The picture is the `ca` current amplifier: four MOS bands, three cmim caps on top, Metal3 spines
(red) on the right, pins on the bottom edge. Reading upwards:

| part | what |
|---|---|
| pin edge | every port is a Metal3 stub ending on the bottom edge of the cell (LEF `PIN`, Metal3) |
| band | `ptap1` rail (VSS) - channel A (Metal2 tracks) - NMOS row (poly strap below) - PMOS row in NWell (strap above) - channel C - `ntap1` rail (VDD) |
| more bands | long rows wrap into several bands (about square cells); each band has its own rails |
| resistor band | `ptap1` rail - channel - rhigh/rppd meanders with both heads at the bottom |
| cap channel | Metal4 tracks, one per capacitor net |
| cap row | cmim PCells; bottom plate: Metal5 stub -> Via4 -> Metal4 track; top plate: TopMetal1 strip out of the plate -> TopVia1 -> Metal5 -> Via4 -> Metal4 track |

Each device terminal is a vertical Metal1 column (gate contact left of the unit, S/D strips)
into the channel of its row: into the rail if it is the rail's net, otherwise a Via1 onto the
net's Metal2 track (left-edge track sharing). A net found in more than one channel, on rails of
several bands, in the cap channel, or on a port gets one vertical Metal3 spine right of the rows
(Via2 on its tracks, Via1+Via2 stacks on its rails, Via3 on its Metal4 cap track).

Devices: every one of the `m` units of a `Mos` is its own PCell with `ng` fingers (no diffusion
sharing). The PCell geometry (S/D columns, poly fingers, dog-bone heads of narrow devices) is
measured, not assumed. PMOS units of one device may fall into several bands: each band's NWell
is its own net, so the CDL splits that device into one line per well (`MP_w0 ... m=k`), which
the LVS combines again. A `Cmim` with `m > 1` is drawn as `m` caps.

Resistors: the kit's rhigh/rppd/rsil model takes `l` per segment and `b` bends
(`leff = (b+1)*l + (2/kappa*weff + ps)*b`). A `Res` in the Subckt is straight (`b = 0`,
`leff = l`); the layout folds it into `b+1` segments of about 20 um (odd `b`, both heads at the
bottom) with `l_seg = (l - b*(2/kappa*weff + ps))/(b+1)`, so the model gives the same `leff`.
The PCell length is iterated until the kit's LVS measurement of the drawing equals `l_seg`;
the CDL line carries `l=l_seg ps=0.18u b=b`. (If the lead adds `b` to `Res`, the SPICE and the
CDL line would be literally equal.)

## Hierarchy

![hier2](img/layout_hier2.png)

A cell with `Inst` elements places its children side by side on y = 0, drops every child pin
(Metal3, bottom edge) into a routing channel below (Metal2 tracks, Via2) and brings its own
ports to its bottom edge in columns left of the children. Devices of a cell that also has
instances (`cmp`, `rampgen`, the test cell `hier2`) are drawn as a leaf child `<cell>__core`;
it has no schematic counterpart, so the kit LVS flattens it into the parent during alignment.
Own cells are never black-boxed: LVS compares every level. The substrate is one net over the
whole hierarchy, so in the CDL every nested cell that touches it gets a `sub!` pin (the top
cell keeps `sub!` internal, tied to VSS through its `ptap1` lines).

![top](img/layout_top.png)

The top (above) is a single row: bias (left, tall: 460 PMOS units of 0.5/10 um plus the 245 um
rhigh), rampgen, ca, c0pair, cmp, logic. It is DRC/LVS clean but not yet a floorplan anyone
should tape out; see "Not done".

## Matching, dummies, guard rings

- **Matching (1-D common centroid).** MOS devices with the same kind, W, L, ng and gate net
  (current mirrors) form a group; so do single devices with the same size and source net
  (differential pairs). A group's units are interleaved so that each member's unit `k` sits at
  `(k+0.5)*T/m` of the group's `T` units: every member's centroid is the group centre
  (e.g. the bias PMOS line MU0/MUM/MUD/MUB, 100/180/60/120 units; the ca mirrors; the cmp input
  pair). When a row wraps into several bands the sequence is cut in order, so centroids stay
  matched in x but not in y (no 2-D common centroid yet).
- **Dummies.** The generator never adds devices that are not in the Subckt (the CDL and the
  SPICE would differ). Put dummies in the Subckt (name starting `DUM`, or d = g = s); the
  placer moves them to the row ends.
- **Guard rings / taps.** Every band has a full-width `ptap1` rail under its NMOS row and an
  `ntap1` rail over its PMOS row (latch-up LU.a/LU.b clean, the substrate tie is in the CDL as
  the kit wants). These are rails, not closed rings: there is no ring around the rhigh
  resistor or the comparator inputs yet.
- **Capacitors.** cmim caps sit in a row above the MOS bands, 3 um apart, each with its own
  plates; plates of equal nets are joined on the Metal4 cap channel (bottom plates via Metal5,
  top plates via TopVia1/TopMetal1). No common-centroid split of the c0pair caps yet.

## Checks and planted faults (tests/test_layout.py)

The test builds its cells from `ocpwgen.circuit` objects (inverter, mirror, transmission gate,
nand2, cmim pair, MOS+cmim cell, rhigh+MOS cell, a 2-level hierarchy with a core), requires
DRC 0 and LVS pass for each, and plants faults on copies: a 0.10 um Metal1 gap (caught as
M1.b), a 0.40 um slot through a MIM plate (MIM.b), a device drawn at 1.5x W (LVS fail), a removed
Via2 on a port spine (open net, LVS fail) and a Metal3 bar between two pins (short, LVS fail).
`ocpwgen.layout.faults` also has `swap_labels` (pin-name check).

## Not done

- Top floorplan: one row of children with one routing channel (area dominated by empty space
  above the short children); power in 0.2 um Metal2 tracks. Needs a shelf/2-D placement and a
  power grid.
- No diffusion sharing, no 2-D common centroid, no closed guard rings, no shielding of
  sensitive nets; the c0pair caps are not interleaved.
- bias: 460 separate PMOS units; `ng` fingers per unit or shared diffusion would shrink it.
- No parasitic extraction in the flow (see kit notes: klayout-pex / Magic).
