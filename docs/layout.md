# Layout (ocpwgen.layout)

`ocpwgen.layout` draws the `ocpwgen.circuit` `Subckt` objects (the same objects the SPICE
writer uses) as IHP SG13G2 layout, and checks them with the kit's own DRC and LVS decks.

`ocpwgen build VARIANT --out DIR` writes, next to the SPICE files, `DIR/gds/<cell>.gds` (the
cell and everything below it), `DIR/cdl/<cell>.cdl` (element-letter LVS netlist with the
`ptap1`/`ntap1` ties) and `DIR/lef/<cell>.lef` for every cell, from the same `Subckt` objects
(`layout.draw_library`, about 1 s for a whole variant). Check a build with

```python
from ocpwgen import layout
res = layout.verify_all("build/humidity", cells=None, jobs=None)   # all cells, nproc runs in parallel
# {cell: CellCheck(drc, lvs)}; prints e.g. "DRC bias: CLEAN (72 s)" / "LVS top: FAIL: bias: device ..."
```

Single cells:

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
`--disable_extra_rules`. LVS: `run_lvs.py --run_mode=deep`, hierarchical.

## What each gate needs to pass (issue 29)

A gate passes on positive evidence only; anything else is a FAIL with its reason (`DrcResult.reason`,
`LvsResult.reasons`, the row's note):

| gate | passes only with | tests that garble its input |
|---|---|---|
| DRC (`run_drc`) | the kit script's exit 0; its merged report `<layout>_<cell>_full.lyrdb` parsing as the full deck's report of this cell (generator the kit's `ihp-sg13g2.drc`, top cell, the categories of `verify.REQUIRED_DRC_RULES` declared, an `<items>` section); zero items | tests/test_gate_inputs.py: report missing, empty, truncated, of another cell or deck, without a rule category or items section, only a partial report; exit 1 |
| LVS (`run_lvs`) | exit 0; a readable lvsdb; the comparison's own match line; every pin paired under its own name | exit 1, no lvsdb, garbled lvsdb, garbled or empty log |
| port order (`verify_all`, `layout.ports`) | the ports of the CDL and SPICE `.subckt` lines, the LEF pins and, for the top, the Verilog-A module, all in the generator's order (read from the build's variant description); each LEF pin's DIRECTION that of the port table `ocpwgen.pins` (clock, trim words and mux select INPUT; P and VS of the top OUTPUT; sensor pins, C0 nodes and supplies INOUT, supplies USE POWER / GROUND), a table checked against the netlist (every net an INPUT reads has one driver, `pins.drive_problems`) | a swap in each view, each view missing, a LEF pin without direction, each comparator pin in turn with another direction, two table faults that the drive check catches (tests/test_gate_inputs.py); the humidity top with IN1/IN2 swapped in a copy of its CDL, the built top's LEF directions (tests/test_build_layout.py) |
| build | every cell of the variant has its gds and cdl; a build with no cell gives a FAIL row | empty gds folder; a listed cell without files |

The kit's LVS pairs pins by name, so two ports swapped in a `.subckt` line pass it (the humidity
top with IN1/IN2 swapped, and gmirror with IREF/IOUT swapped: "Netlists match"); the port-order
check is what catches it. Two ports swapped in a leaf's line inside the top's CDL (cmp INP/INM)
are caught by the top's LVS (tests/test_build_layout.py). The kit's LVS setup declares parameter
tolerances only for its inductor (w, s, d: 5 %) and diode (A, P: 1 %) classes
(`layout.kit.lvs_tolerances`, read from its rule decks); MOS and MIM compare W and L exactly, so
one grid step is just past the tolerance: a MOS W and a MOS L one step off (either sign) and a
cmim w one step off fail LVS on that device, and the W and L cases stay DRC clean
(tests/test_gates_layout.py).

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

Devices: outside unit arrays (below) every one of the `m` units of a `Mos` is its own PCell
with `ng` fingers. The PCell geometry (S/D columns, poly fingers, dog-bone heads of narrow devices) is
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

## Unit arrays (bias)

![bias](img/layout_bias.png)

Devices with the same kind, W, L (>= 4 um), gate and source and `ng = 1` (current-mirror
branches: the bias PMOS line MU0/MUM/MUD/MUO/MUB/MUK, the NMOS outputs MN1/MS2/MO1-4, MN2,
MP1/MP2) with 16 or more units together form a unit array: rows of one multi-finger PCell each
(`ng` = fingers of the row, shared diffusion), columns S D S D ... S. Each drain column holds
the two fingers beside it, so a device gives its units in pairs; an odd unit left over goes to
the ordinary rows (the CDL still has one line per device and NWell, the kit LVS adds the
parallel fingers and compares total W and L). Source columns on the rail net are continuous
Metal1 strips from tap rail to tap rail; every other column lands (Via1/Via2) on a short Metal3
jog running right over the gate of its finger to a vertical Metal2 bus of its net; buses drop
onto the array's channel below. One Metal1 column joins all gate contacts on the left. Tap rails
(`ntap1` in the array's own NWell / `ptap1`) below, above and every n rows, n = 2 x 17 um / row pitch
(at most 24; LU.a/LU.b 20 um: long-L PMOS arrays with wide rows get a rail every few rows).
Several arrays in one cell share one width, about the square root of their total area.
The largest array is about square; the other arrays and MOS rows of the cell take its width.
bias went from 0.081 to 0.021 mm2 (humidity).

The SPICE writer needs no change: `w=W l=L ng=1 m=k` stays right (the layout draws `k`
fingers, the LVS sums them). Writing them as `ng=k` would be wrong for SPICE (one device with
shared diffusion, different parasitics) and would not change the LVS result.

## Hierarchy

![top](img/layout_top.png)

A cell with `Inst` elements places its children on shelves of columns. Under every shelf is
a channel of Metal2 tracks; each child pin (Metal3, bottom edge) drops onto its net's track
(Via2). A column may hold a stack of children: every upper child sits over its own small
channel (Metal2 tracks between it and the child below) whose tracks run right to local Metal3
spines in the gap right of the column; the local spines drop onto the shelf channel like pins.
Candidates (25 shelf widths x three sort orders (height, area, width) x no stacking / stacking /
stacking only of children not wider than the column base) are placed without drawing and the
one with the smallest box wins (aspect ratios beyond 3 are penalised). A net found under several
shelves, and every port of the parent, gets a vertical Metal3 spine left of the children with
Via2 on each of its tracks; port spines end on the bottom edge
(pin). Devices of a cell that also has instances (`cmp`, `rampgen`) are drawn as a leaf child
`<cell>__core`; it has no schematic counterpart, so the kit LVS flattens it into the parent
during alignment. Own cells are never black-boxed: LVS compares every level. The substrate is
one net over the whole hierarchy, so in the CDL every nested cell that touches it gets a
`sub!` pin (the top cell keeps `sub!` internal, tied to VSS through its `ptap1` lines).

The picture is the humidity top (213.7 x 331.5 um = 0.071 mm2): bias (bottom left, the big
PMOS unit array), ca (bottom right, caps on top), rampgen (middle left) and logic (middle
right), c0pair (top left) and cmp (top right).

| cell | humidity mm2 | mems mm2 | touch mm2 |
|---|---|---|---|
| tl_inv | 0.0001 | 0.0001 | 0.0001 |
| tl_nor2 | 0.0001 | 0.0001 | 0.0001 |
| bias | 0.0205 | 0.0288 | 0.0164 |
| rampgen | 0.0083 | 0.0074 | 0.0074 |
| ca | 0.0075 | 0.0076 | 0.0220 |
| c0pair | 0.0034 | 0.0010 | 0.0092 |
| cmp | 0.0013 | 0.0013 | 0.0013 |
| logic | 0.0049 | 0.0049 | 0.0049 |
| **top** | **0.0708** | **0.0771** | **0.0866** |

All cells and tops of the three variants: DRC 0 (full deck, `--no_density`), LVS pass (deep).

## Matching, dummies, guard rings

- **Matching (1-D common centroid).** MOS devices with the same kind, W, L, ng and gate net
  (current mirrors) form a group; so do single devices with the same size and source net
  (differential pairs). A group's units are interleaved so that each member's unit `k` sits at
  `(k+0.5)*T/m` of the group's `T` units: every member's centroid is the group centre
  (e.g. the bias PMOS line MU0/MUM/MUD/MUB, 100/180/60/120 units; the ca mirrors; the cmp input
  pair). When a row wraps into several bands the sequence is cut in order, so centroids stay
  matched in x but not in y. In unit arrays the pair sequence is the same interleave, laid into
  the rows as a snake: each member is spread evenly over the block, its centroid near the block
  centre in x and y (approximate 2-D common centroid, not an exact one).
- **Dummies.** The generator never adds devices that are not in the Subckt (the CDL and the
  SPICE would differ). Put dummies in the Subckt (name starting `DUM`, or d = g = s); the
  placer moves them to the row ends.
- **Guard rings / taps.** Unit arrays have tap rails every n rows (above). Every band has a full-width `ptap1` rail under its NMOS row and an
  `ntap1` rail over its PMOS row (latch-up LU.a/LU.b clean, the substrate tie is in the CDL as
  the kit wants). These are rails, not closed rings: there is no ring around the rhigh
  resistor or the comparator inputs yet.
- **Capacitors.** cmim caps sit in a row above the MOS bands, 3 um apart, each with its own
  plates; plates of equal nets are joined on the Metal4 cap channel (bottom plates via Metal5,
  top plates via TopVia1/TopMetal1). No common-centroid split of the c0pair caps yet.

## Checks and deliberate test faults (tests/test_layout.py)

The test builds its cells from `ocpwgen.circuit` objects (inverter, mirror, transmission gate,
nand2, cmim pair, MOS+cmim cell, rhigh+MOS cell, a 2-level hierarchy with a core), requires
DRC 0 and LVS pass for each, and applies faults to copies: a 0.10 um Metal1 gap (caught as
M1.b), a 0.40 um slot through a MIM plate (MIM.b), a device drawn at 1.5x W (LVS fail), an open
net (LVS fail) and a Metal3 bar between two pins (short, LVS fail). The faults are test code
(tests/faults/layout.py, which also has `swap_labels`, a pin-name fault); nothing in the
package can apply one.

`open_net(gds, out, cell, net)` walks the net's connectivity from its pin label (diffusion, poly,
Metal1..TopMetal1, cmim plates; Cont, Via1..Via4, TopVia1, Vmim) and removes one via/contact
group whose loss leaves device terminals on both sides (vias before contacts, shallowest cell,
most even split, lowest-left; deterministic). Removing a via that only floats the pin is not an
open the kit LVS reports, so a net with a single device terminal (e.g. cmp INP/INM, a switch
gate) raises `ValueError`. A cut inside a child cell is made after flattening every placement
of the cells on its path into the copy; the LVS flattens the schematic cell alike, and the
flattened copy without the cut still passes. Measured: 31 port nets of the humidity cells
(tl_inv, tl_nor2, bias, rampgen, ca, c0pair, cmp, logic, trimcal, top) opened, all LVS fail.

## Tests

`tests/test_layout.py` (demo cells + deliberate test faults) and `tests/test_build_layout.py` (builds
humidity, mems and touch; DRC/LVS of the humidity top and of the distinct leaf cells of mems
and touch; humidity area <= 0.08 mm2) take 7 min together on 2 cores
(`taskset -c 0,1 pytest tests/test_layout.py tests/test_build_layout.py`).

## Not done

- Power: VDD/VSS are 0.2 um Metal2 tracks and Metal3 spines (no grid, no width for current).
- No closed guard rings (rails only); the c0pair caps are not interleaved; unit arrays are
  only an approximate 2-D common centroid; no dummies at array ends.
- Net classes (`netclass.py`): sensitive nets (top: IN1, IN2, IN1I, VC1, VC2, VS; in a cell:
  its `Subckt.sensitive` high-impedance nets, e.g. ca's mirror gates and cascode outputs) run
  on tracks and spines between quiet shields; an analog leaf (one that names sensitive nets)
  keeps its switching tracks together above a shield track; at the top, sensitive Metal4 climbs
  keep 4 um from each other and 8.5 um from switching ones, bias lines (BIAS) 3 um from
  switching ones. Why: see docs/extraction.md (bisection of the post-layout failure). The
  cell's sensitive nets carry a Metal2 text label: o17/o18 of touch's ca are a symmetric pair
  that the kit LVS matched the wrong way round without names (SB1-SB4 "Mismatch").
- Areas (ab37db1): humidity top 0.0791 mm2, mems 0.0774 (limit 0.08), touch 0.0973 (limit 0.12).
- Shielding adds ground C: ca's o17/o18 carry 56-58 fF of shielded routing, half of the
  post-layout sensitivity loss (docs/extraction.md).
