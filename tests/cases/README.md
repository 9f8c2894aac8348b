# Test cases

`make_rule_cases.py` writes the GDS cases of `tests/test_rules.py` (`rules_lu_pass.gds`, `rules_lu_fail.gds`, `rules_metal_pass.gds`, `rules_metal_fail.gds`). The tests generate them in a temporary folder, so none is committed.

`make_plot_cases.py` writes the synthetic runs of `tests/test_plots.py` in the layout of a `signoff sim` folder: a two-pole loop response, a noise density with a flicker corner, two scan records that settle exponentially, and five offset sample logs. The tests generate them in a temporary folder too.

`datasheet/` holds a small configuration (`case.toml`, `case.limits.toml`) and one `signoff sim` folder with its `spec/values.csv`, `spec/table.md` and the cells of two benches, one with the extracted core and one without, for `tests/test_datasheet.py`. These files are written by hand.

`inner_node.sp` is an ngspice deck for `tests/test_layout.py`. It puts a capacitor on a subcircuit's inner node by its flattened name, once from the top level and once from inside a parent subcircuit, and prints the node's AC magnitude at the RC corner for both and for a copy without the capacitor. It is written by hand.
