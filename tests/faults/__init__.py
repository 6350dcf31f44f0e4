"""Deliberate test bugs: the fixed list of faults that tests apply to generated copies of the
product's netlists and layouts (netlist.py, layout.py), each for the check that must catch
it. Nothing under src/ can apply one."""
