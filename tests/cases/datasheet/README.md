Hand-written inputs of tests/test_datasheet.py (not from a run): a two-corner sign-off folder
(`spec/`, its `model/` folders with the tap rules' figures), a wire-load table (`wire2x.md`) and a limits file with three rows (`limits.toml`).
