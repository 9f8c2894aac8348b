# Test cases

`make_rule_cases.py` writes the GDS cases of `tests/test_rules.py` (`rules_lu_pass.gds`, `rules_lu_fail.gds`, `rules_metal_pass.gds`, `rules_metal_fail.gds`). The tests generate them in a temporary folder, so none is committed.
