# Deliberate test faults

Every fault is test code under `tests/faults/` (a transform that a test applies to a generated
copy of a netlist, a bench deck or a GDS); nothing in the package can apply one
(`tests/test_faults.py::test_faults_live_in_tests_only`). Each function's docstring opens with
"Deliberate test bug" and what it breaks. The list is fixed and runs in `make check` on every
build of the humidity block; the mems and touch tables have no fault runs yet (listed in the
unmet figures).

## The fixed list and the check that must catch each

| fault (tests/faults) | applied to | check that must fail | test |
|---|---|---|---|
| `netlist.sa1_straight`: SA1/SA1b held, no chopping | humidity netlist | sensitivity_untrimmed (typ) | tests/test_faults.py |
| same, on the top's CDL | humidity top CDL | LVS against the unchanged layout | tests/test_build_layout.py |
| `netlist.ca_input_shrunk`: CA M1/M2 W / 4 | humidity netlist | parasitic_shift | tests/test_faults.py |
| `netlist.full_reference_halved`: CF at half area | humidity netlist | reference_span_onchip | tests/test_faults.py |
| `netlist.delay_line_minimum_length`: the logic's delay line at L 0.13 um | logic bench deck | logic_margin and logic_function | tests/test_logic.py |
| `netlist.swap_ports`: IN1/IN2 in the top's .SUBCKT line | copy of the humidity build | port order in `verify_all` (LVS row) | tests/test_build_layout.py |
| `netlist.swap_ports`: INP/INM in cmp's line | top CDL | LVS of the top (VC1/VC2) | tests/test_build_layout.py |
| `layout.m1_gap`, `layout.mim_cut` at and one grid step below M1.b / MIM.b | demo cells | DRC M1.b / MIM.b below, clean at the rule | tests/test_gates_layout.py, tests/test_layout.py |
| `layout.missize`: one W or L one grid step either way | demo cells | LVS alone (DRC clean) | tests/test_gates_layout.py |
| `layout.missize` x1.5, `open_net`, `short_nets`, `swap_labels` | demo cells, c0pair, cmp | LVS | tests/test_layout.py, tests/test_faults.py |
| `layout.mim_cut` on c0pair | c0pair | DRC MIM.b | tests/test_faults.py |
| the port table with one direction changed (`pins._RULES` patched) | humidity cells | `pins.drive_problems` | tests/test_gate_inputs.py |

Where the issue list asks for another check than the one that catches a fault today (the
Monte Carlo offset row for SA1, the input-impedance row for the CA input, a trim on the
on-chip references for the halved reference, layout faults on the top), the entry stands in
the list of unmet figures.

## The survivors of a random draw of device faults

A random draw of device faults against the checker's typ transfer rows (three points; one
device's W or L scaled by 0.5 or 2 in the humidity schematic; seed 1217, eight draws) caught
two (ca XM3 W x2: S -99 %; logic XMDR L x0.5: S -100 %, INL 46 %FS) and left six. A random
draw is a score, not a gate; each survivor was run through the benches of the short form
that could see it, at typ, beside the same benches on the unchanged schematic, and the logic
faults through the logic-alone bench at typ, slow and fast with both clock edges:

    python tests/faults/survivors.py OUT

Run: the working tree of the issue-30 branch between f145f2b and 3f2c1bb (circuit, netlist and
benches as at f145f2b), `python tests/faults/survivors.py /tmp/surv/run1`, 3 cores, about 80
minutes. Figures at typ unless named; "unchanged" is the same bench on the unchanged
schematic in the same run.

| fault | hand analysis | run: fault (unchanged), limit | verdict |
|---|---|---|---|
| trimcal XMNRNB W x0.5 (NMOS of the inverter that makes a mux switch's complementary gate) | CAL0/CAL1 are static: the inverter's strength sets only how fast its output settles after a mode change, not its level; no effect on the references | reference_span_onchip 0.184 % (0.190), limit +/-1; sensitivity_trimmed 25.065 (25.065) us/pF; offset_trimmed -0.43 (-0.42) fF | harmless |
| logic XMDCP2 W x2 (PMOS of the delay line's last inverter) | only the rise of ckc gets faster, by part of one of six inverter delays of 4 um devices; a race that ends on ckc's rise would lose part of that delay, the others nothing | logic alone: smallest margin 365.7 (365.7) gate delays at typ 20 ns, 320.2 (320.2) slow, 415.3 (415.2) fast, limit >= 100; 0 wrong periods; transfer S -4.045 (-4.046) % | harmless |
| cmp XMI2 L x0.5 (one input device of the comparator) | halving L doubles one input device's W/L: an input offset estimated at some tens of mV (not measured alone). The loop balances the CA's charge on C0 each period, so a comparator offset moves the C0 operating point, not the pulse width, to first order | offset_untrimmed 39.07 (38.37) fF (0.7 fF shift, inside the offset array's reach); offset_trimmed 0.60 (-0.42) fF, limit +/-2; S -4.052 (-4.046) %; resolution 0.676 (0.676) fF | harmless |
| c0pair XC1 at a quarter of its area (W and L x0.5) | the VC1 side of the integrator at C0/4: four times the voltage swing and the noise voltage on that node; the comparator's decision sees the noise of a quarter capacitor | resolution 2.94 (0.68) fF, limit 1.6: FAIL; resolution_vs_noise 3.23 (2.34), limit 3: FAIL; INL 0.162 (0.014) %FS, S -4.49 (-4.05) % | caught by the jitter bench (resolution rows) |
| tl_inv XMN L x2 (NMOS of every minimum inverter) | every falling edge of the logic about twice as slow; the margins are counted in the delay of the same inverter (the gate-delay chain slows too), so they shrink only where a race is set by other devices | logic alone: smallest margin 285.6 (365.7) gate delays typ 20 ns, 258.5 (320.2) slow, 314.8 (415.2) fast, limit >= 100; 0 wrong periods; total_current 5.91 (5.54) uA, limit 15 | harmless (margins 2.6x the limit or more) |
| bias XMO4 W x2 (the mirror device of IM2, the ramp's up current) | IM2 only brings VS back up to Vstop in the high phase; twice the current reaches Vstop sooner and the ramp stops there, so the down-ramp (IM1) that sets the width is unchanged | S -4.017 (-4.046) %; INL 0.006 (0.014) %FS; startup 8 (8) periods, limit 12; line step 2 (2) periods; total_current 5.76 (5.54) uA | harmless |
