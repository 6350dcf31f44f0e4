# Parasitic extraction (src/ocpwgen/extract.py)

`extracted_netlist(variant, build_dir)` returns SPICE text defining
`.subckt top <ports>` from `<build_dir>/gds/top.gds` (written by `ocpwgen build`), for the
benches in place of `Interface.netlist()`:

    from ocpwgen.extract import extract, extracted_netlist, extracted_netlists, pre_post_transfer
    text = extracted_netlist(v, Path("build/humidity"))          # -> build/humidity/extract/
    per_corner = extracted_netlists(v, Path("build/humidity"), corners_of(v.interface))

RC corners: each process corner is paired with a Magic extraction style of the kit
(`ngspice.Corner.rc`): typ `ngspice()` (nominal), slow `ngspice(hrhc)`, fast `ngspice(lrlc)`;
`ocpwgen signoff` runs each corner on its own extraction (`extract_<rc>/`). Humidity top, total
parasitic C: nominal 7834 fF, hrhc 8545 fF, lrlc 7098 fF (2477 / 2516 / 2402 C lines; this flow
extracts no wire R, so the RC corner moves C only). The figures below were measured on the
nominal extraction; the list of unmet figures (src/ocpwgen/data/unmet.toml) holds today's misses.

## Flow
1. Magic 8.3 with the kit rcfile (`$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc`):
   `gds read`, `flatten`, `extract all`, `ext2spice lvs`, `cthresh 0.01` (fF), `merge conservative`
   (parallel units of one device become one line with `M=`), `format ngspice`. About 3-5 s for the
   humidity top.
2. Devices come out as the kit subcircuits (`sg13_lv_nmos/pmos` with w, l, ad/as/pd/ps,
   `cap_cmim w= l=`, `rhigh/rppd`), parasitic C to the substrate and between nets.
   The ptap1 ties are contacts in Magic's default style: substrate and VSS are one net, as in the
   schematic netlist (NMOS bulks on VSS), so no ptap1/ntap1 element is needed.
3. Net names: every net that reaches a pin of a child instance gets its schematic name (VC1, IBCA,
   ...) from the `.ext` aliases (`<cell>_<k>.<port>`); a schematic net split over two layout nets, or
   one layout net with two schematic names, is an error. Nets inside cells keep Magic names.
4. Resistors: Magic reports the straight length of a meander summed (l = 229.18 um for the bias
   rhigh) and no bends, which would be 6.5 % less leff than drawn. Each extracted resistor is matched
   (model, w, (b+1)*l) to a resistor line of the LVS-checked CDL of the same build and written with
   the kit segment length and bend count (`l=16.37u b=13`, leff 245.0 um as in the schematic).
5. Floating conductors (nets that only parasitic C lines touch: one piece of poly in bias's
   rhigh, 26.8 fF to VSS) are eliminated by star-mesh; left in, the fast corner's operating
   point was singular.
6. Ports and the schematic used for names and device checks are read from the build
   (`<build>/spice/<variant>_top.spice`), i.e. the same snapshot as the GDS; if
   the variant's top ports (`ocpwgen.netlist.top_ports`) have changed since the build, `extract` asks for a rebuild.

## cap_cmim check (kit issue #802)
`cmim_check(20, 20)` draws one cmim with the kit PCell, labels the plates, extracts it (cthresh 0)
and measures with ngspice AC at 1 MHz (bottom plate and substrate at ground):

| figure | value |
|---|---|
| kit model, cap_cmim w=l=20u | 603.2 fF (= 1.5 fF/um2 * 400 + 40 aF/um * 80) |
| extracted, seen at the top plate | 606.97 fF (+0.63 %) |
| top plate (TopMetal1) -> substrate | 2.71 fF |
| bottom plate (Metal5) -> substrate | 5.54 fF |
| plate-to-plate fringe added by Magic | 1.07 fF |

No spurious plate-to-substrate cap of the MIM's size: Magic with this kit's tech file is right
for cmim; no workaround is used.

## Figures (humidity, commit ab37db1, typ, 5 settle + 3 measured periods)
`build/prepost.py`-style runs of `pre_post_transfer` (same bench, same corner, both views):

| view | tau(dC = 0) | tau(FS) | S | reading at dC = 0 |
|---|---|---|---|---|
| schematic, typ | 0.937 us | 7.066 us | 23.94 us/pF | 39.1 fF |
| extracted, typ | 1.261 us | 7.098 us | 22.80 us/pF | 55.3 fF |
| schematic, fast | 0.923 us | 7.777 us | 26.77 us/pF | 34.5 fF |
| extracted, fast | 1.185 us | 7.744 us | 25.62 us/pF | 46.3 fF |

One extracted run (8 periods) takes 250-300 s of one core here, 1.3x the schematic's.

### How the post-layout failure was found (bisection of the coupling C)
The extracted netlist of 09be055 read FS as 0.6-1.3 us and dC = 0 as 4.3 us. Copies of it
with groups of coupling caps moved to ground (both ends) located the causes; the copy with
all coupling moved to ground matched the schematic within a few % (S -4.6 %):
1. C1/C1B routing inside `ca` onto its high-impedance nodes: the mirror gate X2 (11 fF) alone
   saturated the loop; the PMOS cascode outputs o17/o18 (10 fF each) stepped VC1 - VC2 by
   12 mV at every chopper edge; q17, IBCA, IOFF, IKICK (4-10 fF) gave +80 fF of offset.
2. IN2 climbing 0.3 um from VS over 400 um: 34 fF added to CR (-34 fF offset, near the end
   of the offset array's -40 fF reach).
3. Not harmful in the bisection: CKRB - CMPO 66 fF, clock-to-clock, CMPO, VC1/VC2 to bias lines.
Layout answers (`layout/netclass.py`, `leaf.py`, `hier.py`): `Subckt.sensitive` names a cell's
high-impedance nets (shielded tracks and spines; its other local nets are quiet shields); an
analog leaf puts its switching nets' tracks together above a shield track; at the top,
sensitive Metal4 climbs keep 4 um apart and bias lines 3 um from switching climbs.

### Still open
- Untrimmed sensitivity post-layout: -8.8 % of eq. 6 at typ (schematic -4.2 %; the row's
  limit is 5 %). Ground C alone causes it. About half is the 56-58 fF of shielded routing
  on o17/o18 (a charge shared between VC1 and VC2 at every chopper edge; with 5 fF there
  S = 23.32 us/pF). The trim words reach it (test_extract checks the reach).
- Offset +16 fF post-layout (typ), inside the offset array's reach.
- Trim post-layout (trim.calibrate's flow on the extracted top: external references, closed-form
  solve, one offset step, sensor verification; 5 + 3 periods; typ/slow on ab37db1, fast on
  7c25abf, same geometry):

  | corner | codes (id, dib, imi, offset) | S after trim | offset after trim |
  |---|---|---|---|
  | typ | 11, 0, 8, 19 | 24.91 us/pF (PASS) | -3.29 fF (FAIL, limit 2) |
  | slow | 3, 0, 7, 25 | 24.71 us/pF (FAIL, limit 24.75) | -0.38 fF (PASS) |
  | fast | 22, 2, 10, 15 | 24.73 us/pF (FAIL) | -4.91 fF (FAIL) |

  Schematic (last session): 25.12 / 25.06 / 24.99 us/pF, +1.04 / +1.05 / -0.40 fF. One cause is
  seen: bits 0 and 1 of the offset array carry 5.8 / 4.7 fF of routing to VS (the Metal4 cap
  channel of trimcal, tracks 0.5 um apart; shielding the Metal2/Metal3 routing did not change
  it), so their weights are 8.3 / 9.7 fF instead of 2.5 / 5 and the array is not binary: the
  offset step from code 22 to 19 moved the reading by +3.1 fF instead of +7.5 fF. The S misses
  (about -1.1 %) are the closed-form ID/IMI solve against the extracted circuit.
- mems post-layout (typ, 5 + 3): S 41.2 us/pF against 76.9 for the schematic (eq. 6: 100):
  C0 = 0.25 pF makes it four times as sensitive to the chopper-node C as humidity.

## Not done / limits
- C only (no wire resistance): `extresist` is not used.
- Cross-check against klayout-pex not done (not installed, Magic works).
