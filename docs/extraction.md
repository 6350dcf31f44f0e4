# Parasitic extraction (src/ocpwgen/extract.py)

`extracted_netlist(variant, build_dir)` returns SPICE text defining
`.subckt top <ports>` from `<build_dir>/gds/top.gds` (written by `ocpwgen build`), for the
benches in place of `Interface.netlist()`:

    from ocpwgen.extract import extract, extracted_netlist, pre_post_transfer
    text = extracted_netlist(v, Path("build/humidity"))          # -> build/humidity/extract/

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
5. Ports and the schematic used for names and device checks are read from the build
   (`<build>/spice/<variant>_top.spice`), i.e. the same snapshot as the GDS; if
   `ocpwgen.netlist.TOP_PORTS` has changed since the build, `extract` asks for a rebuild.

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

## Figures (humidity, build of the tree at the time of writing; see the final report)
See the section "Measured" at the end, filled from `pre_post_transfer` runs.

## Tests
`tests/test_extract.py`: lone cmim (1.5 s), top extraction + device totals vs the schematic
(total W*m per model and L, MIM area, resistor leff, all within 0.1 %), ngspice operating point
of the extracted top. The post-layout transfer comparison (typ, dC = 0 and full scale, 12 + 4
periods, |dS| < 1 %, |d offset| < 2 fF) runs only with `OCPWGEN_POSTLAYOUT=1`.

## Not done / limits
- C only (no wire resistance): `extresist` is not used.
- Cross-check against klayout-pex not done (not installed, Magic works).
